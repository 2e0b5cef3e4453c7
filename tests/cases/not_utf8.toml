# A comment saved as Latin-1: width in µm
kit = "sky130A"

[[cell]]
name    = "nfet_latin"
kind    = "transistor"
device  = "nfet"
w       = 2.0
l       = 0.5
fingers = 2
