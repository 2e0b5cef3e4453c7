# Diffusion in a guard ring on VSS
[[cell]]
name  = "ring"
gds   = "ring.gds"
rings = ["VSS"]
