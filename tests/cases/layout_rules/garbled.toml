# Configuration that is not TOML
[[cell]
name = "route
gds  = route.gds
