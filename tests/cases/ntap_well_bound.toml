# N-tap rings at the greatest shorter inner side, 413.715 um less the ring
# width, which Magic's nwell.4 check passes wherever the ring lies; the other
# side may reach 1000 um
kit = "sky130A"

[[cell]]
name  = "ntap_bound_w5"
kind  = "guard_ring"
tap   = "ntap"
width = 5.0
net   = "SUB"
inner = [1000.0, 408.715]

[[cell]]
name  = "ntap_bound_w029"
kind  = "guard_ring"
tap   = "ntap"
net   = "SUB"
inner = [413.425, 1000.0]
