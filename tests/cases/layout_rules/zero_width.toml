# Side length limit of zero
[[cell]]
name      = "route"
gds       = "route.gds"
sensitive = [{net = "D", shields = ["B"], width = 0}]
