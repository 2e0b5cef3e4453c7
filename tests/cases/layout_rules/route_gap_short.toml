# Beside gap of the entry one step short
[[cell]]
name      = "route"
gds       = "route.gds"
sensitive = [{net = "D", shields = ["B"], width = 0.5, gap = 0.295}]
