# Every parameter at its minimum
kit = "sky130A"

[[cell]]
name    = "nfet_min"
kind    = "transistor"
device  = "nfet"
w       = 0.42
l       = 0.5
fingers = 1

[[cell]]
name    = "pfet_min"
kind    = "transistor"
device  = "pfet"
w       = 0.42
l       = 0.5
fingers = 1

[[cell]]
name  = "ring_min"
kind  = "guard_ring"
tap   = "ptap"
inner = [1.0, 1.0]
width = 0.29

[[cell]]
name  = "island_min"
kind  = "dnw_island"
inner = [1.0, 1.0]
width = 0.29

[[cell]]
name = "switch_min"
kind = "switch"
nfet = {w = 1.0, l = 0.5, fingers = 2}
pfet = {w = 1.0, l = 0.5, fingers = 2}
