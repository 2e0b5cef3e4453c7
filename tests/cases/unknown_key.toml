# A ring width given to a transistor
kit = "sky130A"

[[cell]]
name    = "nfet_a"
kind    = "transistor"
device  = "nfet"
w       = 2.0
l       = 0.5
fingers = 2
width   = 0.29
