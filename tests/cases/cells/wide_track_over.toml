# hand-written test case: a cc2x2 array of W 1.42 um for the cell writer's width check
cell = "wide"
kit = "sky130A"

[[device]]
cell = "wide"
name = "M1"
model = "sky130_fd_pr__nfet_01v8"
nets = {d = "D1", g = "G1", s = "S", b = "VSS"}
w_finger = 1.42
l = 1.0
fingers = 1
multiplier = 2

[[device]]
cell = "wide"
name = "M2"
model = "sky130_fd_pr__nfet_01v8"
nets = {d = "D2", g = "G2", s = "S", b = "VSS"}
w_finger = 1.42
l = 1.0
fingers = 1
multiplier = 2

[[array]]
cell = "wide"
devices = ["M1", "M2"]
pattern = "cc2x2"
ring = "full"
