* Two devices and wiring, in the shape Magic writes
.subckt tiny A B G VSS
X0 A__1 G B VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58
+ as=0.29 ps=2.29 w=2 l=0.5
X1 B G A VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
R0 A A__1 12.5
C0 A VSS 0.2f
.ends tiny
