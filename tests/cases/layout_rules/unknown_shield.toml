# Shield net that no label names
[[cell]]
name      = "route"
gds       = "route.gds"
sensitive = [{net = "D", shields = ["B", "Q"], width = 0.5}]
