* A kit capacitor on the node, which the finder cannot read
.subckt mim M REF G PW VSS
X0 M G REF PW sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
X1 M VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends mim
