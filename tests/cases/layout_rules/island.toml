# One deep n-well island, no sensitive net
[[cell]]
name = "island"
gds  = "island.gds"
