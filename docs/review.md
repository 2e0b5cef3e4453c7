# Drosh Design Review Table

## 1 Findings of the first review

Each finding of the plan's design review is listed below with the test or run that covers it in this repository. A finding whose part is not built yet says so, and its rows stand on signoff/pending.

| Finding | Subject | Covered by |
|---------|---------|------------|
| R1  | Ratio of total capacitance hides the bootstrap | Not built yet. The well capacitance bench and the follower are pending (chopper:spec:well_cap_ratio*). |
| R2  | Equation rows could not catch a factor of 2 | Not built yet. eq. (1), eq. (2) and the efficiency bench are pending (drosh:study:eq1, drosh:study:eq2, chopper:spec:eq1_error*, chopper:spec:ct_error*). |
| R3  | Cc can add to a transmission gate's injection | Not built yet. Q3 and Cc are sized in the study, which is pending (drosh:study:sizing). |
| R4  | well_to_ground patch shorted the pfet junctions | The fault is declared in signoff/chopper.toml with fails = "spec:well_cap_ratio". Its patch is not written, because the well drive is not built (chopper:faults:well_to_ground). |
| R5  | CI time did not add up | The switch bench was timed on the extracted sw_tg at ss_cold: 0.45 to 0.50 s a run on one core with wire resistance, model load included (docs/switch.md Section 4). A whole .ci/run on a clean clone took 54 s of wall time on 8 cores. No transient row exists yet, so the 40 s transient budget is not measured. |
| R6  | Current bench could not finish | Not built yet (chopper:spec:current*). |
| R7  | eq. (2) could not read device capacitances | Not built yet. The device finder comes with eq. (2) (drosh:study:eq2). |
| R8  | Signed figures failed rows with only a maximum | benches/switch_ron.sp prints the on-resistance from the size of the current. The eq1_error, ct_error and leakage benches are not built yet. |
| R9  | Follower's dc error uses up the leakage row | Not built yet (drosh:cell:follower, chopper:spec:leakage*). |
| R10 | Leakage bench left the input range | Not built yet (chopper:spec:leakage*). |
| R11 | Offset row with samples ran only at tt | The locked offset_corners row holds the offset at every corner. Its bench is not built yet (chopper:spec:offset*). |
| R12 | Track-and-hold was never signed off | Not built yet (drosh:tnh:*). .ci/run signs off signoff/chopper.toml only, because signoff/tnh.toml does not exist. |
| R13 | t_on was off the clock grid | Not built yet (drosh:rtl:phase_gen). |

## 2 Cases of the second review

The second review's cases are listed below with the shortest simulation that was run for each and the outcome.

| Case | Subject | Outcome |
|------|---------|---------|
| 1 | On-resistance with BOOT low is not tested | Held for the plan. Fixed for the switch cell, open for the block. |

**Case 1.** Bodies fixed at VSS and VDDA raise both thresholds by about 0.3 V at mid-range, so a switch sized for 10 kOhm with bootstrapped wells fails with BOOT low. A dc sweep of one 1/0.5 um transmission gate at ss, -40 C and VDDA = 3.0 V (`python3 -m drosh.bench benches/switch_ron.sp --cell benches/case1_tg.spice --corner ss --temp -40 --vdd 3.0`, schematic devices) printed at most 11.0 kOhm with bodies at the signal and at most 24.0 kOhm with fixed bodies over the 31 steps. The switch cell is sized from the fixed position (docs/switch.md) and signed off with two rows of its own, switch_ron_boot and switch_ron_fixed, at every corner of the lock after extraction. The worst fixed-body value is 6.14 kOhm at ss_cold. The block's ron bench is not built yet, and its pending row says that it must print every switch at every step in both BOOT positions.
