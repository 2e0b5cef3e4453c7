# Empty list of ring nets
[[cell]]
name  = "ring"
gds   = "ring.gds"
rings = []
