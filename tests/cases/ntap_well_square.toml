# An n-tap ring of the least width at the greatest inner side, four nwell.4 markers
kit = "sky130A"

[[cell]]
name  = "ntap_square"
kind  = "guard_ring"
tap   = "ntap"
net   = "SUB"
inner = [1000.0, 1000.0]
