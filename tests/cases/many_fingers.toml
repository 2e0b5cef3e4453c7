# Ten thousand fingers
kit = "sky130A"

[[cell]]
name    = "nfet_wide"
kind    = "transistor"
device  = "nfet"
w       = 2.0
l       = 0.5
fingers = 10000
