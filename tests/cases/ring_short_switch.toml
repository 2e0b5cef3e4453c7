# Random draw 20261224: a SUB ring of 1.49 um around a switch whose substrate ring is on VSS
kit = "sky130A"

[[cell]]
name = "switch_a"
kind = "switch"
nfet = {w = 2.0, l = 0.5, fingers = 2}
pfet = {w = 2.0, l = 0.5, fingers = 2}

[[cell]]
name   = "ring_sub"
kind   = "guard_ring"
tap    = "ptap"
net    = "SUB"
width  = 1.49
around = "switch_a"
