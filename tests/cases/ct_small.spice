* Two switches in a cell, one level down, with extracted wiring
.subckt half D G S B
XM0 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
.ends half

.subckt pair IN M REF G1 G3 PW VSS
X1 M__1 G1 IN PW half
X3 M G3 REF PW half
X9 REF G3 VSS PW half
R0 M M__1 12.5
Rw1 M__1 M__2 3.5
C0 M__2 PW 0.4f
C1 M__1 VSS 0.1f
C2 M IN 0.3f
C3 REF VSS 2f
.ends pair
