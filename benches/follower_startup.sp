* ------------------------------------------------------------------------------
* follower_startup.sp Follower settling after a 10 us VDDA ramp
* ------------------------------------------------------------------------------

VDDA vdda 0 pwl 0 0 10u {vdd}
VSS  vss  0 0
VIN1 in1  0 0.1
VIN2 in2  0 1.5
VIN3 in3  0 2.9

* ------------------------------------------------------------------------------
* Each input with the well load, and with 1 pF more
* ------------------------------------------------------------------------------

XF1w  in1 out1w vdda vss follower
XL1w1 in1 in1 vss vdda out1w out1w vss sw_tg
XL1w2 in1 in1 vss vdda out1w out1w vss sw_tg
XL1w3 in1 in1 vss vdda out1w out1w vss sw_tg

XF2w  in2 out2w vdda vss follower
XL2w1 in2 in2 vss vdda out2w out2w vss sw_tg
XL2w2 in2 in2 vss vdda out2w out2w vss sw_tg
XL2w3 in2 in2 vss vdda out2w out2w vss sw_tg

XF3w  in3 out3w vdda vss follower
XL3w1 in3 in3 vss vdda out3w out3w vss sw_tg
XL3w2 in3 in3 vss vdda out3w out3w vss sw_tg
XL3w3 in3 in3 vss vdda out3w out3w vss sw_tg

XF1c  in1 out1c vdda vss follower
XL1c1 in1 in1 vss vdda out1c out1c vss sw_tg
XL1c2 in1 in1 vss vdda out1c out1c vss sw_tg
XL1c3 in1 in1 vss vdda out1c out1c vss sw_tg
CW1c  out1c vss 1p

XF2c  in2 out2c vdda vss follower
XL2c1 in2 in2 vss vdda out2c out2c vss sw_tg
XL2c2 in2 in2 vss vdda out2c out2c vss sw_tg
XL2c3 in2 in2 vss vdda out2c out2c vss sw_tg
CW2c  out2c vss 1p

XF3c  in3 out3c vdda vss follower
XL3c1 in3 in3 vss vdda out3c out3c vss sw_tg
XL3c2 in3 in3 vss vdda out3c out3c vss sw_tg
XL3c3 in3 in3 vss vdda out3c out3c vss sw_tg
CW3c  out3c vss 1p

* ------------------------------------------------------------------------------
* Ramp and 150 us of settling, one waveform file for each follower
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 0.1u 150u 0 0.2u
wrdata startup_0.1_well.txt v(in1) v(out1w)
wrdata startup_1.5_well.txt v(in2) v(out2w)
wrdata startup_2.9_well.txt v(in3) v(out3w)
wrdata startup_0.1_1pf.txt v(in1) v(out1c)
wrdata startup_1.5_1pf.txt v(in2) v(out2c)
wrdata startup_2.9_1pf.txt v(in3) v(out3c)
.endc
.end
