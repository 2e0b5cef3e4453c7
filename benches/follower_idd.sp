* ------------------------------------------------------------------------------
* follower_idd.sp     Follower supply current at three inputs
* ------------------------------------------------------------------------------

VDDA vdda 0 {vdd}
VSS  vss  0 0
VIN  in   0 1.5

XF  in out vdda vss follower
XL1 in in vss vdda out out vss sw_tg
XL2 in in vss vdda out out vss sw_tg
XL3 in in vss vdda out out vss sw_tg

* ------------------------------------------------------------------------------
* Operating point at each input
* ------------------------------------------------------------------------------

* Tight tolerance, as in follower_dc.sp
.option abstol=1e-15 reltol=1e-4

.control
set num_threads=1
foreach level 0.1 1.5 2.9
  alter VIN dc = $level
  op
  let idd = -i(VDDA) * 1e6
  echo "idd_ua = $&idd"
end
.endc
.end
