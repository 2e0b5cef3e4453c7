# Two cells with one name
kit = "sky130A"

[[cell]]
name    = "twin"
kind    = "transistor"
device  = "nfet"
w       = 2.0
l       = 0.5
fingers = 2

[[cell]]
name    = "twin"
kind    = "transistor"
device  = "pfet"
w       = 2.0
l       = 0.5
fingers = 2
