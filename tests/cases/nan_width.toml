# Finger width given as nan
kit = "sky130A"

[[cell]]
name    = "nfet_nan"
kind    = "transistor"
device  = "nfet"
w       = nan
l       = 0.5
fingers = 2
