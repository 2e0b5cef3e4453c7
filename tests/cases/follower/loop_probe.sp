* ------------------------------------------------------------------------------
* loop_probe.sp      Follower closed loop beside its loop gain by a Tian probe
* ------------------------------------------------------------------------------

* tests/test_follower_loop.py runs it at tt with the follower's schematic and
* follower_fb, the same netlist with the pair gates that sat on OUT moved to FB.

VDDA vdda 0 {vdd}
VSS  vss  0 0
VIN  in   0 dc 1.5 ac 0

* ------------------------------------------------------------------------------
* Closed loop, and the broken loop, each into the wells of three switches
* ------------------------------------------------------------------------------

XF  in out vdda vss follower
XL1 in in vss vdda out out vss sw_tg
XL2 in in vss vdda out out vss sw_tg
XL3 in in vss vdda out out vss sw_tg

XB  in outb fb vdda vss follower_fb
XM1 in in vss vdda outb outb vss sw_tg
XM2 in in vss vdda outb outb vss sw_tg
XM3 in in vss vdda outb outb vss sw_tg
Vi  fb outb dc 0 ac 0
Ii  0 fb dc 0 ac 0

.control
set num_threads=1
alter VIN acmag=1
ac dec 40 10 100e6
wrdata closed.txt v(out)
alter VIN acmag=0
alter Vi acmag=1
ac dec 40 10 100e6
alter Vi acmag=0
alter Ii acmag=1
ac dec 40 10 100e6
let a = 2 * (ac2.i(vi) * ac3.v(fb) - ac2.v(fb) * ac3.i(vi)) + ac2.v(fb) + ac3.i(vi)
let T = -1 / (1 - 1 / a)
wrdata loop.txt T
.endc
.end
