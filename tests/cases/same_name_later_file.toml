# A cell named as one of drosh/cells.toml, for a build of both files
kit = "sky130A"

[[cell]]
name    = "sw_tg"
kind    = "transistor"
device  = "nfet"
w       = 2.0
l       = 0.5
fingers = 2
