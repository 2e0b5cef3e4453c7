# One finger a millimetre wide
kit = "sky130A"

[[cell]]
name    = "pfet_long"
kind    = "transistor"
device  = "pfet"
w       = 1000.0
l       = 0.5
fingers = 1
