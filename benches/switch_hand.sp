* ------------------------------------------------------------------------------
* switch_hand.sp      Device numbers for the switch's hand calculation
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* One 1/0.5 um device of each kind and a 1/0.6 um pfet, 1 mV across the channel
* ------------------------------------------------------------------------------

VG  g  0 3.0
VS  s  0 0
VD  d  s 1m
VB  b  0 0
XN  d  g  s  b  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5

VGP gp 0 0
VSP sp 0 3.0
VDP dp sp -1m
VBP bp 0 3.0
XP  dp gp sp bp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5

VDL dl sp -1m
XL  dl gp sp bp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.6

* ------------------------------------------------------------------------------
* Threshold and channel conductance, body at the source and body fixed
* ------------------------------------------------------------------------------

.control
set num_threads=1
foreach vs 0 1.0 1.5 2.0
  alter VS dc=$vs
  alter VB dc=$vs
  op
  let vth = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[vth]
  let gds = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[gds]
  echo "nfet body at source vs $vs vth $&vth gds $&gds"
end
alter VB dc=0
foreach vs 1.0 1.5 2.0
  alter VS dc=$vs
  op
  let vth = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[vth]
  let gds = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[gds]
  echo "nfet body at 0 V vs $vs vth $&vth gds $&gds"
end
foreach vs 3.0 2.0 1.5 1.0
  alter VSP dc=$vs
  alter VBP dc=$vs
  op
  let vth = @m.xp.msky130_fd_pr__pfet_g5v0d10v5[vth]
  let gds = @m.xp.msky130_fd_pr__pfet_g5v0d10v5[gds]
  echo "pfet body at source vs $vs vth $&vth gds $&gds"
end
alter VBP dc=3.0
foreach vs 2.0 1.5 1.0
  alter VSP dc=$vs
  op
  let vth = @m.xp.msky130_fd_pr__pfet_g5v0d10v5[vth]
  let gds = @m.xp.msky130_fd_pr__pfet_g5v0d10v5[gds]
  echo "pfet body at 3 V vs $vs vth $&vth gds $&gds"
  let vth = @m.xl.msky130_fd_pr__pfet_g5v0d10v5[vth]
  let gds = @m.xl.msky130_fd_pr__pfet_g5v0d10v5[gds]
  echo "pfet 0.6 um body at 3 V vs $vs vth $&vth gds $&gds"
end
.endc
.end
