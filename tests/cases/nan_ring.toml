# Ring width given as nan
kit = "sky130A"

[[cell]]
name  = "island_nan"
kind  = "dnw_island"
width = nan
nfet  = {w = 2.0, l = 0.5, fingers = 2}
