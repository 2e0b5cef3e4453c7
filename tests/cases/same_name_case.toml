# Two cells whose names differ only in case
kit = "sky130A"

[[cell]]
name    = "twin"
kind    = "transistor"
device  = "nfet"
w       = 2.0
l       = 0.5
fingers = 2

[[cell]]
name    = "TWIN"
kind    = "transistor"
device  = "pfet"
w       = 2.0
l       = 0.5
fingers = 2
