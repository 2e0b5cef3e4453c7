# Ring net given as a number
[[cell]]
name  = "ring"
gds   = "ring.gds"
rings = [1]
