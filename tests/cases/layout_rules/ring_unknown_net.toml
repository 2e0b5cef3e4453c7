# Guard ring on a net that no ring carries
[[cell]]
name  = "ring"
gds   = "ring.gds"
rings = ["VSS", "B"]
