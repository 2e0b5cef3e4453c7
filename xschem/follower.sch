v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {follower: bootstrap follower, rail-to-rail folded cascode with class AB output} 0 -420 0 0 0.4 0.4 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -200 -260 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MB3 L=20 W=1.75 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -200 0 0 {name=MB4 L=20 W=1.75 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 220 -170 0 0 {name=l7 lab=VBM}
C {lab_pin.sym} 220 -200 0 0 {name=l8 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -200 0 0 {name=MB5 L=20 W=1.75 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 420 -170 0 0 {name=l11 lab=VBN}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=MS2A L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 580 -200 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 620 -170 0 0 {name=l15 lab=S1}
C {lab_pin.sym} 620 -200 0 0 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -200 0 0 {name=MS2B L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l17 lab=S1}
C {lab_pin.sym} 780 -200 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 820 -170 0 0 {name=l19 lab=S2}
C {lab_pin.sym} 820 -200 0 0 {name=l20 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -200 0 0 {name=MS2C L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l21 lab=S2}
C {lab_pin.sym} 980 -200 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 1020 -170 0 0 {name=l23 lab=S3}
C {lab_pin.sym} 1020 -200 0 0 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -200 0 0 {name=MS2D L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l25 lab=S3}
C {lab_pin.sym} 1180 -200 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 1220 -170 0 0 {name=l27 lab=S4}
C {lab_pin.sym} 1220 -200 0 0 {name=l28 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -200 0 0 {name=MS2E L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l29 lab=S4}
C {lab_pin.sym} 1380 -200 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 1420 -170 0 0 {name=l31 lab=S5}
C {lab_pin.sym} 1420 -200 0 0 {name=l32 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -200 0 0 {name=MS2F L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l33 lab=S5}
C {lab_pin.sym} 1580 -200 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 1620 -170 0 0 {name=l35 lab=S6}
C {lab_pin.sym} 1620 -200 0 0 {name=l36 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -200 0 0 {name=MS2G L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l37 lab=S6}
C {lab_pin.sym} 1780 -200 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 1820 -170 0 0 {name=l39 lab=S7}
C {lab_pin.sym} 1820 -200 0 0 {name=l40 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -200 0 0 {name=MS2H L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l41 lab=S7}
C {lab_pin.sym} 1980 -200 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 2020 -170 0 0 {name=l43 lab=SU}
C {lab_pin.sym} 2020 -200 0 0 {name=l44 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -200 0 0 {name=MPC L=20 W=0.8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 0 {name=l45 lab=VDDA}
C {lab_pin.sym} 2180 -200 0 0 {name=l46 lab=VCP}
C {lab_pin.sym} 2220 -170 0 0 {name=l47 lab=VCP}
C {lab_pin.sym} 2220 -200 0 0 {name=l48 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -200 0 0 {name=MPN L=20 W=1.75 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 0 {name=l49 lab=VDDA}
C {lab_pin.sym} 2380 -200 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 2420 -170 0 0 {name=l51 lab=VCN}
C {lab_pin.sym} 2420 -200 0 0 {name=l52 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 -200 0 0 {name=MAP2 L=4 W=6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 0 {name=l53 lab=P1}
C {lab_pin.sym} 2580 -200 0 0 {name=l54 lab=VABP}
C {lab_pin.sym} 2620 -170 0 0 {name=l55 lab=VABP}
C {lab_pin.sym} 2620 -200 0 0 {name=l56 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -200 0 0 {name=MAP1 L=1 W=1.3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 0 {name=l57 lab=VDDA}
C {lab_pin.sym} 2780 -200 0 0 {name=l58 lab=P1}
C {lab_pin.sym} 2820 -170 0 0 {name=l59 lab=P1}
C {lab_pin.sym} 2820 -200 0 0 {name=l60 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 -200 0 0 {name=MAP0 L=20 W=1.75 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 0 {name=l61 lab=VDDA}
C {lab_pin.sym} 2980 -200 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 3020 -170 0 0 {name=l63 lab=VABN}
C {lab_pin.sym} 3020 -200 0 0 {name=l64 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 -200 0 0 {name=MPTA L=20 W=1.75 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 -230 0 0 {name=l65 lab=VDDA}
C {lab_pin.sym} 3180 -200 0 0 {name=l66 lab=VBP}
C {lab_pin.sym} 3220 -170 0 0 {name=l67 lab=TP}
C {lab_pin.sym} 3220 -200 0 0 {name=l68 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 -200 0 0 {name=MPTB L=20 W=1.75 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3420 -230 0 0 {name=l69 lab=VDDA}
C {lab_pin.sym} 3380 -200 0 0 {name=l70 lab=VBP}
C {lab_pin.sym} 3420 -170 0 0 {name=l71 lab=TP}
C {lab_pin.sym} 3420 -200 0 0 {name=l72 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -200 0 0 {name=MP3A L=20 W=6.6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 -230 0 0 {name=l73 lab=T1}
C {lab_pin.sym} 3580 -200 0 0 {name=l74 lab=VBP}
C {lab_pin.sym} 3620 -170 0 0 {name=l75 lab=A1}
C {lab_pin.sym} 3620 -200 0 0 {name=l76 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 -200 0 0 {name=MP3B L=20 W=6.6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 -230 0 0 {name=l77 lab=VDDA}
C {lab_pin.sym} 3780 -200 0 0 {name=l78 lab=VBP}
C {lab_pin.sym} 3820 -170 0 0 {name=l79 lab=T1}
C {lab_pin.sym} 3820 -200 0 0 {name=l80 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 -200 0 0 {name=MP4A L=20 W=6.6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4020 -230 0 0 {name=l81 lab=T2}
C {lab_pin.sym} 3980 -200 0 0 {name=l82 lab=VBP}
C {lab_pin.sym} 4020 -170 0 0 {name=l83 lab=A2}
C {lab_pin.sym} 4020 -200 0 0 {name=l84 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 -200 0 0 {name=MP4B L=20 W=6.6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4220 -230 0 0 {name=l85 lab=VDDA}
C {lab_pin.sym} 4180 -200 0 0 {name=l86 lab=VBP}
C {lab_pin.sym} 4220 -170 0 0 {name=l87 lab=T2}
C {lab_pin.sym} 4220 -200 0 0 {name=l88 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4400 -200 0 0 {name=MP5 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4420 -230 0 0 {name=l89 lab=A1}
C {lab_pin.sym} 4380 -200 0 0 {name=l90 lab=VCP}
C {lab_pin.sym} 4420 -170 0 0 {name=l91 lab=B0}
C {lab_pin.sym} 4420 -200 0 0 {name=l92 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4600 -200 0 0 {name=MP6 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4620 -230 0 0 {name=l93 lab=A2}
C {lab_pin.sym} 4580 -200 0 0 {name=l94 lab=VCP}
C {lab_pin.sym} 4620 -170 0 0 {name=l95 lab=XP}
C {lab_pin.sym} 4620 -200 0 0 {name=l96 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 -200 0 0 {name=MFP L=4 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 -230 0 0 {name=l97 lab=B0}
C {lab_pin.sym} 4780 -200 0 0 {name=l98 lab=VABP}
C {lab_pin.sym} 4820 -170 0 0 {name=l99 lab=B1}
C {lab_pin.sym} 4820 -200 0 0 {name=l100 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5000 -200 0 0 {name=MCP L=4 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5020 -230 0 0 {name=l101 lab=XP}
C {lab_pin.sym} 4980 -200 0 0 {name=l102 lab=VABP}
C {lab_pin.sym} 5020 -170 0 0 {name=l103 lab=XN}
C {lab_pin.sym} 5020 -200 0 0 {name=l104 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5200 -200 0 0 {name=MPO L=1 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5220 -230 0 0 {name=l105 lab=VDDA}
C {lab_pin.sym} 5180 -200 0 0 {name=l106 lab=XP}
C {lab_pin.sym} 5220 -170 0 0 {name=l107 lab=OUT}
C {lab_pin.sym} 5220 -200 0 0 {name=l108 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MB1 L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l109 lab=VBM}
C {lab_pin.sym} -20 0 0 0 {name=l110 lab=VBM}
C {lab_pin.sym} 20 30 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MB2A L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l113 lab=VBP}
C {lab_pin.sym} 180 0 0 0 {name=l114 lab=VBM}
C {lab_pin.sym} 220 30 0 0 {name=l115 lab=RS}
C {lab_pin.sym} 220 0 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MB2B L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l117 lab=VBP}
C {lab_pin.sym} 380 0 0 0 {name=l118 lab=VBM}
C {lab_pin.sym} 420 30 0 0 {name=l119 lab=RS}
C {lab_pin.sym} 420 0 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MB2C L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l121 lab=VBP}
C {lab_pin.sym} 580 0 0 0 {name=l122 lab=VBM}
C {lab_pin.sym} 620 30 0 0 {name=l123 lab=RS}
C {lab_pin.sym} 620 0 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MB2D L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l125 lab=VBP}
C {lab_pin.sym} 780 0 0 0 {name=l126 lab=VBM}
C {lab_pin.sym} 820 30 0 0 {name=l127 lab=RS}
C {lab_pin.sym} 820 0 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=MB6 L=20 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l129 lab=VBN}
C {lab_pin.sym} 980 0 0 0 {name=l130 lab=VBN}
C {lab_pin.sym} 1020 30 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MS3 L=20 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l133 lab=SU}
C {lab_pin.sym} 1180 0 0 0 {name=l134 lab=VBN}
C {lab_pin.sym} 1220 30 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 0 0 0 {name=MS1 L=4 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l137 lab=VBP}
C {lab_pin.sym} 1380 0 0 0 {name=l138 lab=SU}
C {lab_pin.sym} 1420 30 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MNC L=20 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l141 lab=VCP}
C {lab_pin.sym} 1580 0 0 0 {name=l142 lab=VBN}
C {lab_pin.sym} 1620 30 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 0 0 0 {name=MNCD L=20 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l145 lab=VCN}
C {lab_pin.sym} 1780 0 0 0 {name=l146 lab=VCN}
C {lab_pin.sym} 1820 30 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 0 0 0 {name=MAN0 L=20 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l149 lab=VABP}
C {lab_pin.sym} 1980 0 0 0 {name=l150 lab=VBN}
C {lab_pin.sym} 2020 30 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 0 0 0 {name=MAN2 L=2 W=3 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l153 lab=VABN}
C {lab_pin.sym} 2180 0 0 0 {name=l154 lab=VABN}
C {lab_pin.sym} 2220 30 0 0 {name=l155 lab=N1}
C {lab_pin.sym} 2220 0 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 0 0 0 {name=MAN1 L=6 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l157 lab=N1}
C {lab_pin.sym} 2380 0 0 0 {name=l158 lab=N1}
C {lab_pin.sym} 2420 30 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 0 0 0 {name=MNTA L=20 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l161 lab=TN}
C {lab_pin.sym} 2580 0 0 0 {name=l162 lab=VBN}
C {lab_pin.sym} 2620 30 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 2620 0 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 0 0 0 {name=MNTB L=20 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l165 lab=TN}
C {lab_pin.sym} 2780 0 0 0 {name=l166 lab=VBN}
C {lab_pin.sym} 2820 30 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 0 0 0 {name=MN5 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l169 lab=B1}
C {lab_pin.sym} 2980 0 0 0 {name=l170 lab=VCN}
C {lab_pin.sym} 3020 30 0 0 {name=l171 lab=C1}
C {lab_pin.sym} 3020 0 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 0 0 0 {name=MN6 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l173 lab=XN}
C {lab_pin.sym} 3180 0 0 0 {name=l174 lab=VCN}
C {lab_pin.sym} 3220 30 0 0 {name=l175 lab=C2}
C {lab_pin.sym} 3220 0 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 0 0 0 {name=MFN L=2 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 0 {name=l177 lab=B0}
C {lab_pin.sym} 3380 0 0 0 {name=l178 lab=VABN}
C {lab_pin.sym} 3420 30 0 0 {name=l179 lab=B1}
C {lab_pin.sym} 3420 0 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 0 0 0 {name=MCN L=2 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l181 lab=XP}
C {lab_pin.sym} 3580 0 0 0 {name=l182 lab=VABN}
C {lab_pin.sym} 3620 30 0 0 {name=l183 lab=XN}
C {lab_pin.sym} 3620 0 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 0 0 0 {name=MN3A L=20 W=4.4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 0 {name=l185 lab=C1}
C {lab_pin.sym} 3780 0 0 0 {name=l186 lab=B1}
C {lab_pin.sym} 3820 30 0 0 {name=l187 lab=U1}
C {lab_pin.sym} 3820 0 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4000 0 0 0 {name=MN3B L=20 W=4.4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 0 {name=l189 lab=U1}
C {lab_pin.sym} 3980 0 0 0 {name=l190 lab=B1}
C {lab_pin.sym} 4020 30 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 4020 0 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 0 0 0 {name=MN4A L=20 W=4.4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 0 {name=l193 lab=C2}
C {lab_pin.sym} 4180 0 0 0 {name=l194 lab=B1}
C {lab_pin.sym} 4220 30 0 0 {name=l195 lab=U2}
C {lab_pin.sym} 4220 0 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4400 0 0 0 {name=MN4B L=20 W=4.4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 0 {name=l197 lab=U2}
C {lab_pin.sym} 4380 0 0 0 {name=l198 lab=B1}
C {lab_pin.sym} 4420 30 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 4420 0 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4600 0 0 0 {name=MNO L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4620 -30 0 0 {name=l201 lab=OUT}
C {lab_pin.sym} 4580 0 0 0 {name=l202 lab=XN}
C {lab_pin.sym} 4620 30 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 4620 0 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 0 0 0 {name=MN12_0 L=5 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 0 {name=l205 lab=A1}
C {lab_pin.sym} 4780 0 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 4820 30 0 0 {name=l207 lab=A1}
C {lab_pin.sym} 4820 0 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5000 0 0 0 {name=MN12_1 L=5 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5020 -30 0 0 {name=l209 lab=A1}
C {lab_pin.sym} 4980 0 0 0 {name=l210 lab=OUT}
C {lab_pin.sym} 5020 30 0 0 {name=l211 lab=TN}
C {lab_pin.sym} 5020 0 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5200 0 0 0 {name=MN12_2 L=5 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5220 -30 0 0 {name=l213 lab=A2}
C {lab_pin.sym} 5180 0 0 0 {name=l214 lab=IN}
C {lab_pin.sym} 5220 30 0 0 {name=l215 lab=TN}
C {lab_pin.sym} 5220 0 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5400 0 0 0 {name=MN12_3 L=5 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5420 -30 0 0 {name=l217 lab=A2}
C {lab_pin.sym} 5380 0 0 0 {name=l218 lab=IN}
C {lab_pin.sym} 5420 30 0 0 {name=l219 lab=TN}
C {lab_pin.sym} 5420 0 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5600 0 0 0 {name=MN12_4 L=5 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5620 -30 0 0 {name=l221 lab=A1}
C {lab_pin.sym} 5580 0 0 0 {name=l222 lab=OUT}
C {lab_pin.sym} 5620 30 0 0 {name=l223 lab=TN}
C {lab_pin.sym} 5620 0 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5800 0 0 0 {name=MN12_5 L=5 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5820 -30 0 0 {name=l225 lab=A1}
C {lab_pin.sym} 5780 0 0 0 {name=l226 lab=OUT}
C {lab_pin.sym} 5820 30 0 0 {name=l227 lab=TN}
C {lab_pin.sym} 5820 0 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6000 0 0 0 {name=MN12_6 L=5 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6020 -30 0 0 {name=l229 lab=A2}
C {lab_pin.sym} 5980 0 0 0 {name=l230 lab=IN}
C {lab_pin.sym} 6020 30 0 0 {name=l231 lab=TN}
C {lab_pin.sym} 6020 0 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6200 0 0 0 {name=MN12_7 L=5 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6220 -30 0 0 {name=l233 lab=A2}
C {lab_pin.sym} 6180 0 0 0 {name=l234 lab=IN}
C {lab_pin.sym} 6220 30 0 0 {name=l235 lab=TN}
C {lab_pin.sym} 6220 0 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6400 0 0 0 {name=MN12_8 L=5 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6420 -30 0 0 {name=l237 lab=A1}
C {lab_pin.sym} 6380 0 0 0 {name=l238 lab=OUT}
C {lab_pin.sym} 6420 30 0 0 {name=l239 lab=TN}
C {lab_pin.sym} 6420 0 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6600 0 0 0 {name=MN12_9 L=5 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6620 -30 0 0 {name=l241 lab=A1}
C {lab_pin.sym} 6580 0 0 0 {name=l242 lab=VSS}
C {lab_pin.sym} 6620 30 0 0 {name=l243 lab=A1}
C {lab_pin.sym} 6620 0 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5400 -200 0 0 {name=MP12_0 L=5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5420 -230 0 0 {name=l245 lab=C1}
C {lab_pin.sym} 5380 -200 0 0 {name=l246 lab=TP}
C {lab_pin.sym} 5420 -170 0 0 {name=l247 lab=C1}
C {lab_pin.sym} 5420 -200 0 0 {name=l248 lab=TP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5600 -200 0 0 {name=MP12_1 L=5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5620 -230 0 0 {name=l249 lab=TP}
C {lab_pin.sym} 5580 -200 0 0 {name=l250 lab=OUT}
C {lab_pin.sym} 5620 -170 0 0 {name=l251 lab=C1}
C {lab_pin.sym} 5620 -200 0 0 {name=l252 lab=TP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5800 -200 0 0 {name=MP12_2 L=5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5820 -230 0 0 {name=l253 lab=TP}
C {lab_pin.sym} 5780 -200 0 0 {name=l254 lab=IN}
C {lab_pin.sym} 5820 -170 0 0 {name=l255 lab=C2}
C {lab_pin.sym} 5820 -200 0 0 {name=l256 lab=TP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6000 -200 0 0 {name=MP12_3 L=5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6020 -230 0 0 {name=l257 lab=TP}
C {lab_pin.sym} 5980 -200 0 0 {name=l258 lab=IN}
C {lab_pin.sym} 6020 -170 0 0 {name=l259 lab=C2}
C {lab_pin.sym} 6020 -200 0 0 {name=l260 lab=TP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6200 -200 0 0 {name=MP12_4 L=5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6220 -230 0 0 {name=l261 lab=TP}
C {lab_pin.sym} 6180 -200 0 0 {name=l262 lab=OUT}
C {lab_pin.sym} 6220 -170 0 0 {name=l263 lab=C1}
C {lab_pin.sym} 6220 -200 0 0 {name=l264 lab=TP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6400 -200 0 0 {name=MP12_5 L=5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6420 -230 0 0 {name=l265 lab=TP}
C {lab_pin.sym} 6380 -200 0 0 {name=l266 lab=OUT}
C {lab_pin.sym} 6420 -170 0 0 {name=l267 lab=C1}
C {lab_pin.sym} 6420 -200 0 0 {name=l268 lab=TP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6600 -200 0 0 {name=MP12_6 L=5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6620 -230 0 0 {name=l269 lab=TP}
C {lab_pin.sym} 6580 -200 0 0 {name=l270 lab=IN}
C {lab_pin.sym} 6620 -170 0 0 {name=l271 lab=C2}
C {lab_pin.sym} 6620 -200 0 0 {name=l272 lab=TP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6800 -200 0 0 {name=MP12_7 L=5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6820 -230 0 0 {name=l273 lab=TP}
C {lab_pin.sym} 6780 -200 0 0 {name=l274 lab=IN}
C {lab_pin.sym} 6820 -170 0 0 {name=l275 lab=C2}
C {lab_pin.sym} 6820 -200 0 0 {name=l276 lab=TP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7000 -200 0 0 {name=MP12_8 L=5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7020 -230 0 0 {name=l277 lab=TP}
C {lab_pin.sym} 6980 -200 0 0 {name=l278 lab=OUT}
C {lab_pin.sym} 7020 -170 0 0 {name=l279 lab=C1}
C {lab_pin.sym} 7020 -200 0 0 {name=l280 lab=TP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7200 -200 0 0 {name=MP12_9 L=5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7220 -230 0 0 {name=l281 lab=TP}
C {lab_pin.sym} 7180 -200 0 0 {name=l282 lab=OUT}
C {lab_pin.sym} 7220 -170 0 0 {name=l283 lab=C1}
C {lab_pin.sym} 7220 -200 0 0 {name=l284 lab=TP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7400 -200 0 0 {name=MP12_10 L=5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7420 -230 0 0 {name=l285 lab=TP}
C {lab_pin.sym} 7380 -200 0 0 {name=l286 lab=IN}
C {lab_pin.sym} 7420 -170 0 0 {name=l287 lab=C2}
C {lab_pin.sym} 7420 -200 0 0 {name=l288 lab=TP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7600 -200 0 0 {name=MP12_11 L=5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7620 -230 0 0 {name=l289 lab=TP}
C {lab_pin.sym} 7580 -200 0 0 {name=l290 lab=IN}
C {lab_pin.sym} 7620 -170 0 0 {name=l291 lab=C2}
C {lab_pin.sym} 7620 -200 0 0 {name=l292 lab=TP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7800 -200 0 0 {name=MP12_12 L=5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7820 -230 0 0 {name=l293 lab=TP}
C {lab_pin.sym} 7780 -200 0 0 {name=l294 lab=OUT}
C {lab_pin.sym} 7820 -170 0 0 {name=l295 lab=C1}
C {lab_pin.sym} 7820 -200 0 0 {name=l296 lab=TP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8000 -200 0 0 {name=MP12_13 L=5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 8020 -230 0 0 {name=l297 lab=TP}
C {lab_pin.sym} 7980 -200 0 0 {name=l298 lab=OUT}
C {lab_pin.sym} 8020 -170 0 0 {name=l299 lab=C1}
C {lab_pin.sym} 8020 -200 0 0 {name=l300 lab=TP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8200 -200 0 0 {name=MP12_14 L=5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 8220 -230 0 0 {name=l301 lab=TP}
C {lab_pin.sym} 8180 -200 0 0 {name=l302 lab=IN}
C {lab_pin.sym} 8220 -170 0 0 {name=l303 lab=C2}
C {lab_pin.sym} 8220 -200 0 0 {name=l304 lab=TP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8400 -200 0 0 {name=MP12_15 L=5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 8420 -230 0 0 {name=l305 lab=TP}
C {lab_pin.sym} 8380 -200 0 0 {name=l306 lab=IN}
C {lab_pin.sym} 8420 -170 0 0 {name=l307 lab=C2}
C {lab_pin.sym} 8420 -200 0 0 {name=l308 lab=TP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8600 -200 0 0 {name=MP12_16 L=5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 8620 -230 0 0 {name=l309 lab=TP}
C {lab_pin.sym} 8580 -200 0 0 {name=l310 lab=OUT}
C {lab_pin.sym} 8620 -170 0 0 {name=l311 lab=C1}
C {lab_pin.sym} 8620 -200 0 0 {name=l312 lab=TP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8800 -200 0 0 {name=MP12_17 L=5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 8820 -230 0 0 {name=l313 lab=C1}
C {lab_pin.sym} 8780 -200 0 0 {name=l314 lab=TP}
C {lab_pin.sym} 8820 -170 0 0 {name=l315 lab=C1}
C {lab_pin.sym} 8820 -200 0 0 {name=l316 lab=TP}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 200 0 0 {name=RB_0 L=10.195 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l317 lab=RS}
C {lab_pin.sym} 0 230 0 0 {name=l318 lab=RB_1}
C {lab_pin.sym} -20 200 0 0 {name=l319 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 200 0 0 {name=RB_1 L=10.195 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 170 0 0 {name=l320 lab=RB_1}
C {lab_pin.sym} 200 230 0 0 {name=l321 lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l322 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 200 0 0 {name=RZP_0 L=6.81 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 0 {name=l323 lab=ZP}
C {lab_pin.sym} 400 230 0 0 {name=l324 lab=RZP_1}
C {lab_pin.sym} 380 200 0 0 {name=l325 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 200 0 0 {name=RZP_1 L=6.81 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l326 lab=RZP_1}
C {lab_pin.sym} 600 230 0 0 {name=l327 lab=XP}
C {lab_pin.sym} 580 200 0 0 {name=l328 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 200 0 0 {name=RZN_0 L=6.81 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 0 {name=l329 lab=ZN}
C {lab_pin.sym} 800 230 0 0 {name=l330 lab=RZN_1}
C {lab_pin.sym} 780 200 0 0 {name=l331 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 200 0 0 {name=RZN_1 L=6.81 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 170 0 0 {name=l332 lab=RZN_1}
C {lab_pin.sym} 1000 230 0 0 {name=l333 lab=XN}
C {lab_pin.sym} 980 200 0 0 {name=l334 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C1_1 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l335 lab=ZP}
C {lab_pin.sym} 0 430 0 0 {name=l336 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=C1_2 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l337 lab=ZP}
C {lab_pin.sym} 200 430 0 0 {name=l338 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=C1_3 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l339 lab=ZN}
C {lab_pin.sym} 400 430 0 0 {name=l340 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=C1_4 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l341 lab=ZN}
C {lab_pin.sym} 600 430 0 0 {name=l342 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=C2_1 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l343 lab=ZP}
C {lab_pin.sym} 800 430 0 0 {name=l344 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=C2_2 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l345 lab=ZP}
C {lab_pin.sym} 1000 430 0 0 {name=l346 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=C2_3 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l347 lab=ZN}
C {lab_pin.sym} 1200 430 0 0 {name=l348 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=C2_4 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=l349 lab=ZN}
C {lab_pin.sym} 1400 430 0 0 {name=l350 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=C3_1 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l351 lab=ZN}
C {lab_pin.sym} 1600 430 0 0 {name=l352 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 400 0 0 {name=C3_2 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l353 lab=ZN}
C {lab_pin.sym} 1800 430 0 0 {name=l354 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 400 0 0 {name=C3_3 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l355 lab=ZP}
C {lab_pin.sym} 2000 430 0 0 {name=l356 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 400 0 0 {name=C3_4 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2200 370 0 0 {name=l357 lab=ZP}
C {lab_pin.sym} 2200 430 0 0 {name=l358 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 400 0 0 {name=C4_1 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2400 370 0 0 {name=l359 lab=ZN}
C {lab_pin.sym} 2400 430 0 0 {name=l360 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 400 0 0 {name=C4_2 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2600 370 0 0 {name=l361 lab=ZN}
C {lab_pin.sym} 2600 430 0 0 {name=l362 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 400 0 0 {name=C4_3 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2800 370 0 0 {name=l363 lab=ZP}
C {lab_pin.sym} 2800 430 0 0 {name=l364 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 400 0 0 {name=C4_4 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3000 370 0 0 {name=l365 lab=ZP}
C {lab_pin.sym} 3000 430 0 0 {name=l366 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 400 0 0 {name=C0_0 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3200 370 0 0 {name=l367 lab=OUT}
C {lab_pin.sym} 3200 430 0 0 {name=l368 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 400 0 0 {name=C0_1 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3400 370 0 0 {name=l369 lab=OUT}
C {lab_pin.sym} 3400 430 0 0 {name=l370 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 400 0 0 {name=C0_2 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3600 370 0 0 {name=l371 lab=OUT}
C {lab_pin.sym} 3600 430 0 0 {name=l372 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 400 0 0 {name=C0_3 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3800 370 0 0 {name=l373 lab=OUT}
C {lab_pin.sym} 3800 430 0 0 {name=l374 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 400 0 0 {name=C0_4 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 370 0 0 {name=l375 lab=OUT}
C {lab_pin.sym} 4000 430 0 0 {name=l376 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 400 0 0 {name=C0_5 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4200 370 0 0 {name=l377 lab=OUT}
C {lab_pin.sym} 4200 430 0 0 {name=l378 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 400 0 0 {name=C1_0 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4400 370 0 0 {name=l379 lab=OUT}
C {lab_pin.sym} 4400 430 0 0 {name=l380 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 400 0 0 {name=C1_5 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4600 370 0 0 {name=l381 lab=OUT}
C {lab_pin.sym} 4600 430 0 0 {name=l382 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 400 0 0 {name=C2_0 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4800 370 0 0 {name=l383 lab=OUT}
C {lab_pin.sym} 4800 430 0 0 {name=l384 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 400 0 0 {name=C2_5 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5000 370 0 0 {name=l385 lab=OUT}
C {lab_pin.sym} 5000 430 0 0 {name=l386 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 400 0 0 {name=C3_0 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5200 370 0 0 {name=l387 lab=OUT}
C {lab_pin.sym} 5200 430 0 0 {name=l388 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 400 0 0 {name=C3_5 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5400 370 0 0 {name=l389 lab=OUT}
C {lab_pin.sym} 5400 430 0 0 {name=l390 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5600 400 0 0 {name=C4_0 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5600 370 0 0 {name=l391 lab=OUT}
C {lab_pin.sym} 5600 430 0 0 {name=l392 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5800 400 0 0 {name=C4_5 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5800 370 0 0 {name=l393 lab=OUT}
C {lab_pin.sym} 5800 430 0 0 {name=l394 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6000 400 0 0 {name=C5_0 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 6000 370 0 0 {name=l395 lab=OUT}
C {lab_pin.sym} 6000 430 0 0 {name=l396 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6200 400 0 0 {name=C5_1 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 6200 370 0 0 {name=l397 lab=OUT}
C {lab_pin.sym} 6200 430 0 0 {name=l398 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6400 400 0 0 {name=C5_2 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 6400 370 0 0 {name=l399 lab=OUT}
C {lab_pin.sym} 6400 430 0 0 {name=l400 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6600 400 0 0 {name=C5_3 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 6600 370 0 0 {name=l401 lab=OUT}
C {lab_pin.sym} 6600 430 0 0 {name=l402 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6800 400 0 0 {name=C5_4 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 6800 370 0 0 {name=l403 lab=OUT}
C {lab_pin.sym} 6800 430 0 0 {name=l404 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7000 400 0 0 {name=C5_5 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 7000 370 0 0 {name=l405 lab=OUT}
C {lab_pin.sym} 7000 430 0 0 {name=l406 lab=OUT}
