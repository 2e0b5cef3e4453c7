* ------------------------------------------------------------------------------
* switch_ron.sp       On-resistance of the switch cell against common mode
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and gates
* ------------------------------------------------------------------------------

VDDA vdda 0 {vdd}
VSS  vss  0 0
VCM  cm   0 0

* ------------------------------------------------------------------------------
* Switch with both bodies at the signal, and one with PW at VSS and NW at VDDA
* ------------------------------------------------------------------------------

VTB  cm bb 1m
XB   cm bb vdda vss cm cm vss sw_tg

VTF  cm bf 1m
XF   cm bf vdda vss vss vdda vss sw_tg

* ------------------------------------------------------------------------------
* The shunt switch Q3 in the same two positions
* ------------------------------------------------------------------------------

VQB  cm qb 1m
XQB  cm qb vdda vss cm cm vss sw_q3

VQF  cm qf 1m
XQF  cm qf vdda vss vss vdda vss sw_q3

* ------------------------------------------------------------------------------
* Sweep and print every step
* ------------------------------------------------------------------------------

.control
set num_threads=1
dc VCM 0 3.0 0.1
let ron_boot = 1m / abs(i(VTB)) / 1k
let ron_fixed = 1m / abs(i(VTF)) / 1k
let q3_boot = 1m / abs(i(VQB)) / 1k
let q3_fixed = 1m / abs(i(VQF)) / 1k
let k = 0
while k < length(ron_boot)
  let boot = ron_boot[k]
  let fixed = ron_fixed[k]
  echo "ron_boot_kohm = $&boot"
  echo "ron_fixed_kohm = $&fixed"
  let boot = q3_boot[k]
  let fixed = q3_fixed[k]
  echo "q3_ron_boot_kohm = $&boot"
  echo "q3_ron_fixed_kohm = $&fixed"
  let k = k + 1
end
.endc
.end
