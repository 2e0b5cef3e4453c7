# Sensitive net that no label names
[[cell]]
name      = "route"
gds       = "route.gds"
sensitive = [{net = "Q", shields = ["B"], width = 0.5}]
