# Sensitive entry with a key the script lacks
[[cell]]
name      = "route"
gds       = "route.gds"
sensitive = [{net = "D", shields = ["B"], width = 0.5, spacing = 0.3}]
