# hand-written test case: the floorplan of the cell writer's test cells
[[cell]]
name = "patterns"
ports = ["DA1", "DA2", "GA1", "GA2", "SA", "DB1", "DB2", "GB1", "GB2", "SB", "DC1", "DC2", "GC1", "GC2", "SC", "VDD", "VSS"]

[[cell]]
name = "wide"
ports = ["D1", "D2", "G1", "G2", "S", "VSS"]
