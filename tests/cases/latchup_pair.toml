# Random draw 20261224: one finger of 80.475 um, LU.2.1 and LU.3 in Magic
kit = "sky130A"

[[cell]]
name = "pair_wide"
kind = "switch_pair"
nfet = {w = 80.475, l = 15.77, fingers = 1}
pfet = {w = 80.475, l = 7.075, fingers = 1}
