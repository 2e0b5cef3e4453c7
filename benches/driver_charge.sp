* ------------------------------------------------------------------------------
* driver_charge.sp      VDDA charge of one switch's gate path per cycle
* ------------------------------------------------------------------------------

* Q1's path and Q3's path each have a supply of their own. One full cycle of
* the phase at 0.1 us and 2.1 us, the leakage read in both static states.
.param vddd = 1.8

VDDA1 vdda1 0 {vdd}
VDDA3 vdda3 0 {vdd}
VDDD  vddd  0 {vddd}
VSS   vss   0 0
VREF  ref   0 1.5
VIN   vg    0 PWL(0 0 100n 0 100.2n {vddd} 2100n {vddd} 2100.2n 0)

* Q1 into the pair with Q2 held off
XLS1 vg vg1a vg1b vddd vdda1 vss level_shifter
XGD1 vg1a g1n g1p vdda1 vss gate_driver
XPAIR in m1 rc g1n g1p vss vdda1 vss vdda1 vss sw_pair
RIN  ref in 1meg
RRC  ref rc 1meg
CA1  m1  vss 1p

* Q3
XLS3 vg vg3a vg3b vddd vdda3 vss level_shifter
XGD3 vg3a g3n g3p vdda3 vss gate_driver
XQ3  m3 ref g3n g3p vss vdda3 vss sw_q3
CA3  m3 vss 1p

.control
set num_threads=1
tran 0.05n 4000n

* Charge of the cycle less the leakage over the same 4 us
meas tran q1_all integ i(VDDA1) from=0 to=4000n
meas tran q3_all integ i(VDDA3) from=0 to=4000n
meas tran i1_high avg i(VDDA1) from=1800n to=2000n
meas tran i1_low  avg i(VDDA1) from=3800n to=4000n
meas tran i3_high avg i(VDDA3) from=1800n to=2000n
meas tran i3_low  avg i(VDDA3) from=3800n to=4000n
let leak1 = -(i1_high + i1_low) / 2
let leak3 = -(i3_high + i3_low) / 2
let q1_cycle_fc = (-q1_all - leak1 * 4000n) * 1e15
let q3_cycle_fc = (-q3_all - leak3 * 4000n) * 1e15

* A chop period of 100 us holds one cycle each of Vg1 and Vg2 and two of Vg3,
* and the leakage of two Q1-type paths and one Q3 path.
let estimate_na = ((2 * q1_cycle_fc + 2 * q3_cycle_fc) * 1e-15 / 100u + 2 * leak1 + leak3) * 1e9
echo "q1_cycle_fc = $&q1_cycle_fc"
echo "q3_cycle_fc = $&q3_cycle_fc"
echo "estimate_na = $&estimate_na"
.endc
.end
