# hand-written: a 2x2 common-centroid pair of two-finger units, each drawn source, drain, source along x, with a
# ring of two-finger dummies at half the L on both ends of the channel
cell = "finger_pair"
kit = "sky130A"

[[device]]
cell = "finger_pair"
name = "M1"
model = "sky130_fd_pr__nfet_01v8"
nets = {d = "D1", g = "G1", s = "S", b = "VSS"}
w_finger = 1.0
l = 1.0
fingers = 2
multiplier = 2

[[device]]
cell = "finger_pair"
name = "M2"
model = "sky130_fd_pr__nfet_01v8"
nets = {d = "D2", g = "G2", s = "S", b = "VSS"}
w_finger = 1.0
l = 1.0
fingers = 2
multiplier = 2

[[array]]
cell = "finger_pair"
devices = ["M1", "M2"]
pattern = "cc2x2"
ring = "short_ends"
end_l = 0.5
