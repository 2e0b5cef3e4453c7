# Eight parameter sets of a random draw, random.Random(20261223), that failed
# to build or failed the kit's DRC before the primitives were mended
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
