# A MIM array with every parameter at its minimum
kit = "sky130A"

[[cell]]
name   = "mim_min"
kind   = "mim_array"
w      = 1.0
l      = 1.0
counts = [1, 2]
