# hand-written: four units of A against one of B, whose centroids part (Matching and symmetry: differential pairs, current mirrors, common-centroid layout and dummy devices (chapter 4), section 4.3)
cell = "doc_four_to_one"
kit = "sky130A"

[[device]]
cell = "doc_four_to_one"
name = "M1"
model = "sky130_fd_pr__nfet_01v8"
nets = {d = "D1", g = "G1", s = "S", b = "VSS"}
w_finger = 2.0
l = 0.5
fingers = 1
multiplier = 4

[[device]]
cell = "doc_four_to_one"
name = "M2"
model = "sky130_fd_pr__nfet_01v8"
nets = {d = "D2", g = "G2", s = "S", b = "VSS"}
w_finger = 2.0
l = 0.5
fingers = 1
multiplier = 1

[[array]]
cell = "doc_four_to_one"
devices = ["M1", "M2"]
pattern = "custom"
rows = ["AAAAB"]
ring = "full"
