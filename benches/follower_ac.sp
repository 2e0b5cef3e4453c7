* ------------------------------------------------------------------------------
* follower_ac.sp      Follower transfer OUT/IN, well load with and without 1 pF
* ------------------------------------------------------------------------------

VDDA vdda 0 {vdd}
VSS  vss  0 0
VIN  in   0 dc 1.5 ac 1

* ------------------------------------------------------------------------------
* Well load, and the same with 1 pF more for wiring and larger switches
* ------------------------------------------------------------------------------

XF0  in out0 vdda vss follower
XL01 in in vss vdda out0 out0 vss sw_tg
XL02 in in vss vdda out0 out0 vss sw_tg
XL03 in in vss vdda out0 out0 vss sw_tg

XF1  in out1 vdda vss follower
XL11 in in vss vdda out1 out1 vss sw_tg
XL12 in in vss vdda out1 out1 vss sw_tg
XL13 in in vss vdda out1 out1 vss sw_tg
CW1  out1 vss 1p

* ------------------------------------------------------------------------------
* Transfer at each input, 10 Hz to 100 MHz
* ------------------------------------------------------------------------------

* Tight tolerance, as in follower_dc.sp
.option abstol=1e-15 reltol=1e-4

.control
set num_threads=1
foreach level 0.1 1.5 2.9
  alter VIN dc = $level
  ac dec 40 10 100e6
  wrdata ac_{$level}_well.txt v(out0)
  wrdata ac_{$level}_1pf.txt v(out1)
end
.endc
.end
