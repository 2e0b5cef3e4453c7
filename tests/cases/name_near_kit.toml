# A cell name that only begins like the kit's prefix
kit = "sky130A"

[[cell]]
name    = "sky130"
kind    = "transistor"
device  = "nfet"
w       = 2.0
l       = 0.5
fingers = 2
