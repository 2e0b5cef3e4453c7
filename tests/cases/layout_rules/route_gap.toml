# Beside gap of the entry at the shield spacing
[[cell]]
name      = "route"
gds       = "route.gds"
sensitive = [{net = "D", shields = ["B"], width = 0.5, gap = 0.3}]
