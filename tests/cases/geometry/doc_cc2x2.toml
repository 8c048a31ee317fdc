# hand-written: the 2x2 common-centroid pair (M1a M2a over M2b M1b) of Layout floorplanning and symmetry (chapter 4), section 6
cell = "doc_cc2x2"
kit = "sky130A"

[[device]]
cell = "doc_cc2x2"
name = "M1"
model = "sky130_fd_pr__nfet_01v8"
nets = {d = "D1", g = "G1", s = "S", b = "VSS"}
w_finger = 2.0
l = 0.5
fingers = 1
multiplier = 2

[[device]]
cell = "doc_cc2x2"
name = "M2"
model = "sky130_fd_pr__nfet_01v8"
nets = {d = "D2", g = "G2", s = "S", b = "VSS"}
w_finger = 2.0
l = 0.5
fingers = 1
multiplier = 2

[[array]]
cell = "doc_cc2x2"
devices = ["M1", "M2"]
pattern = "cc2x2"
ring = "full"
