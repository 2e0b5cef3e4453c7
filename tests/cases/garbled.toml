# Not TOML past this line
kit = "sky130A
[[cell]
name = nfet_a
