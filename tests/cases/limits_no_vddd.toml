# Limits file whose corner gives no VDDD, for the sizing's corner reader
[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

