# Gate length given as inf, inside a switch
kit = "sky130A"

[[cell]]
name = "switch_inf"
kind = "switch"
nfet = {w = 2.0, l = inf, fingers = 2}
pfet = {w = 2.0, l = 0.5, fingers = 2}
