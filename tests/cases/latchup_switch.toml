# Random draw 20261224: 64 and 29 fingers of 48.715 um, LU.2.1 and LU.3 in Magic
kit = "sky130A"

[[cell]]
name = "switch_wide"
kind = "switch"
nfet = {w = 48.715, l = 1.97, fingers = 64}
pfet = {w = 48.715, l = 8.725, fingers = 29}
