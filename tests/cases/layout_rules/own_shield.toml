# Sensitive net named as its own shield
[[cell]]
name      = "route"
gds       = "route.gds"
sensitive = [{net = "D", shields = ["D"], width = 0.5}]
