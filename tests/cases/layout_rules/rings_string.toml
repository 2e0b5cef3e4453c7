# Ring net given as a string, not a list
[[cell]]
name  = "ring"
gds   = "ring.gds"
rings = "VSS"
