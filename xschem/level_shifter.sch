v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_shifter: VDDD logic to VDDA, cross-coupled latch with output inverters} 0 -420 0 0 0.4 0.4 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=A}
C {opin.sym} -200 -260 0 0 {name=p2 lab=Y}
C {opin.sym} -200 -220 0 0 {name=p3 lab=YB}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=VDDD}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MPI L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=AB}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -200 0 0 {name=MP1 L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=X2}
C {lab_pin.sym} 220 -170 0 0 {name=l7 lab=X1}
C {lab_pin.sym} 220 -200 0 0 {name=l8 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -200 0 0 {name=MP2 L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=X1}
C {lab_pin.sym} 420 -170 0 0 {name=l11 lab=X2}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=MPO1 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 580 -200 0 0 {name=l14 lab=X1}
C {lab_pin.sym} 620 -170 0 0 {name=l15 lab=Y}
C {lab_pin.sym} 620 -200 0 0 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -200 0 0 {name=MPO2 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 780 -200 0 0 {name=l18 lab=X2}
C {lab_pin.sym} 820 -170 0 0 {name=l19 lab=YB}
C {lab_pin.sym} 820 -200 0 0 {name=l20 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MNI L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l21 lab=AB}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MN1 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l25 lab=X1}
C {lab_pin.sym} 180 0 0 0 {name=l26 lab=A}
C {lab_pin.sym} 220 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MN2 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l29 lab=X2}
C {lab_pin.sym} 380 0 0 0 {name=l30 lab=AB}
C {lab_pin.sym} 420 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MNO1 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l33 lab=Y}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=X1}
C {lab_pin.sym} 620 30 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MNO2 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l37 lab=YB}
C {lab_pin.sym} 780 0 0 0 {name=l38 lab=X2}
C {lab_pin.sym} 820 30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l40 lab=VSS}
