# A ring around a pfet and a shielded route on an nfet's drain, every size at its minimum
kit = "sky130A"

[[cell]]
name    = "pfet_a"
kind    = "transistor"
device  = "pfet"
w       = 2.0
l       = 0.5
fingers = 2

[[cell]]
name    = "nfet_a"
kind    = "transistor"
device  = "nfet"
w       = 2.0
l       = 0.5
fingers = 2

[[cell]]
name   = "ring_a"
kind   = "guard_ring"
tap    = "ptap"
net    = "VSS"
around = "pfet_a"
width  = 0.29

[[cell]]
name         = "route_a"
kind         = "shielded_route"
on           = "nfet_a"
net          = "D"
shield       = "B"
layer        = "met3"
width        = 0.3
shield_width = 0.3
gap          = 0.3
path         = [[0.0, 0.0], [0.0, 10.0], [10.0, 10.0]]
