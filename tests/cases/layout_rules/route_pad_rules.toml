# Signal D of route_pad.toml on metal3, shielded by net B
[[cell]]
name      = "route_pad"
gds       = "gds/route_pad.gds"
rings     = ["B"]
sensitive = [{net = "D", shields = ["B"], width = 0.33}]
