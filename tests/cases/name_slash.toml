# Cell name "sub/nfet_a"
kit = "sky130A"

[[cell]]
name    = "sub/nfet_a"
kind    = "transistor"
device  = "nfet"
w       = 2.0
l       = 0.5
fingers = 2
