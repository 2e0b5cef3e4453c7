# Cell name "../../escape"
kit = "sky130A"

[[cell]]
name    = "../../escape"
kind    = "transistor"
device  = "nfet"
w       = 2.0
l       = 0.5
fingers = 2
