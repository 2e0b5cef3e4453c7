* 4/0.5 um nfet beside a minimum pfet, for the hand estimate
.subckt sw_tg A B GN GP PW NW VSS
XMN0 B GN A PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMP0 B GP A NW sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
.ends sw_tg
