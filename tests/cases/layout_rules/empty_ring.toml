# A ring drawn with inner alone, which holds nothing
[[cell]]
name  = "ring_min"
gds   = "gds/ring_min.gds"
rings = ["VSS"]
