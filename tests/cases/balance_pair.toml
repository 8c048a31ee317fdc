# hand-written: the pair of the balance tests, with the halves D1/D2 and G1/G2
cell = "pair"
kit = "sky130A"

[[device]]
cell = "pair"
name = "M1"
model = "sky130_fd_pr__nfet_01v8"
nets = {d = "D1", g = "G1", s = "S", b = "VSS"}
w_finger = 4.0
l = 1.0
fingers = 1
multiplier = 2

[[device]]
cell = "pair"
name = "M2"
model = "sky130_fd_pr__nfet_01v8"
nets = {d = "D2", g = "G2", s = "S", b = "VSS"}
w_finger = 4.0
l = 1.0
fingers = 1
multiplier = 2

[[array]]
cell = "pair"
devices = ["M1", "M2"]
pattern = "cc2x2"
ring = "full"
