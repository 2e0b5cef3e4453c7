# Transistor without a width
kit = "sky130A"

[[cell]]
name    = "nfet_a"
kind    = "transistor"
device  = "nfet"
l       = 0.5
fingers = 2
