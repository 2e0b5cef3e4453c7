# A kit that is not on this machine
kit = "nokit"

[[cell]]
name    = "nfet_a"
kind    = "transistor"
device  = "nfet"
w       = 2.0
l       = 0.5
fingers = 2
