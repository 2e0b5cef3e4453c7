# A cell named as a diode model of the kit, in mixed case
kit = "sky130A"

[[cell]]
name    = "Ndiode"
kind    = "transistor"
device  = "nfet"
w       = 2.0
l       = 0.5
fingers = 2
