# hand-written: the small slice's cells, the slice's own devices drawn as two cells

[[cell]]
name = "cds_cap"
ports = ["TOP", "BOT"]

[[cell]]
name = "bias"
ports = ["VB", "VBP", "VDD", "VSS"]

[[cell]]
name = "tail"
sizes_cell = "comparator_slice"
devices = ["MT"]
ports = ["S", "VB", "VSS"]

[[cell]]
name = "az_switches"
sizes_cell = "comparator_slice"
devices = ["MAZP"]
ports = ["AZ", "AZB", "VDD"]
