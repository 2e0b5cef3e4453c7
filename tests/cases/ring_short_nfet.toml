# Random draw 20261224: a VSS ring around an nfet whose own p-tap ring is on B
kit = "sky130A"

[[cell]]
name    = "nfet_a"
kind    = "transistor"
device  = "nfet"
w       = 2.0
l       = 0.5
fingers = 2

[[cell]]
name   = "ring_vss"
kind   = "guard_ring"
tap    = "ptap"
net    = "VSS"
around = "nfet_a"
