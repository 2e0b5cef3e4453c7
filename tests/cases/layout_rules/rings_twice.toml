# One ring net listed twice
[[cell]]
name  = "ring"
gds   = "ring.gds"
rings = ["VSS", "VSS"]
