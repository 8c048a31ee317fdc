# hand-written test case: one array in each pattern, two fingers to a unit, for the cell writer
cell = "patterns"
kit = "sky130A"

[[device]]
cell = "patterns"
name = "MA1"
model = "sky130_fd_pr__nfet_01v8"
nets = {d = "DA1", g = "GA1", s = "SA", b = "VSS"}
w_finger = 0.5
l = 1.0
fingers = 2
multiplier = 2

[[device]]
cell = "patterns"
name = "MA2"
model = "sky130_fd_pr__nfet_01v8"
nets = {d = "DA2", g = "GA2", s = "SA", b = "VSS"}
w_finger = 0.5
l = 1.0
fingers = 2
multiplier = 2

[[device]]
cell = "patterns"
name = "MB1"
model = "sky130_fd_pr__pfet_01v8"
nets = {d = "DB1", g = "GB1", s = "SB", b = "VDD"}
w_finger = 0.5
l = 1.0
fingers = 2
multiplier = 2

[[device]]
cell = "patterns"
name = "MB2"
model = "sky130_fd_pr__pfet_01v8"
nets = {d = "DB2", g = "GB2", s = "SB", b = "VDD"}
w_finger = 0.5
l = 1.0
fingers = 2
multiplier = 2

[[device]]
cell = "patterns"
name = "MC1"
model = "sky130_fd_pr__nfet_01v8"
nets = {d = "DC1", g = "GC1", s = "SC", b = "VSS"}
w_finger = 0.5
l = 1.0
fingers = 2
multiplier = 8

[[device]]
cell = "patterns"
name = "MC2"
model = "sky130_fd_pr__nfet_01v8"
nets = {d = "DC2", g = "GC2", s = "SC", b = "VSS"}
w_finger = 0.5
l = 1.0
fingers = 2
multiplier = 8

[[array]]
cell = "patterns"
devices = ["MA1", "MA2"]
pattern = "ABBA"
ring = "full"

[[array]]
cell = "patterns"
devices = ["MB1", "MB2"]
pattern = "cc2x2"
ring = "full"

[[array]]
cell = "patterns"
devices = ["MC1", "MC2"]
pattern = "cc4x4"
ring = "full"
