# A transistor, then a switch; tests/test_bad_parameters.py makes the switch fail
kit = "sky130A"

[[cell]]
name    = "nfet_first"
kind    = "transistor"
device  = "nfet"
w       = 2.0
l       = 0.5
fingers = 2

[[cell]]
name = "switch_second"
kind = "switch"
nfet = {w = 2.0, l = 0.5, fingers = 2}
pfet = {w = 2.0, l = 0.5, fingers = 2}
