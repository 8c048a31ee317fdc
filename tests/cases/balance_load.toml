# hand-written: a load of two arrays, MP1/MP2 with the halves X1/X2 and MN1/MN2 with Y1/Y2
cell = "load"
kit = "sky130A"

[[device]]
cell = "load"
name = "MP1"
model = "sky130_fd_pr__pfet_01v8"
nets = {d = "X1", g = "VBP", s = "VDD", b = "VDD"}
w_finger = 1.0
l = 2.0
fingers = 1
multiplier = 2

[[device]]
cell = "load"
name = "MP2"
model = "sky130_fd_pr__pfet_01v8"
nets = {d = "X2", g = "VBP", s = "VDD", b = "VDD"}
w_finger = 1.0
l = 2.0
fingers = 1
multiplier = 2

[[device]]
cell = "load"
name = "MN1"
model = "sky130_fd_pr__nfet_01v8"
nets = {d = "Y1", g = "Y1", s = "VSS", b = "VSS"}
w_finger = 0.5
l = 4.0
fingers = 1
multiplier = 2

[[device]]
cell = "load"
name = "MN2"
model = "sky130_fd_pr__nfet_01v8"
nets = {d = "Y2", g = "Y2", s = "VSS", b = "VSS"}
w_finger = 0.5
l = 4.0
fingers = 1
multiplier = 2

[[array]]
cell = "load"
devices = ["MP1", "MP2"]
pattern = "cc2x2"
ring = "full"

[[array]]
cell = "load"
devices = ["MN1", "MN2"]
pattern = "cc2x2"
ring = "full"
