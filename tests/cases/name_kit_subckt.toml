# A cell named as a subcircuit of the kit's library without its prefix
kit = "sky130A"

[[cell]]
name    = "short"
kind    = "transistor"
device  = "nfet"
w       = 2.0
l       = 0.5
fingers = 2
