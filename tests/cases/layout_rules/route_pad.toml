# Shielded route landing at the middle of a pfet's drain bus, over a source strip
kit = "sky130A"

[[cell]]
name    = "pfet_pad"
kind    = "transistor"
device  = "pfet"
w       = 20.825
l       = 2.725
fingers = 4

[[cell]]
name   = "route_pad"
kind   = "shielded_route"
on     = "pfet_pad"
net    = "D"
shield = "B"
layer  = "met3"
path   = [[0, 0], [0, 3.245], [26.98, 3.245]]
