# Parameter sets of random draws that failed to build or failed the kit's DRC
# before the primitives were mended, the eight of random.Random(20261223) first
kit = "sky130A"

[[cell]]
name = "draw_r02"
kind = "switch"
nfet = {w = 7.975, l = 3.805, fingers = 1}
pfet = {w = 7.975, l = 3.1, fingers = 5}

[[cell]]
name  = "draw_r05"
kind  = "dnw_island"
width = 0.31
nfet  = {w = 7.305, l = 3.135, fingers = 7}

[[cell]]
name = "draw_r11"
kind = "switch"
nfet = {w = 5.82, l = 2.485, fingers = 7}
pfet = {w = 5.82, l = 1.375, fingers = 7}

[[cell]]
name  = "draw_r12"
kind  = "dnw_island"
width = 0.50
nfet  = {w = 10.885, l = 3.795, fingers = 5}

[[cell]]
name = "draw_r15"
kind = "switch"
nfet = {w = 2.305, l = 3.425, fingers = 1}
pfet = {w = 2.305, l = 3.035, fingers = 3}

[[cell]]
name = "draw_r04"
kind = "switch"
nfet = {w = 1.645, l = 2.25, fingers = 5}
pfet = {w = 1.645, l = 1.41, fingers = 2}

[[cell]]
name  = "draw_r13"
kind  = "dnw_island"
width = 0.61
nfet  = {w = 1.215, l = 3.945, fingers = 6}

[[cell]]
name  = "draw_r14"
kind  = "dnw_island"
width = 0.48
nfet  = {w = 2.06, l = 2.775, fingers = 4}

# A second draw, random.Random(20261224), put p-tap rings around a cell on the
# net of its own substrate tap, which broke psdm.1 before the ring kept its
# spacing. The nfet is the draw's smallest case, and the switch has fingers of
# the same size.
[[cell]]
name    = "draw24_nfet"
kind    = "transistor"
device  = "nfet"
w       = 2.0
l       = 0.5
fingers = 2

[[cell]]
name   = "draw24_ring_nfet"
kind   = "guard_ring"
tap    = "ptap"
net    = "B"
around = "draw24_nfet"

[[cell]]
name = "draw24_switch"
kind = "switch"
nfet = {w = 2.0, l = 0.5, fingers = 2}
pfet = {w = 2.0, l = 0.5, fingers = 2}

[[cell]]
name   = "draw24_ring_switch"
kind   = "guard_ring"
tap    = "ptap"
net    = "VSS"
width  = 1.49
around = "draw24_switch"

# The widest finger at the island's widest ring, with the most fingers, so
# that the middle of the row sees only the contact rows above and below it
[[cell]]
name  = "draw24_island_bound"
kind  = "dnw_island"
width = 5.0
nfet  = {w = 23.98, l = 0.5, fingers = 64}

# Two shielded routes of random.Random(20261224) whose wire is wider than its
# landing pad, on met3 over a pfet's drain and on met2 over the nfet's gate
[[cell]]
name    = "draw24_pfet"
kind    = "transistor"
device  = "pfet"
w       = 20.825
l       = 2.725
fingers = 4

[[cell]]
name         = "draw24_route_m3"
kind         = "shielded_route"
on           = "draw24_pfet"
net          = "D"
shield       = "B"
layer        = "met3"
width        = 0.89
shield_width = 0.345
gap          = 0.525
path         = [[0.0, 0.0], [0.0, 3.245], [26.98, 3.245]]

[[cell]]
name         = "draw24_route_m2"
kind         = "shielded_route"
on           = "draw24_nfet"
net          = "G"
shield       = "B"
layer        = "met2"
width        = 0.72
shield_width = 0.755
gap          = 0.22
path         = [[0.0, 0.0], [0.0, 16.28], [-8.51, 16.28]]

# Shielded routes at the greatest signal width of each layer, 1.79 um on met3
# and 2.2 um on met2, where the wire with the least shields and gaps fills the
# 3 um shield plate (README Section 3); 0.01 um more stops the build.
[[cell]]
name         = "bound_route_m3"
kind         = "shielded_route"
on           = "draw24_nfet"
net          = "D"
shield       = "B"
layer        = "met3"
width        = 1.79
path         = [[0.0, 0.0], [0.0, 10.0], [10.0, 10.0]]

[[cell]]
name         = "bound_route_m2"
kind         = "shielded_route"
on           = "draw24_nfet"
net          = "G"
shield       = "B"
layer        = "met2"
width        = 2.2
path         = [[0.0, 0.0], [0.0, 10.0], [10.0, 10.0]]
