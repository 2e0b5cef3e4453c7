v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cc_driver: VDDD buffer onto the bottom plate of Cc, slow to rise} 0 -420 0 0 0.4 0.4 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=A}
C {opin.sym} -200 -260 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=VDDD}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MP1 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=AB}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -200 0 0 {name=MP2 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l5 lab=VDDD}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=AB}
C {lab_pin.sym} 220 -170 0 0 {name=l7 lab=Y}
C {lab_pin.sym} 220 -200 0 0 {name=l8 lab=VDDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN1 L=8 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=AB}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MN2 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=AB}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=VSS}
