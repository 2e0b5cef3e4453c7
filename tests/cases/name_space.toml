# Cell name "nfet a"
kit = "sky130A"

[[cell]]
name    = "nfet a"
kind    = "transistor"
device  = "nfet"
w       = 2.0
l       = 0.5
fingers = 2
