# A cell named as the kit's thick-oxide nfet
kit = "sky130A"

[[cell]]
name    = "sky130_fd_pr__nfet_g5v0d10v5"
kind    = "transistor"
device  = "nfet"
w       = 2.0
l       = 0.5
fingers = 2
