# hand-written: the one-dimensional common centroid (A at x1 and x4, B at x2 and x3) of Layout floorplanning and symmetry (chapter 4), section 2
cell = "doc_abba"
kit = "sky130A"

[[device]]
cell = "doc_abba"
name = "M1"
model = "sky130_fd_pr__nfet_01v8"
nets = {d = "D1", g = "G1", s = "S", b = "VSS"}
w_finger = 2.0
l = 0.5
fingers = 1
multiplier = 2

[[device]]
cell = "doc_abba"
name = "M2"
model = "sky130_fd_pr__nfet_01v8"
nets = {d = "D2", g = "G2", s = "S", b = "VSS"}
w_finger = 2.0
l = 0.5
fingers = 1
multiplier = 2

[[array]]
cell = "doc_abba"
devices = ["M1", "M2"]
pattern = "ABBA"
ring = "full"
