# Signal D on metal3 with one bend, shielded by net B
[[cell]]
name      = "bend"
gds       = "bend.gds"
sensitive = [{net = "D", shields = ["B"], width = 0.5}]
