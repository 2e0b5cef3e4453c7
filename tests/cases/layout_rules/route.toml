# Signal D on metal3 shielded by net B
[[cell]]
name      = "route"
gds       = "route.gds"
sensitive = [{net = "D", shields = ["B"], width = 0.5}]
