* 8/0.5 um pfet beside a minimum nfet
.subckt sw_tg A B GN GP PW NW VSS
XMN0 B GN A PW sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMP0 B GP A NW sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8    ad=2.32   as=2.32   pd=16.58 ps=16.58
.ends sw_tg
