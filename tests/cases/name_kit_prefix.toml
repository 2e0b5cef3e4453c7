# A cell name starting with the kit's prefix in upper case
kit = "sky130A"

[[cell]]
name    = "SKY130_chopper"
kind    = "transistor"
device  = "nfet"
w       = 2.0
l       = 0.5
fingers = 2
