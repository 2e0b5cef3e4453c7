* ------------------------------------------------------------------------------
* case1_tg.spice      1/0.5 um transmission gate in the switch's ports
* ------------------------------------------------------------------------------

.subckt sw_tg A B GN GP PW NW VSS
XN B GN A PW sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XP B GP A NW sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.ends sw_tg

* The same gate as Q3, because the bench holds both switches
.subckt sw_q3 A B GN GP PW NW VSS
XN B GN A PW sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XP B GP A NW sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.ends sw_q3
