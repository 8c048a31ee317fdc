# hand-written: a small slice for the area check of the drawn cells, with the tail and one auto-zero switch
# loose in the slice, a bias cell of one device of each kind and two capacitor cells
cell = "comparator_slice"
kit = "sky130A"

[[device]]
cell = "comparator_slice"
name = "MT"
model = "sky130_fd_pr__nfet_01v8"
nets = {d = "S", g = "VB", s = "VSS", b = "VSS"}
w_finger = 2.0
l = 2.0
fingers = 1
multiplier = 2

[[device]]
cell = "comparator_slice"
name = "MAZP"
model = "sky130_fd_pr__pfet_01v8"
nets = {d = "AZB", g = "AZ", s = "VDD", b = "VDD"}
w_finger = 0.42
l = 0.15
fingers = 1
multiplier = 1

[[device]]
cell = "bias"
name = "MB1"
model = "sky130_fd_pr__nfet_01v8"
nets = {d = "VBP", g = "VB", s = "VSS", b = "VSS"}
w_finger = 2.0
l = 2.29
fingers = 1
multiplier = 1

[[device]]
cell = "bias"
name = "MPB"
model = "sky130_fd_pr__pfet_01v8"
nets = {d = "VBP", g = "VBP", s = "VDD", b = "VDD"}
w_finger = 0.89
l = 7.13
fingers = 1
multiplier = 1

[[capacitor]]
cell = "cds_cap"
name = "C1"
model = "sky130_fd_pr__cap_mim_m3_1"
nets = {top = "TOP", bot = "BOT"}
w = 10.0
l = 10.0
multiplier = 1
