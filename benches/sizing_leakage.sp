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
* Q2 and Q3 alone, open, as they stand on M with Q1 closed
* ------------------------------------------------------------------------------

EWS  ws  0    in 0 1

V2B  in  in2b 0
X2SB ref in2b vneg vdda ws ws vss sw_series

V2F  in  in2f 0
X2SF ref in2f vneg vdda vss vdda vss sw_series

V3B  in  in3b 0
X3SB ref in3b vneg vdda ws ws vss sw_shunt

V3F  in  in3f 0
X3SF ref in3f vneg vdda vss vdda vss sw_shunt

.option gmin=1e-15

.control
set num_threads=1
dc VREF 0 3.0 0.1
let closed_boot = abs(i(VCB)) * 1e12
let closed_fixed = abs(i(VCF)) * 1e12
let open_boot = abs(i(VOB)) * 1e12
let open_fixed = abs(i(VOF)) * 1e12
let q2_boot = abs(i(V2B)) * 1e12
let q2_fixed = abs(i(V2F)) * 1e12
let q3_boot = abs(i(V3B)) * 1e12
let q3_fixed = abs(i(V3F)) * 1e12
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
  let a = q2_boot[k]
  let b = q2_fixed[k]
  let c = q3_boot[k]
  let d = q3_fixed[k]
  echo "leak_q2_boot_pa = $&a"
  echo "leak_q2_fixed_pa = $&b"
  echo "leak_q3_boot_pa = $&c"
  echo "leak_q3_fixed_pa = $&d"
  let k = k + 1
end
.endc
.end
