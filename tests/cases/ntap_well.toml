# An n-tap ring whose n-well Magic's nwell.4 check marked twice in sign-off DRC
kit = "sky130A"

[[cell]]
name  = "ntap_wide"
kind  = "guard_ring"
tap   = "ntap"
width = 4.9
net   = "SUB"
inner = [1000.0, 633.175]
