# Ring key the script lacks
[[cell]]
name = "ring"
gds  = "ring.gds"
ring = ["VSS"]
