===========================
Chopper Design Review Table
===========================

1 Findings
==========

The chopper's plan was read against its specification in the plan's design review, which gave findings R1 to R13. R14 came from a second review of the plan, where it was case 1. R15 came from reading the lock against the specification, and R16 to R19 from reading the changed well-drive, leakage and corner sections against it. R20 to R23 came from runs of the sized switches outside the project and from a study check of the Cc sizing, R24 to R28 from a later review of the changed plan and of the primitives, and R29 to R31 from runs of the signed-off cells and a random draw of the primitives outside the project. The fixes are written into the plan, and those that change a row or a corner are in the lock (signoff/chopper.limits.toml). A finding whose part is not built yet names the key of its rows in signoff/pending.

Each finding is given one of the three severities below.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Severity
     - Meaning
   * - high
     - A row could never be met, could never catch its fault, or would sign off a failing design.
   * - medium
     - A run would error, void or not finish, or a correct design would fail a row, so the fault shows itself without a wrong sign-off.
   * - low
     - A budget or a figure of the plan is wrong without changing the outcome of any row.

The findings are listed below with their fixes and the test or run that covers each in this repository.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Finding
     - Severity
     - Fix
     - Covered by
   * - **R1** Ratio of total capacitance hides the bootstrap. With C_a = 1 pF and about 30 fF of junctions at M, a perfect follower gives a ratio of 0.97 against a limit of 0.2.
     - high
     - The figure is the sum of C_k (1 - A_k) at the bootstrapped bias over the sum of C_k at the fixed bias. The fall of ac capacitance at M between the BOOT positions must agree with the sum of C_k A_k within 10 %.
     - Not built yet. The well capacitance bench and the follower are pending (``chopper:spec:well_cap_ratio*``).
   * - **R2** Equation rows could not catch a factor of 2. A factor of 2 in the junction term of eq. (2) moved C_T by about 2.5 %, inside the 10 % limit.
     - high
     - ct_error compares C_T less C_a, and eq1_error also runs at R_S = 10 MOhm, where a factor of 2 in C_T moves the efficiency by 2 dB.
     - eq. (1) and eq. (2) are drosh/analysis/equations.py. tests/test_eq1_transient.py compares eq. (1) with a transient of three switch cells at R_S = 30 MOhm to 0.05 dB, where 2 C_T and C_T / 2 move it by about 4 dB and 3 dB. tests/test_ct.py and tests/test_junctions.py compare C_T less C_a with an ac run to 2 %, on the schematic and on the extracted cell, and show that doubled junctions or a missing (1 - A) fall outside. The block's eq1_error and ct_error benches are not built yet (``chopper:spec:eq1_error*``, ``chopper:spec:ct_error*``).
   * - **R3** Cc can add to a transmission gate's injection. With the pfet of Q3 dominant at REF = 1.5 V, a Cc sized like C_gd3 raises the spike on M from 2.3 mV to 3.8 mV.
     - medium
     - The nfet of Q3 dominates its injection over the whole range and supply. Cc is sized from a transient of the edge of Q3, and the residual spike is printed against REF and VDDA.
     - ``python3 -m drosh.analysis.sizing`` sizes Q3 (sw_q3, nfet 8 x 1/0.5, pfet 3 x 1/0.5) so that its turn-off charge is negative at every lock corner, REF from 0 to 3.0 V, VDDA from 3.0 to 5.5 V, both well positions and both ends of the VNEG and VPOS windows, and gives Cc = 1.71 fF on a VDDA swing and the residual of one 1 x 1 um unit on VDDD. The residual spike is printed against REF and VDDA in doc/study.md Section 2.3. tests/test_injection.py holds the charge bench to a hand estimate and shows a pfet-dominated gate giving positive charge. Cc is not drawn yet and stands on the pending row of the block layout (``drosh:layout:chopper``).
   * - **R4** The well_to_ground patch shorted the pfet junctions. Tying NW to VSS at REF = 1.5 V forward-biases the pfet diffusions by 1.5 V, so the run crashes instead of failing the row.
     - high
     - The patch ties the p-wells to VSS and the n-wells and deep n-well ring to VDDA with BOOT high, which removes only the bootstrap.
     - The fault is declared in signoff/chopper.toml with fails = "spec:well_cap_ratio". Its patch is not written, because the well drive is not built (``chopper:faults:well_to_ground``).
   * - **R5** CI time did not add up. About 115 runs at 3 minutes a run came to about 170 minutes on two cores.
     - low
     - Each transient is held to 40 s on one core and starts from a periodic steady state. Dc and ac rows stay dc and ac, the Vg3 fault targets the offset row without Monte Carlo, and one offset run on the first extracted block is timed before more transient rows are added.
     - The switch bench took 0.35 to 0.59 s a run on the extracted sw_tg and sw_q3 at ss_cold, on one core with wire resistance and model load included (doc/switch.md Section 5). A whole .ci/run on a clean clone took 159 s of wall time, 150 s of it in pytest, at b674444 with 307 tests. The sizing study (`make study`, 5 min 28 s with two ngspice runs at a time) stays outside CI. No transient row exists yet, so the 40 s transient budget is not measured.
   * - **R6** Current bench could not finish. About 500 transistors of synthesised logic over 256 clock edges per chop period take about 30 minutes a corner.
     - medium
     - The VDDA current is averaged over one period with the Verilator model. The VDDD current of the logic comes from an eight-tick window at transistor level, which is compared once with a full 128-tick run outside CI.
     - Built for the logic and the drivers, open for the block (``chopper:spec:current*``). ``make logic-current`` runs the synthesised logic over the eight-tick window, and doc/study.md Section 5 compares it with a 128-tick run and a hand estimate. The phase bench runs the Verilator model under d_cosim through the extracted level shifters and drivers and prints their VDDA current (doc/drivers.md Section 5).
   * - **R7** eq. (2) could not read device capacitances. signoff renumbers the devices of the extracted netlist, so a deck that prints ``@m.xdut.xq1...[cbd]`` errors at every corner and voids the run.
     - medium
     - The C_T and well benches are command benches that find the devices on M and IN in ``$SIGNOFF_NETLIST``. Their device finder is tested on a small netlist and must fail on a missing net or a garbled line.
     - ``python3 -m drosh.analysis.ct`` flattens the netlist, joins wiring pieces through their resistors and finds the devices on M and IN by net. tests/test_ct.py runs it on small netlists in tests/cases, where the right devices are found through hierarchy and wiring, and a missing net, a garbled line, a missing bias and an unreadable kit device fail. tests/test_junctions.py runs it on the extracted sw_tg and matches an ac run to 2 %. The block's C_T and well benches that will use it are not built yet (``chopper:spec:ct_error*``, ``chopper:spec:well_cap_ratio*``).
   * - **R8** Signed figures failed rows with only a maximum. A signed eq. (1) error is negative in about half the runs, and signoff fails a negative figure against a row that has only a maximum.
     - medium
     - eq1_error, ct_error and leakage are printed as magnitudes, with the signed values in the run log.
     - benches/switch_ron.sp prints the on-resistance from the size of the current. The eq1_error, ct_error and leakage benches are not built yet.
   * - **R9** The follower's dc error uses up the leakage row. With the follower 20 mV off, four n+ regions at M and IN add 50 to 85 pA at 125 C, and Monte Carlo at tt and 27 C never carried the follower's offset into the leakage figure.
     - high
     - The well drive tracks M within 5 mV, mismatch included. The leakage_mismatch row takes 30 samples at 125 C at sf_hot and ff_hot (R17).
     - The follower is drawn and signed off in DRC, LVS and PEX. follower_error holds OUT less IN within 5 mV at every lock corner on the extracted cell (worst 2.71 mV at ff_hot). follower_error_mc and follower_error_mc_low miss, because single steps of the mismatch sweeps land on unstable operating points (F3) and some runs end in an ngspice error of the poly resistor. Over the other samples the error stays within -3.49 and 2.62 mV, mean and 3 sigma (``drosh:miss:follower_error_mc``, doc/follower.md Section 4). The leakage rows on the block are not built yet (``chopper:spec:leakage*``).
   * - **R10** Leakage bench left the input range. At ss_hot with REF = 3.0 V the bench put IN at 3.01 V, above any level the n-well drive can reach at VDDA = 3.0 V.
     - medium
     - IN is held 10 mV from REF with both inside 0 to 3.0 V.
     - Not built yet (``chopper:spec:leakage*``).
   * - **R11** Offset row with samples ran only at tt. The row ran its Monte Carlo at the typical corner and was not held at the other corners.
     - high
     - The offset_corners row holds the same figure without mismatch at every corner. The crossing run outside CI takes the Monte Carlo at each extreme corner.
     - The locked offset_corners row holds the offset at every corner. Its bench is not built yet (``chopper:spec:offset*``), and neither is the crossing run (``drosh:corners:crossings``).
   * - **R12** Track-and-hold was never signed off. CI ran only the chopper's configuration, so a track-and-hold layout would land without DRC or LVS.
     - high
     - CI runs signoff/tnh.toml once the track-and-hold exists, and its DRC and LVS bind.
     - Not built yet (``drosh:tnh:*``). .ci/run signs off signoff/chopper.toml only, because signoff/tnh.toml does not exist.
   * - **R13** t_on was off the clock grid. A 2 us pulse cannot be built from 1.28 MHz ticks.
     - low
     - t_on is 3 ticks (2.34 us) by default, and the C_T budget becomes 8.7 pF.
     - Fixed. rtl/phase_gen.v takes TON = 3 by default, and its testbench (``make rtl``) checks the pulse and its cover at DIV = 128 and 64. The phase bench prints a 2343.75 ns Vg3 pulse at the logic outputs at every lock corner.
   * - **R14** On-resistance with BOOT low was not tested. The ron row named no BOOT position, so a bench with bootstrapped wells alone met it.
     - high
     - The ron bench prints every switch at every step in both BOOT positions, and the switches are sized from the worse one.
     - See the row `Second review, case 1`_ below and Section 2.
   * - **R15** The lock named no fs corner. The specification binds over tt, ss, ff, sf and fs, so a design that failed only at fs would sign off.
     - high
     - The lock adds fs_hot (fs, VDDA = 3.0 V, 125 C, R and C high).
     - The lock holds fs_hot. The switch cell's rows switch_ron_boot and switch_ron_fixed in signoff/chopper.toml run at all seven lock corners, and so do switch_q3_ron_boot and switch_q3_ron_fixed of sw_q3. At fs_hot the extracted sw_tg reads at most 4.22 kOhm with bodies at the signal and 6.59 kOhm with fixed bodies, and sw_q3 3.91 and 5.81 kOhm (doc/switch.md Section 3). The block's ron row is not built yet (``chopper:spec:ron*``).
   * - **R16** An off nfet at REF = 0 V leaks several times its budget. With its gate at its source, a 4/0.5 um nfet passes 144 pA at sf and 125 C, and two off switches on M exceed the 50 pA row several times over.
     - high
     - The nfet gates are turned off at VNEG (-0.3 V to -0.6 V) from an on-chip charge pump, which cuts the same device's leakage to 2.7 pA at sf. The leakage bench holds REF = 0 V, and no gate sees more than 5.5 V.
     - Not built yet. The VNEG charge pump and the leakage bench are pending (``drosh:cell:charge_pump``, ``chopper:spec:leakage*``).
   * - **R17** The kit's sf and fs are the reverse of the plan's reading. For the thick-oxide devices sf makes the nfet fast, so fs_hot held the nfet that leaks least (7 pA against 144 pA at sf) and no CI corner ran sf hot.
     - high
     - The lock adds sf_hot (sf, VDDA = 3.0 V, 125 C, R and C high) and takes the leakage Monte Carlo at sf_hot and ff_hot. fs_hot stays for the slow nfet at the bottom of the range.
     - The lock holds sf_hot. The switch rows run at all seven lock corners, and at sf_hot the extracted sw_tg reads at most 3.97 and 6.06 kOhm and sw_q3 4.01 and 5.70 kOhm. The leakage_mismatch row at sf_hot and ff_hot is not built yet (``chopper:spec:leakage*``).
   * - **R18** With BOOT low the junctions alone use up the leakage row. With fixed wells at 125 C and VDDA = 5.5 V, the junctions of Q1, Q2 and Q3 on IN and M add to about 47 pA before channel leakage, and the single leakage row named no BOOT position.
     - high
     - The row is split into leakage (BOOT high) and leakage_fixed (BOOT low), both at 50 pA. The switches put their inner diffusions on the signal nets, and the schematic views carry ad, as, pd and ps. If three recorded attempts leave leakage_fixed out of reach, it stays listed as unmet with its best figure.
     - The sizing's static bench of Q1 to Q3, with an ideal well drive and ideal rails at VNEG = -0.4 V and VPOS = 3.3 V, estimates leakage_fixed at 38.8 pA at fs, 3.0 V, 125 C, REF = 2.99 V and IN = 3.0 V, nearly all of it junction current, and leakage at 6.42 pA, with a single nfet finger in sw_tg and the inner diffusions of Q2 and Q3 on M (doc/study.md Section 2.2). The block's leakage bench is not built yet (``chopper:spec:leakage*``). tests/test_junctions.py holds the junction capacitance and leakage of the schematic sw_tg to those of the extracted cell within 15 % at tt and 125 C with fixed wells (doc/switch.md Section 4).
   * - **R19** eq. (2) counted the follower's bootstrapped gate-source capacitance in full. Two input devices of about 40 um2 put about 130 fF into eq. (2) that the ac run at M does not see, so ct_error would read 65 to 130 %.
     - high
     - eq. (2) weights that term by (1 - A) from the same ac run as the wells.
     - drosh.analysis.equations.c_total() weights every term on a net given a gain by (1 - A), and ``drosh.analysis.ct`` tags a gate-to-source term of a device whose gate lies on M with its source net, so the follower's term takes the gain of the well net. tests/test_equations.py checks the weight at A = 0 and A = 1. The follower's input pairs are 4 x 10/5 um (nfet, body on VSS) and 8 x 10/5 um (pfet, in its own well on the common source) a side, so the pfet pair's gate-to-body capacitance is bootstrapped as well and the nfet pair's is not. The ct_error bench is not built yet (``chopper:spec:ct_error*``).
   * - **R20** The leakage rows missed their worst point at the top of the range. The bench put IN 10 mV below REF at REF = 3.0 V, so the channel currents of the off switches on M flowed against the junction currents. With IN = 3.0 V and REF = 2.99 V they add, and at fs, 3.0 V, 125 C and VNEG = -0.3 V the sized switches put 59 to 68 pA into IN with BOOT low and about 32 pA with BOOT high.
     - high
     - The leakage benches hold IN 10 mV above and below REF at every step, the points REF = 0.01 V, IN = 0 V and REF = 2.99 V, IN = 3.0 V included. The pfet gates are turned off at VPOS, 3.3 to 5.5 V, and the off-switch budget with BOOT low is 7 pA.
     - benches/sizing_leakage.sp sweeps 64 points, and tests/test_sizing_leakage.py checks that IN lies on both sides of every step inside 0 to 3.0 V, that both end points are present, and every figure at every point against its hand value. ``python3 -m drosh.analysis.sizing --check`` on the earlier sizes (doc/sizing.toml at 64f4e25) with the old rails (VNEG = -0.3 V, pfet gates at VDDA) reads 59.2 pA with BOOT low at fs, 3.0 V, 125 C, REF = 2.99 V, IN = 3.0 V, over the row, and 27.1 pA with BOOT high (59.2 pA again at gmin 1e-18), in doc/leakage_old_rails.txt. The sizing rerun at VNEG = -0.4 V and VPOS = 3.3 V reads 38.8 pA and 6.4 pA (doc/study.md Section 2). The block's transient leakage bench on the pumps' rails is not built yet (``chopper:spec:leakage*``, ``drosh:cell:charge_pump``).
   * - **R21** Cc could not be built. The sizing asked for 1.07 fF on a full VDDA swing, below the least MIM unit of 2 x 2 um (9.2 fF), and that least side of 2 um was the width of Magic's device generator, not a rule of the kit.
     - medium
     - The least side of a MIM unit is the kit's capm.1 rule, 1.0 um. By the plan, Cc is one 1 x 1 um unit on a VDDD swing.
     - drosh/kit.py takes the least side from capm.1. mim_1x1_a1_b2 (units of 1 x 1 um, 1 on A and 2 on B) is signed off in DRC, LVS and PEX. tests/test_mim_array.py builds a unit at 1.0 um, refuses 0.995 um, and holds an ac run of the kit's device against the area term: 2.645 fF at tt, 1.981 fF at the low C corners and 3.457 fF at the high ones (doc/primitives.md Section 2.3). The resizing of Cc on a VDDD swing and its drawing in the block are not done yet (``drosh:layout:chopper``).
   * - **R22** Cc was sized on the schematic. The extracted sw_q3 injects -0.78 fC at fs_hot with REF = 3.0 V, three times the schematic's -0.26 fC, because its gate wiring couples more charge.
     - medium
     - The block's minimax of Cc runs on the extracted sw_q3, with the MIM value following each corner.
     - Not built yet (``drosh:layout:chopper``). The sizing now prints the residual of one 1 x 1 um unit on VDDD beside the continuous Cc on VDDA, both on the schematic sw_q3, which has eight nfet fingers since the rerun of doc/study.md Section 2.
   * - **R23** An extracted leakage run can fall back to a transient operating point. With gmin at 1e-18, three of four operating points on the extracted switches at tt failed gmin and source stepping, and the fallback read -1085 pA.
     - medium
     - The block's leakage bench fails on such a fallback and never prints its figure.
     - Not built yet (``chopper:spec:leakage*``). The sizing's bench is a dc sweep on schematic views at gmin 1e-15, and a sweep that stops short fails the count of printed points.
   * - **R24** A static leakage bench sees no gate-off rails. The pumps were clocked by a phase, so a dc operating point with every phase still put no node below VSS or above VDDA, and with VNEG = 0 and VPOS = VDDA the sized switches at sf, 125 C, REF = 0.01 V and IN = 0 V put 621 pA into IN.
     - high
     - The pumps take the free-running clock CKP, and the block's leakage bench is a transient that settles the rails, averages the current into IN over whole CKP periods at each step and fails when a rail leaves its window.
     - Not built yet (``drosh:cell:charge_pump``, ``chopper:spec:leakage*``). CKP is not yet an output of rtl/phase_gen.v, and comes with the pumps. The sizing's static bench takes both rails from ideal sources at the least favourable ends of their windows, so its figures are estimates of the rows and not the rows.
   * - **R25** The layout-rule tracer joined the two plates of a MIM capacitor. With met3, via3 and met4 connected and no capm, a via3 on a top plate touched the met3 bottom plate, and the nets A, B and BOT of mim_a2_b6 traced as one. Cc's top plate on M would then fail the shield rule on a correct block.
     - medium
     - capm is a conductor of its own. A via3 inside capm joins capm to met4 only, and a via3 outside capm joins met3 to met4.
     - tests/test_layout_rules.py: test_via3_joins_met4_to_capm_or_met3 (a via3 inside and outside capm) and test_mim_plates_are_separate_nets, which traces A, B and BOT of a built MIM array (tests/cases/mim_minimum.toml) as three nets.
   * - **R26** The 7 pA off-switch budget with BOOT low was out of reach at VNEG = -0.3 V. Q3's six 1/0.5 um nfet fingers pass 13.6 pA through the channel at sf, 5.5 V and 125 C, and the only smaller candidate failed the charge dominance check.
     - high
     - The VNEG window moves to -0.6 to -0.4 V.
     - The sizing takes VNEG = -0.4 V for leakage and runs the charge dominance at -0.4 and -0.6 V. The chosen Q3, eight nfet fingers, passes 5.35 pA with BOOT low at sf, 5.5 V, 125 C and REF = 0 V, against 7 pA (doc/study.md Section 2). The check of the earlier sizes at -0.3 V reads 13.6 pA for six fingers. The pump's VNEG rows are not built yet (``drosh:cell:charge_pump``, ``chopper:spec:vneg_*``).
   * - **R27** The VPOS window closed to a point at VDDA = 5.5 V. A window from the higher of VDDA and 3.3 V up to 5.5 V is 5.5 V alone there, where one pfet gate's charge dips a 1 pF reservoir by about 65 mV.
     - medium
     - VPOS is regulated between 3.3 and 5.5 V at every VDDA, since the pfet sources never exceed 3.0 V, and no p-diffusion in a VPOS n-well rises above VPOS.
     - The sizing takes VPOS = 3.3 V for leakage and runs the charge dominance at 3.3 and 5.5 V. At VPOS = 5.5 V the pfet's larger swing left six nfet fingers at +0.57 fC at ss_hot with fixed wells, so Q3 takes eight, which leave -1.06 fC (doc/study.md Section 2.3). The pump's VPOS rows are not built yet (``drosh:cell:charge_pump``, ``chopper:spec:vpos_*``).
   * - **R28** Cc's edge could arrive while Q3 still conducts. Vg4 was allowed one tick from Vg3 and reached Cc through a bare inverter while Q3's gate passes level shifters, so the charge that Cc puts into M would drain to REF.
     - low
     - Vg4 switches on the same clock edge as Vg3, its driver is matched in delay to Q3's gate path, and the residual spike is printed with the block's own drivers.
     - Fixed for the drivers. The first stage of cc_driver pulls down through a 1/8 um nfet and its output pfet is 4/1 um, so Vg4 starts to rise 4.35 ns (ff_hot) to 8.98 ns (ss_hot) after Q3's nfet gate has fallen to 10 % of its swing. Row vg4_lag of signoff/chopper.toml holds this on the extracted cells at every lock corner (doc/drivers.md Section 4). The residual spike with the block's own drivers is not built yet (``drosh:layout:chopper``).
   * - **R29** The offset row does not see an inverted Vg3. In the study bench with ideal phases and well drive, inverting Vg3 alone moved the offset from 0.0006 uV to 0.13 uV, far inside 50 uV, while the modulator's gain fell from 0.476 to 0.0146.
     - high
     - The vg3_phase_swap fault is planted and run as planned, on the offset bench of the extracted block. If offset_corners does not catch it, the fault stays pending as a miss with the offset it reached, the efficiency row's figure for the same patch and three recorded attempts at a more faithful bench. Neither the bench nor the design is changed to make the fault visible.
     - Not built yet. The offset bench and the block are pending (``chopper:spec:offset*``, ``chopper:faults:vg3_phase_swap``).
   * - **R30** The sizing's leakage bench leaves out the dummies. benches/sizing_leakage.sp builds Q1 and Q2 as two separate switches, while sw_pair carries a dummy finger at each end of its rows with its diffusion on IN.
     - medium
     - The sizing bench uses the cells as built and placed, and the block's leakage bench splits its worst point by device, finding devices by their nets (R35). The worst BOOT-low point is 35.0 pA with sw_q3's B on M (R36), against 38.8 pA in the sizing's arrangement.
     - Not built yet. The rerun of the sizing bench on the cells as built and the block's leakage bench are pending (``chopper:spec:leakage*``).
   * - **R31** The layout rules missed two kinds of open ring. A 1 um cut through the pfet n-tap ring of any switch was never reported, because that ring's metal carries no label, and a cut under a ring's label was missed where a second ring on the same net surrounds the cell, or stopped the script as an input error where there is none.
     - high
     - Rings are found by their geometry. Every merged piece of tap is a guard ring and is checked closed, of the right tap for its well and holding a device on its own, whatever net it is on. A label left on no metal is a violation (exit 1), not an input error. A closed ring with nothing inside is reported as an empty ring.
     - tests/test_layout_rules.py, test_cut_through_any_ring_side_fails: 125 cuts of 1 um through every side of every tap ring, and under each ring's label, of sw_tg, sw_q3, sw_pair, draw24_switch, draw24_ring_switch, ring_pfet and the three route cells, all reported as open with exit 1 (the script of 93f71b8 reported 101). test_shield_label_off_metal_fails covers the former input error. guard_ring_removed, shield_removed and ring_gap are still caught (``signoff run signoff/chopper.toml``).
   * - .. _Second review, case 1:

       **Second review, case 1** On-resistance with BOOT low is not tested. Fixed bodies raise both thresholds by about 0.3 V at mid-range, so a switch sized for 10 kOhm with bootstrapped wells fails with BOOT low. This case is R14.
     - high
     - The switch cell is sized from the fixed position and carries a row for each BOOT position. The block's ron bench prints every switch at every step in both BOOT positions.
     - Fixed for the switch cell by switch_ron_boot and switch_ron_fixed at every lock corner after extraction. Open for the block, whose ron bench is not built yet (``chopper:spec:ron*``). Section 2 gives the sweep.

2 Second review, case 1
=======================

Bodies fixed at VSS and VDDA raise both thresholds by about 0.3 V at mid-range, so a switch sized for 10 kOhm with bootstrapped wells fails with BOOT low. A dc sweep of one 1/0.5 um transmission gate at ss, -40 C and VDDA = 3.0 V (``python3 -m drosh.bench benches/switch_ron.sp --cell benches/case1_tg.spice --corner ss --temp -40 --vdd 3.0``, schematic devices) printed at most 11.0 kOhm with bodies at the signal and at most 24.0 kOhm with fixed bodies over the 31 steps.

The switch cells are sized from the fixed position (doc/study.md Section 2) and signed off with rows of their own in both positions, switch_ron_boot and switch_ron_fixed for sw_tg and switch_q3_ron_boot and switch_q3_ron_fixed for sw_q3, at every corner of the lock after extraction. At ss_cold the fixed-body values are 8.86 and 7.95 kOhm, the largest of the seven lock corners in doc/switch.md Section 3. The block's ron bench is not built yet, and its pending row says that it must print every switch at every step in both BOOT positions.

3 Primitive repairs
===================

A random draw of 24 parameter sets over the seven primitive kinds (seed 20261224) and a set of 41 bad inputs, run outside CI, found the faults P1 to P6 below. A second draw (seed 20261225), with 200 ring cuts, 48 route mutations and 59 bad inputs, found R31 and P7 to P9. Each repair that changes how a primitive is drawn or what it refuses is listed in the following table with the case that covers it. The cases of tests/cases/draw_survivors.toml are built by ``make layout`` and signed off in DRC, LVS and PEX by ``signoff run signoff/chopper.toml``.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Fault
     - Severity
     - Repair
     - Covered by
   * - **P1** A p-tap ring around a cell whose outer ring is also a p-tap broke psdm.1 (0.305 um between the implants), and a ring on another net than the child's substrate tap shorted the two nets through the substrate.
     - high
     - A ring around a cell keeps 0.505 um from a psdm at the child's edge. The build stops with one line on a ring whose net differs from the net of the child's substrate tap.
     - draw24_ring_nfet (ring on B around a 2 x 2.0/0.5 um nfet) and draw24_ring_switch (width 1.49 um on VSS around a switch) in DRC, LVS and PEX. tests/cases/ring_short_nfet.toml and ring_short_switch.toml stop the build, and tests/test_guard_ring_around.py checks the implant spacing and the refusal.
   * - **P2** Finger widths inside the stated bound broke Magic's latch-up rules LU.2.1 and LU.3 (80.475 um in a switch pair, 48.715 um in a switch).
     - high
     - The greatest finger width is 23.98 um, the widest that passes with 64 fingers in an island with a 5 um ring. The README gives the bound of each kind and its reason.
     - draw24_island_bound (64 fingers of 23.98/0.5 um, 5 um ring) in DRC, LVS and PEX. tests/cases/latchup_pair.toml and latchup_switch.toml stop the build with one line (tests/test_bad_parameters.py), and tests/test_primitives.py holds the bound for every kind.
   * - **P3** Shielded routes with a signal width inside the stated bounds were refused, because the shield plate could not cover a wire wider than its landing pad.
     - medium
     - A wire wider than the landing pad stops at the pad's back edge. A met1 plate closer than the spacing to the child's ring is filled out to it, and a tie via at a bend is left out where it would break the via spacing.
     - draw24_route_m3 (0.89 um on met3 over the drain of a 4 x 20.825/2.725 um pfet) and draw24_route_m2 (0.72 um on met2 over the gate of draw24_nfet) in DRC, LVS and PEX, and clean in the layout rules with their nets listed as sensitive. tests/test_shielded_route.py checks the wire's end, the fill to the ring and the via spacing at a bend, each just past its limit.
   * - **P4** The layout rules reported a landing pad of a built route as unshielded wire, because the pad lay over a gate and not over its own net's metal.
     - medium
     - Metal of the checked cell within one metal spacing of the same net's metal in a child, on the same layer, is the landing on that port and is not checked as wire.
     - tests/test_layout_rules.py: test_route_on_a_drain_bus builds tests/cases/route_pad.toml and checks it with route_pad_rules.toml, clean as drawn and not shielded with its plate or a shield taken out. test_wire_from_the_port_metal reports wire 0.005 um past the landing.
   * - **P5** A gap in any guard ring other than an island's went unseen.
     - high
     - Every ring that a cell's entry in drosh/layout_rules.toml names must be closed round the diffusion, of the right tap for its well, and every diffusion must lie in a named ring. Since R31 every tap ring is checked, whether its net is named or not.
     - tests/test_layout_rules.py: a gap in each side of a ring, a wrong implant, a missing ring, and a gap in every listed ring of the built cells. The fault ring_gap of signoff/chopper.toml cuts 1 um from the rings around ring_pfet, draw24_ring_nfet and draw24_ring_switch and is caught as guard ring open.
   * - **P6** Bad inputs ended in a traceback or were accepted: a file that is not UTF-8, a cell named like a kit model, and names given twice without the files named.
     - medium
     - Each stops with one line naming the file and the cell. Names starting with sky130\_, names of the kit's library and names that differ only in case from another cell are refused.
     - tests/test_bad_parameters.py with tests/cases/not_utf8.toml, name_kit_model.toml, name_kit_prefix.toml, name_kit_subckt.toml, name_kit_diode.toml, same_name.toml, same_name_later_file.toml and same_name_case.toml.
   * - **P7** Large n-tap rings failed sign-off DRC inside the stated bound. A ring on SUB of width 4.9 um round 1000 x 633.175 um gave two nwell.4 markers, and one of 0.29 um round 1000 x 1000 um gave four, because an n-tap ring drawn with ``inner`` fills its inside with n-well and Magic checks nwell.4 in squares of 314.56 um that see a tap contact only within 49.49 um.
     - medium
     - The build refuses an n-tap ring drawn with ``inner`` whose shorter inner side exceeds 413.715 um less the ring width, the largest that passes wherever the ring falls on Magic's squares. p-tap rings and islands keep the 1000 um bound. The README gives the bound and its reason, and doc/primitives.md Section 3.1 lists the DRC runs at the bound and one grid step past it.
     - tests/test_bad_parameters.py with tests/cases/ntap_well.toml (the 1000 x 633.175 um case) and ntap_well_square.toml, which stop the build with one line, ntap_well_bound.toml (5 um ring at 1000 x 408.715 um, 0.29 um ring at 413.425 x 1000 um), which builds, a case one grid step past the bound for each width, and p-tap rings and islands of 1000 x 1000 um, which build. A bare ring holds no device, so signoff's LVS refuses it, and the bound case is built in the tests and was run in sign-off DRC only as doc/primitives.md Section 3.1 records.
   * - **P8** The README gave 3 um as the greatest signal and shield width of a route, but the 3 um plate bound leaves at most 1.79 um of signal on met3 and 2.2 um on met2 with the least shield and gap, and ``width = 3.0`` on met3 was refused.
     - low
     - drosh.primitives.shielded_route.bounds() works out the greatest signal width (1.79 um on met3, 2.2 um on met2) and shield width (1.05 um on met3, 1.29 um on met2) from the kit's rules, the README states them, and a refusal names the bound that applies to the given shield and gap.
     - tests/test_shielded_route.py, each bound just past and just inside, and a check that the README's table matches bounds(). bound_route_m3 (1.79 um) and bound_route_m2 (2.2 um) of tests/cases/draw_survivors.toml in DRC, LVS and PEX by ``signoff run signoff/chopper.toml``.
   * - **P9** 11 of 19 bad inputs stopped with a line naming the cell but not the file.
     - low
     - Every error of a cell reads ``drosh.build: FILE: CELL: message``. A list or table given as a device kind or route layer, and a cmos cell placed as a child, stop with one line instead of a traceback.
     - tests/test_bad_parameters.py, where every case checks the file and the cell at the start of its one line and that nothing is written.


4 Follower findings
===================

The runs of the follower's schematic and extracted cell found the faults F1 to F5, listed in the following table with their fixes and the run or test that covers each.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Finding
     - Severity
     - Fix
     - Covered by
   * - **F1** pfet_g5v0d10v5 of 2/2 um has a substrate current of up to 2.5 times its channel current at 4 V across it (ff, 125 C). With the class AB devices at that size the schematic held OUT at VSS for inputs up to 0.5 V at ff_hot.
     - high
     - MCP, MFP and MAP2 are 4 um long, outside that size bin.
     - follower_error at ff_hot (doc/follower.md Section 5).
   * - **F2** The first extracted follower had a second operating point at ss, -40 C and VDDA = 5.5 V with IN = 2.9 V, with OUT 0.82 V above IN and 93.5 uA from VDDA, held by the start-up device MS1 at 1/1 um.
     - high
     - MS1 is 1/4 um. A stronger pull-down MS3 also removed it but doubled the start-up time, so MS3 stays at 4/20 um.
     - follower_idd at every lock corner. Operating points of the extracted cell started from OUT at 1.0, 3.0 and 3.5 V at four corners, run outside the project; a dc run cannot prove that no second state is left.
   * - **F3** The dc sweep of the extracted follower settled at single steps on unstable operating points (OUT 814 mV above IN at sf_cold), which a transient that forced OUT away and released it always left.
     - medium
     - The follower decks set abstol to 1e-15 A and reltol to 1e-4. Two of 28 sweeps outside the rows' conditions still reached such a point.
     - follower_error at every lock corner; the 28 sweeps were run outside the project (doc/follower.md Section 5). The mismatch sweeps still reach such points in 18 of 60 samples, so follower_error_mc misses (``drosh:miss:follower_error_mc``).
   * - **F4** OUT/IN rises above 1 at low frequency, because the dc error of the follower grows with IN near the ends of the range, so the follower_peak row misses while the loop's phase margin is about 89 degrees.
     - medium
     - None found in three attempts (cascode bias, output device size, cascode length). The row stays listed as unmet with its best figure.
     - ``chopper:spec:follower_peak`` and ``drosh:miss:follower_peak`` in signoff/pending.
   * - **F5** At IN = 0 V, and 3.0 V at VDDA = 3.0 V, the loop gain falls below one, so the wells are not bootstrapped.
     - high
     - Not fixed.
     - ``chopper:spec:well_cap_ratio*`` in signoff/pending.
