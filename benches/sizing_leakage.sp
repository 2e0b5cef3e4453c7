* ------------------------------------------------------------------------------
* sizing_leakage.sp      Static current into IN of Q1, Q2 and Q3
* ------------------------------------------------------------------------------

.param vneg=-0.3 delta=10m
.param vgn={min(vdd, vneg + 5.5)}

* ------------------------------------------------------------------------------
* Supplies, reference and input
* ------------------------------------------------------------------------------

VDDA vdda 0 {vdd}
VSS  vss  0 0
VNEG vneg 0 {vneg}
VGN  von  0 {vgn}
VREF ref  0 0

* IN stays 10 mV above REF, and 10 mV below it at the top of the range
BIN  in 0 V = v(ref) < 2.995 ? v(ref) + 0.01 : v(ref) - 0.01

* ------------------------------------------------------------------------------
* Q1 closed: Q2 and Q3 open on M, wells on M or fixed
* ------------------------------------------------------------------------------

* The well drive copies M without loading it, so no well current is drawn
* from IN through Q1.
VCB  in  incb 0
EWB  wb  0    m1 0 1
X1CB m1  incb von vss wb wb vss sw_series
X2CB ref m1   vneg vdda wb wb vss sw_series
X3CB ref m1   vneg vdda wb wb vss sw_shunt

VCF  in  incf 0
X1CF m2  incf von vss vss vdda vss sw_series
X2CF ref m2   vneg vdda vss vdda vss sw_series
X3CF ref m2   vneg vdda vss vdda vss sw_shunt

* ------------------------------------------------------------------------------
* Q1 open: M held at REF by Q2, wells on M or fixed
* ------------------------------------------------------------------------------

VOB  in  inob 0
X1OB ref inob vneg vdda ref ref vss sw_series

VOF  in  inof 0
X1OF ref inof vneg vdda vss vdda vss sw_series

* ------------------------------------------------------------------------------
* Each off switch alone, and a twin with no voltage across it
* ------------------------------------------------------------------------------

* The twin's current is B's junction alone, so the difference is the
* channel's. Q1 stands as with Q1 open, Q2 and Q3 as on M with Q1 closed.
EWS  ws  0    in 0 1

V1B  in  in1b  0
X1SB ref in1b  vneg vdda ref ref vss sw_series
V1BZ in  in1bz 0
X1ZB in  in1bz vneg vdda ref ref vss sw_series

V1F  in  in1f  0
X1SF ref in1f  vneg vdda vss vdda vss sw_series
V1FZ in  in1fz 0
X1ZF in  in1fz vneg vdda vss vdda vss sw_series

V2B  in  in2b  0
X2SB ref in2b  vneg vdda ws ws vss sw_series
V2BZ in  in2bz 0
X2ZB in  in2bz vneg vdda ws ws vss sw_series

V2F  in  in2f  0
X2SF ref in2f  vneg vdda vss vdda vss sw_series
V2FZ in  in2fz 0
X2ZF in  in2fz vneg vdda vss vdda vss sw_series

V3B  in  in3b  0
X3SB ref in3b  vneg vdda ws ws vss sw_shunt
V3BZ in  in3bz 0
X3ZB in  in3bz vneg vdda ws ws vss sw_shunt

V3F  in  in3f  0
X3SF ref in3f  vneg vdda vss vdda vss sw_shunt
V3FZ in  in3fz 0
X3ZF in  in3fz vneg vdda vss vdda vss sw_shunt

.option gmin=1e-15

.control
set num_threads=1
dc VREF 0 3.0 0.1
let closed_boot = abs(i(VCB)) * 1e12
let closed_fixed = abs(i(VCF)) * 1e12
let open_boot = abs(i(VOB)) * 1e12
let open_fixed = abs(i(VOF)) * 1e12
let q1_boot = abs(i(V1B) - i(V1BZ)) * 1e12
let q1_fixed = abs(i(V1F) - i(V1FZ)) * 1e12
let q2_boot = abs(i(V2B) - i(V2BZ)) * 1e12
let q2_fixed = abs(i(V2F) - i(V2FZ)) * 1e12
let q3_boot = abs(i(V3B) - i(V3BZ)) * 1e12
let q3_fixed = abs(i(V3F) - i(V3FZ)) * 1e12
let k = 0
while k < length(closed_boot)
  let a = closed_boot[k]
  let b = closed_fixed[k]
  let c = open_boot[k]
  let d = open_fixed[k]
  echo "leak_closed_boot_pa = $&a"
  echo "leak_closed_fixed_pa = $&b"
  echo "leak_open_boot_pa = $&c"
  echo "leak_open_fixed_pa = $&d"
  let a = q1_boot[k]
  let b = q1_fixed[k]
  echo "channel_q1_boot_pa = $&a"
  echo "channel_q1_fixed_pa = $&b"
  let a = q2_boot[k]
  let b = q2_fixed[k]
  echo "channel_q2_boot_pa = $&a"
  echo "channel_q2_fixed_pa = $&b"
  let a = q3_boot[k]
  let b = q3_fixed[k]
  echo "channel_q3_boot_pa = $&a"
  echo "channel_q3_fixed_pa = $&b"
  let k = k + 1
end
.endc
.end
