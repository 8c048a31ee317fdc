# hand-written: the input pair of the slice's hand sizing (two units of nfet 4/1 per device in cc2x2), which the
# matching tests draw whatever sizes kotta-sizer size has chosen
cell = "input_pair"
kit = "sky130A"

[[device]]
cell = "input_pair"
name = "M1"
model = "sky130_fd_pr__nfet_01v8"
nets = {d = "D1", g = "G1", s = "S", b = "VSS"}
w_finger = 4.0
l = 1.0
fingers = 1
multiplier = 2

[[device]]
cell = "input_pair"
name = "M2"
model = "sky130_fd_pr__nfet_01v8"
nets = {d = "D2", g = "G2", s = "S", b = "VSS"}
w_finger = 4.0
l = 1.0
fingers = 1
multiplier = 2

[[array]]
cell = "input_pair"
devices = ["M1", "M2"]
pattern = "cc2x2"
ring = "full"
