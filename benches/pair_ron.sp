* ------------------------------------------------------------------------------
* pair_ron.sp       On-resistance of Q1 and Q2 in the switch pair
* ------------------------------------------------------------------------------

VDDA vdda 0 {vdd}
VSS  vss  0 0
VCM  cm   0 0

* ------------------------------------------------------------------------------
* Both switches on with M held at the common mode, so each source carries
* one switch's current only
* ------------------------------------------------------------------------------

V1B  cm inb 1m
V2B  cm rcb 1m
XB   inb cm rcb vdda vss vdda vss cm cm vss sw_pair

V1F  cm inf 1m
V2F  cm rcf 1m
XF   inf cm rcf vdda vss vdda vss vss vdda vss sw_pair

* ------------------------------------------------------------------------------
* Sweep and print every step
* ------------------------------------------------------------------------------

.control
set num_threads=1
dc VCM 0 3.0 0.1
let q1_boot = 1m / abs(i(V1B)) / 1k
let q2_boot = 1m / abs(i(V2B)) / 1k
let q1_fixed = 1m / abs(i(V1F)) / 1k
let q2_fixed = 1m / abs(i(V2F)) / 1k
let k = 0
while k < length(q1_boot)
  let value = q1_boot[k]
  echo "pair_ron_boot_kohm = $&value"
  let value = q2_boot[k]
  echo "pair_ron_boot_kohm = $&value"
  let value = q1_fixed[k]
  echo "pair_ron_fixed_kohm = $&value"
  let value = q2_fixed[k]
  echo "pair_ron_fixed_kohm = $&value"
  let k = k + 1
end
.endc
.end
