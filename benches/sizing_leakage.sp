* ------------------------------------------------------------------------------
* sizing_leakage.sp      Static current into IN of Q1, Q2 and Q3
* ------------------------------------------------------------------------------

* Gate-off rails at the least favourable ends of their windows
.param vneg=-0.4 vpos=3.3
.param vgn={min(vdd, vneg + 5.5)}

* ------------------------------------------------------------------------------
* Supplies, reference and input
* ------------------------------------------------------------------------------

VDDA vdda 0 {vdd}
VSS  vss  0 0
VNEG vneg 0 {vneg}
VPOS vpos 0 {vpos}
VGN  von  0 {vgn}
VREF ref  0 0

* IN is 10 mV above REF with VSGN at 1 and 10 mV below it with VSGN at -1
VSGN sgn 0 1
BIN  in 0 V = v(ref) + 0.01 * v(sgn)

* ------------------------------------------------------------------------------
* Q1 closed: Q2 and Q3 open on M, wells on M or fixed
* ------------------------------------------------------------------------------

* The well drive copies M without loading it, so no well current is drawn
* from IN through Q1.
VCB  in  incb 0
EWB  wb  0    m1 0 1
X1CB m1  incb von vss wb wb vss sw_series
X2CB ref m1   vneg vpos wb wb vss sw_series
X3CB ref m1   vneg vpos wb wb vss sw_shunt

VCF  in  incf 0
X1CF m2  incf von vss vss vdda vss sw_series
X2CF ref m2   vneg vpos vss vdda vss sw_series
X3CF ref m2   vneg vpos vss vdda vss sw_shunt

* ------------------------------------------------------------------------------
* Q1 open: M held at REF by Q2, wells on M or fixed
* ------------------------------------------------------------------------------

VOB  in  inob 0
X1OB ref inob vneg vpos ref ref vss sw_series

VOF  in  inof 0
X1OF ref inof vneg vpos vss vdda vss sw_series

* ------------------------------------------------------------------------------
* Each off switch alone, and a twin with no voltage across it
* ------------------------------------------------------------------------------

* The twin's current is B's junction alone, so the difference is the
* channel's. Q1 stands as with Q1 open, Q2 and Q3 as on M with Q1 closed.
EWS  ws  0    in 0 1

V1B  in  in1b  0
X1SB ref in1b  vneg vpos ref ref vss sw_series
V1BZ in  in1bz 0
X1ZB in  in1bz vneg vpos ref ref vss sw_series

V1F  in  in1f  0
X1SF ref in1f  vneg vpos vss vdda vss sw_series
V1FZ in  in1fz 0
X1ZF in  in1fz vneg vpos vss vdda vss sw_series

V2B  in  in2b  0
X2SB ref in2b  vneg vpos ws ws vss sw_series
V2BZ in  in2bz 0
X2ZB in  in2bz vneg vpos ws ws vss sw_series

V2F  in  in2f  0
X2SF ref in2f  vneg vpos vss vdda vss sw_series
V2FZ in  in2fz 0
X2ZF in  in2fz vneg vpos vss vdda vss sw_series

V3B  in  in3b  0
X3SB ref in3b  vneg vpos ws ws vss sw_shunt
V3BZ in  in3bz 0
X3ZB in  in3bz vneg vpos ws ws vss sw_shunt

V3F  in  in3f  0
X3SF ref in3f  vneg vpos vss vdda vss sw_shunt
V3FZ in  in3fz 0
X3ZF in  in3fz vneg vpos vss vdda vss sw_shunt

.option gmin=1e-15

* ------------------------------------------------------------------------------
* REF from 0 to 3.0 V with IN above and below it inside 0 to 3.0 V
* ------------------------------------------------------------------------------

* Four sweeps: IN above REF from REF = 0 to 2.9 V, IN below REF from 0.1 to
* 3.0 V, and IN both sides of REF = 0.01 V and of REF = 2.99 V, which hold
* the end points IN = 0 V and IN = 3.0 V. Each sweep leaves its own plot, dc1
* to dc4; the last two sweep VSGN, since a sweep of one point leaves scalars
* that the loop cannot index.
.control
set num_threads=1
alter VSGN dc = 1
dc VREF 0 2.9 0.1
alter VSGN dc = -1
dc VREF 0.1 3.0 0.1
alter VREF dc = 0.01
dc VSGN -1 1 2
alter VREF dc = 2.99
dc VSGN -1 1 2
foreach sweep dc1 dc2 dc3 dc4
  setplot $sweep
  let vref = v(ref)
  let vin = v(in)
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
  while k < length(vref)
    let a = vref[k]
    let b = vin[k]
    echo "leak_ref_v = $&a"
    echo "leak_in_v = $&b"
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
end
.endc
.end
