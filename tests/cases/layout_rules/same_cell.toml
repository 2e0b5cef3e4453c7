# One cell listed twice
[[cell]]
name = "island"
gds  = "island.gds"

[[cell]]
name = "island"
gds  = "island.gds"
