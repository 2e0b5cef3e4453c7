# Chopper Sizing Study

## 1 Equations

### 1.1 Efficiency, eq. (1)

The chopper efficiency is the fundamental of the chopped signal V_o at M over the dc input V_S, after Abe, Nakazoe and Abe, "An Ultra-Low Drift dc Chopper Amplifier Using MOSFET for Large Value of Signal-Source Resistance", Section II, eq. (1). While Q1 is closed and Q3 open, M rises toward V_S R_T / (R_S + R_T) with the time constant tau = C_T (R_S // R_T). Q3 resets M at each edge, and the reset time constant C_T R_on3 is taken as zero. drosh.analysis.equations.efficiency() evaluates

    eta_f = R_T / (R_S + R_T) | j / (2 pi) (1 + e^(-j w t_on)) + (e^(-(T/2 - t_on)/tau) + e^(-j w t_on)) / (T / tau + j 2 pi) |

with w = 2 pi / T. The fundamental is the complex Fourier coefficient, (1/T) times the integral over one period, so at tau = 0 the efficiency is cos(pi t_on / T) / pi times R_T / (R_S + R_T). At T = 100 us and t_on = 2.34 us that is 0.3175, or -9.97 dB. The efficiency row and Fig. 4 below are given against this tau = 0 value with R_S = 0.

Two tests hold the function. tests/test_equations.py compares it at tau = 5, 20 and 60 us with a numerical Fourier integral of the exponential rise and shows that a factor of 2 in tau, or a rising exponent, falls outside the tolerance. tests/test_eq1_transient.py runs benches/eq1_tran.sp, a transient of three sw_tg cells with ideal pulse phases at R_S = 30 MOhm, tt and 27 C, with fixed wells. The efficiency is the difference of two copies, one with V_S = REF + 0.1 V and one with V_S = REF, so the charge that the switches inject cancels. In the run of that test at 373c0b5, `python3 -m pytest -q -s tests/test_eq1_transient.py`, on the sw_tg of drosh/cells.toml (nfet 1 x 1.0/0.5 um, pfet 4 x 1.0/0.5 um), the transient read -14.999 dB and eq. (1) with C_T from eq. (2) read -14.997 dB, with C_T = 1015.5 fF. 2 C_T gives -19.05 dB and C_T / 2 gives -12.21 dB, and C_a alone gives -14.92 dB. The test holds the agreement to 0.05 dB, so C_a without the switches fails as well, but by less than before. The switches now add 15.5 fF to C_a, where the earlier sw_tg (pfet 5 x 1.0/0.6 um, in the run at f65c33c) added 18.8 fF. C_a alone therefore lies 0.078 dB from the transient, against 0.097 dB then, and only 0.028 dB outside the tolerance.

### 1.2 Capacitance at M, eq. (2)

C_T is the capacitance that M and IN present while Q1 is closed and Q2 and Q3 are open (Section II, eq. (2)). drosh.analysis.equations.c_total() sums named terms, each tagged with the net at its far end, and multiplies each term on a bootstrapped net by (1 - A) for the follower gain A of that net. C_a is kept as its own argument, so C_T less C_a is reported beside C_T. A negative, missing or non-numeric term, a gain above 1 and a term given twice all fail.

The terms come from an operating point. `python3 -m drosh.analysis.ct` flattens the netlist, joins the pieces of each net through its plain resistors, which are extraction wiring, and finds every device with a terminal on the named nets. It never uses device names, so it reads the netlist that signoff extracts as well as the schematic. For each MOSFET terminal on the node it takes the capacitance to every terminal off the node from BSIM4's operating point, as listed in the following table. Each plain capacitor with one end on the node is a wiring term.

| Pair | Capacitance read | Kind |
|------|------------------|------|
| drain to gate | -cdg + cgdo | gate |
| drain to bulk | -cdb + capbd | junction |
| drain to source | -cds | channel |
| source to gate | -csg + cgso | gate |
| source to bulk | -csb + capbs | junction |
| gate to source, drain, bulk | -cgs + cgso, -cgd + cgdo, -cgb + cgbo | gate |

The sum over these pairs equals the capacitance that an ac run sees at the node when the far nets are held or driven at gain A. tests/test_ct.py compares the two on sw_tg with fixed wells and with A = 0.99, and tests/test_junctions.py does the same on the extracted sw_tg, wiring included. A device that conducts across the edge of the node gives a negative pair and stops the command, and so does a kit device whose capacitance it cannot read.

## 2 Sizing

The switches are sized by `python3 -m drosh.analysis.sizing` (`make study`), which wrote doc/sizing.txt and doc/sizing.toml in the run at 2a6dbe1. It took 6 min 23 s with four ngspice runs at a time, the layout build included. The figures of this section are from that run, on the schematic views with their drawn junction geometry, unless a paragraph names another run.

### 2.1 Method

Each switch is chosen from a ladder of candidates in a fixed order, and the first candidate that meets every sizing row at every lock corner is taken. Every finger is 1.0 um wide, and the nfet gate is 0.5 um long. The junctions of the nfets on IN and M carry most of the fixed-well leakage, so each ladder keeps the nfet narrow and widens the pfet first. The ladder then lengthens the pfet gate to 0.6 and 0.8 um, with more fingers to hold the on-resistance, for the case where a pfet's channel sets the off-switch budget. Q1 and Q2 are sized first, and Q3 with the chosen Q1 and Q2.

The nfet gates are turned off at VNEG, between -0.6 and -0.4 V, and the pfet gates at VPOS, between 3.3 and 5.5 V (plan Section 1.7). The leakage rows take each rail at the end of its window where the off devices leak most, VNEG = -0.4 V and VPOS = 3.3 V. The turn-off charge of Q3 takes all four pairs of window ends, because a deeper VNEG swings the nfet gate further and a higher VPOS swings the pfet gate further, which works against the nfet's dominance. The conditions of the runs are given in the following table.

| Quantity | Value | Basis |
|----------|-------|-------|
| Corners | the seven of the lock | signoff/chopper.limits.toml |
| ron target | 9.0 kOhm, 90 % of the row | room for the wiring that extraction adds |
| nfet gate, off | VNEG = -0.4 V for leakage, -0.4 and -0.6 V for the charge | VNEG window |
| pfet gate, off | VPOS = 3.3 V for leakage, 3.3 and 5.5 V for the charge | VPOS window |
| nfet gate, on | the lower of VDDA and VNEG + 5.5 V | no gate sees more than 5.5 V |
| pfet gate, on | VSS | |
| Off-switch budget | 15 pA with BOOT high, 7 pA with BOOT low | plan Section 1.6 |
| Follower gain A | 0.99 | the follower's gain row at 10 kHz |
| C_a | 1 pF | every bench |
| Leakage corners | each process and supply of the lock at 125 C | leakage rows |

The rows and budgets are measured by the benches below.

| Figure | Bench | Runs |
|--------|-------|------|
| ron, both BOOT positions | benches/switch_ron.sp, 0 to 3.0 V in 0.1 V steps | each corner |
| Q3 turn-off charge | benches/q3_charge.sp through drosh.analysis.injection, REF 0 to 3.0 V in 0.5 V steps, VDDA 3.0 to 5.5 V in 0.5 V steps, 20 ns gate edges, wells on REF and fixed | each corner and pair of rails |
| Current into IN, and the channel current of each off switch | benches/sizing_leakage.sp, 64 points | each leakage corner |
| C_T and efficiency | `drosh.analysis.ct` on Q1 to Q3 and Cc, with eq. (1) at R_S = 1 MOhm | tt |

The leakage bench holds IN 10 mV above and 10 mV below REF at every 0.1 V step of REF from 0 to 3.0 V, as far as both stay inside 0 to 3.0 V, and adds REF = 0.01 V and 2.99 V with IN on both sides, which hold the end points IN = 0 V and IN = 3.0 V. It runs four dc sweeps for this, 64 points in all. With IN above REF at the top, the channel currents of the off switches on M add to the junction currents instead of cancelling them. Q1 to Q3 are static in each phase, with the wells driven from an ideal copy of M so that no well current flows from IN through Q1, and both rails come from ideal sources, so the bench estimates the leakage rows and does not replace the block's transient bench on the pumps' rails. The off-switch budget is the channel's share, so each off switch is run alone beside a twin with no voltage across it, and the difference of their currents is the channel current. tests/test_sizing_leakage.py holds every figure at every point to its hand value with resistors in place of the switches, and checks that the bench prints both sides of every step and both end points.

### 2.2 Result

The chosen sizes are given in the following table.

| Switch | Cell | nfet | pfet |
|--------|------|------|------|
| Q1, Q2 | sw_tg | 1 x 1.0/0.5 | 4 x 1.0/0.5 |
| Q3 | sw_q3 | 8 x 1.0/0.5 | 3 x 1.0/0.5 |
| Cc | not drawn | one 1 x 1 um MIM unit on VDDD by the plan | |

The figures of the chosen design and the margin on each row at its worst corner are given in the following table. A margin is the fraction of the limit left over.

| Row or budget | Figure | Worst point | Limit | Margin |
|---------------|--------|-------------|-------|--------|
| Q1, Q2 ron, bodies at signal | 4.39 kOhm | ss_hot | 9.0 kOhm | 51 % |
| Q1, Q2 ron, fixed bodies | 7.62 kOhm | ss_cold | 9.0 kOhm | 15 % |
| Q3 ron, bodies at signal | 4.23 kOhm | ss_hot | 9.0 kOhm | 53 % |
| Q3 ron, fixed bodies | 7.63 kOhm | ss_cold | 9.0 kOhm | 15 % |
| Q1, Q2 off, channel, BOOT high | 0.71 pA | sf, 5.5 V, REF = 0 V | 15 pA | 95 % |
| Q1, Q2 off, channel, BOOT low | 0.67 pA | sf, 5.5 V, REF = 0 V | 7 pA | 90 % |
| Q3 off, channel, BOOT high | 5.71 pA | sf, 5.5 V, REF = 0 V | 15 pA | 62 % |
| Q3 off, channel, BOOT low | 5.35 pA | sf, 5.5 V, REF = 0 V | 7 pA | 24 % |
| leakage (BOOT high) | 6.42 pA | sf, 5.5 V, REF = 0 V, IN = 0.01 V | 50 pA | 87 % |
| leakage_fixed (BOOT low) | 38.8 pA | fs, 3.0 V, REF = 2.99 V, IN = 3.0 V | 50 pA | 22 % |
| Q3 turn-off charge | -1.06 fC | ss_hot, fixed wells, VNEG = -0.4 V, VPOS = 5.5 V | below 0 | 1.06 fC |
| C_T, bootstrapped | 1.0136 pF | tt | 8.7 pF | 88 % |
| C_T, fixed wells | 1.0190 pF | tt | 8.7 pF | 88 % |
| efficiency at 1 MOhm, eq. (1) | -0.034 dB | tt | -1 dB | 0.97 dB |

Every leakage figure is at 125 C. The worst current into IN in each half of the range is given in the following table, for this run and for the check of Section 2.4.

| Run | BOOT high, REF below 1.5 V | BOOT high, REF from 1.5 V | BOOT low, REF below 1.5 V | BOOT low, REF from 1.5 V |
|-----|----------------------------|---------------------------|---------------------------|--------------------------|
| Rails at -0.4 and 3.3 V, sizes of this run | 6.42 pA (sf, 5.5 V, REF 0, IN 0.01) | 2.25 pA (fs, 3.0 V, REF 3.0, IN 2.99) | 37.2 pA (fs, 3.0 V, REF 0.2, IN 0.19) | 38.8 pA (fs, 3.0 V, REF 2.99, IN 3.0) |
| VNEG at -0.3 V and pfet gates at VDDA, earlier sizes | 16.9 pA (sf, 5.5 V, REF 0, IN 0.01) | 27.1 pA (fs, 3.0 V, REF 3.0, IN 2.99) | 33.9 pA (sf, 5.5 V, REF 0.01, IN 0) | 59.2 pA (fs, 3.0 V, REF 2.99, IN 3.0) |

With the rails the off channels pass little, and with BOOT low the junctions on IN and M carry nearly all of the 38.8 pA. That figure is the thinnest margin of the leakage rows, and it leaves 11 pA for the junctions that extraction adds and for the follower's error, neither of which is in this bench.

The ladder of Q1 and Q2 ran as follows. Two and three pfet fingers of 0.5 um left 13.6 and 9.50 kOhm at ss_cold with fixed bodies. Four pfet fingers of 0.5 um met ron at 7.62 kOhm, and with the pfet gates at VPOS their channel passed 0.71 pA, so the 0.6 um gate of the earlier sizing, which was needed while the pfet gates turned off at VDDA, is no longer needed. For Q3, a single pfet finger and two pfet fingers missed ron with fixed bodies. Four and six nfet fingers with three pfet fingers met ron but left +2.21 and +0.57 fC at ss_hot with fixed wells, VNEG = -0.4 V and VPOS = 5.5 V, where the pfet gate rises furthest. Eight nfet fingers left -1.06 fC there and met every row.

C_T is far inside its budget, because C_a alone is 1 pF and the switches add 14 to 19 fF. The sizes are set by ron with fixed bodies, by the turn-off charge at the top of the VPOS window, and by the junctions with BOOT low.

### 2.3 Q3 and Cc

Q3's nfet dominates its turn-off charge at every point of the grid, at every corner, in both well positions and at every pair of rail ends. The charge comes nearest to zero at ss_hot with fixed wells, VNEG = -0.4 V and VPOS = 5.5 V. The sizing takes the Cc on a VDDA swing that minimises the worst |Q + Cc VDDA| over all of these, which is 1.71 fF, and leaves at most -4.06 fC at ff_hot, VDDA = 3.5 V, REF = 1.5 V, fixed wells and VNEG = -0.6 V. Without Cc the worst charge is -12.3 fC, at fs_hot, VDDA = 5.5 V and REF = 2.0 V with fixed wells and VNEG = -0.6 V, against -8.03 fC for six fingers at VNEG = -0.3 V in the earlier sizing.

Cc is to be one 1 x 1 um cap_mim_m3_1 unit on a VDDD swing (plan Section 1.1). With the unit's 2.645 fF at tt and each corner's VDDD, the same grid leaves at most -8.02 fC, at fs_hot, VDDA = 5.5 V, REF = 2.0 V, fixed wells and VNEG = -0.6 V. That is above the plan's figure of about 5 fC, which was taken with six nfet fingers and VNEG = -0.3 V, because eight fingers and the deeper VNEG put more charge on M. The choice of Cc among the buildable units is the block's minimax on the extracted sw_q3, with the MIM value following each corner (R22), and is not run yet.

The residual spike with the 1.71 fF Cc, that charge over the bootstrapped C_T of 1.014 pF, is given in the following table in mV, at the worst corner, well position and pair of rails of each point.

| REF (V) | VDDA 3.0 | VDDA 3.5 | VDDA 4.0 | VDDA 4.5 | VDDA 5.0 | VDDA 5.5 |
|---------|----------|----------|----------|----------|----------|----------|
| 0.0 | -1.629 | -1.105 | +1.317 | +1.930 | +2.568 | +3.372 |
| 0.5 | -2.796 | -2.318 | -1.794 | -1.236 | +1.715 | +2.513 |
| 1.0 | -3.800 | -3.428 | -2.947 | -2.419 | -1.804 | +1.678 |
| 1.5 | -3.752 | -4.006 | -3.921 | -3.517 | -2.942 | -2.102 |
| 2.0 | +1.631 | -3.237 | -3.730 | -3.862 | -3.627 | -2.876 |
| 2.5 | +3.168 | +2.403 | -1.508 | -2.697 | -3.012 | -2.349 |
| 3.0 | +4.006 | +3.673 | +3.467 | +3.295 | +3.132 | +3.926 |

The spike is at twice the chopping frequency and is removed by the selective amplifier and the demodulator, so what remains for the offset row is its part at the chopping frequency, which the offset bench of the block must show.

### 2.4 Leakage at the top of the range

The earlier leakage bench put IN 10 mV below REF at REF = 3.0 V, and never above it, so it missed the worst point of both leakage rows. The earlier sizes (doc/sizing.toml at 64f4e25, nfet 1 x 1.0/0.5 and pfet 5 x 1.0/0.6 for Q1 and Q2, nfet 6 x 1.0/0.5 and pfet 3 x 1.0/0.5 for Q3) were run through the new bench at the earlier rails, VNEG = -0.3 V with the pfet gates at VDDA, by `python3 -m drosh.analysis.sizing --check FILE --vneg -0.3 --vpos vdda`, which wrote doc/leakage_old_rails.txt at 2a6dbe1. With BOOT low they put 59.2 pA into IN at fs, 3.0 V, 125 C, REF = 2.99 V and IN = 3.0 V, over the 50 pA row, and the same run at gmin = 1e-18 gave 59.16 pA. The pfets of Q2 and Q3 sit at V_SG = 0 there. The channel of a series switch passed up to 12.0 pA with BOOT low, at REF = 3.0 V, against the 7 pA budget. With BOOT high the worst was 27.1 pA, at REF = 3.0 V and IN = 2.99 V. A run outside the project had given 59 to 68 pA with BOOT low, which this run matches at its lower end, and about 32 pA with BOOT high, which it does not reproduce.

Q3's six nfet fingers passed 13.6 pA at sf, 5.5 V and 125 C through the channel with BOOT low at VNEG = -0.3 V in the same check. The same check at VNEG = -0.4 V and VPOS = 3.3 V, with those six fingers beside the Q1 and Q2 of this run in a result file written for the check, gave 4.01 pA with BOOT low and 4.28 pA with BOOT high, inside the 7 pA budget. Runs outside the project had given about 14 and 4.5 pA. The sizing itself took eight fingers for the turn-off charge (Section 2.2), which pass 5.35 pA.

## 3 Fig. 4

The trend of Fig. 4 of the reference, efficiency against R_S with and without the bootstrap, is reproduced from eq. (1) by doc/figures/fig4.py (`make figures`). The plots and doc/figures/fig4.txt were made in its run at 23c9f49, with the sizes and Cc of Section 2, and each plot carries that run in its lower corner. The efficiency is given against its tau = 0 value with R_S = 0, and the -6 dB point is where it has halved.

### 3.1 Cases

Three cases are run, with the parameters in the following table.

| Case | C_T bootstrapped | C_T fixed | T | t_on | R_T |
|------|------------------|-----------|---|------|-----|
| Reference, Section III-A | 14.72 pF | 50 pF | 1/128 s | 0.0234 T | 300 MOhm |
| Block, C_a = 1 pF | 1.0136 pF | 1.0190 pF | 100 us | 2.34 us | open |
| Block, C_a = 1 fF | 14.62 fF | 20.00 fF | 100 us | 2.34 us | open |

The reference's C_T is 50 pF without the bootstrap, of which 36 pF lies on the substrate, and A_1 = 0.98 leaves 0.72 pF of that (Section III-A). It gives no chopping period, t_on or exact R_a for Fig. 4, so the 128 Hz of its later experiments, the block's t_on / T and 300 MOhm for its "several 100 MOhm" are taken. The block's C_T is eq. (2) at tt with Q1 closed, from `drosh.analysis.ct` on the sized Q1 to Q3 and Cc, with A = 0.99 for the bootstrapped wells. Its parts are listed in the following table, in fF, each weighted by (1 - A). The schematic holds no wiring, so its one plain capacitor, Cc, is listed as wiring.

| Wells | Gate | Junction | Cc | C_T less C_a |
|-------|------|----------|----|--------------|
| Fixed | 11.135 | 6.161 | 1.707 | 19.003 |
| Bootstrapped | 11.819 | 0.094 | 1.707 | 13.620 |

The bootstrap removes the junctions, but the gate capacitance of the closed Q1 and the overlaps of the open Q2 and Q3 stay at M. The third case takes C_a = 1 fF, well below the 6.2 fF of junctions, so that the bootstrap shows. Its sweep runs to 10 GOhm, because its -6 dB points lie near 2 to 2.5 GOhm.

### 3.2 Plots

![Fig. 4, reference](figures/fig4_reference.png)

![Fig. 4, block at C_a = 1 pF](figures/fig4_block.png)

![Fig. 4, block at C_a = 1 fF](figures/fig4_block_small_ca.png)

### 3.3 Factor at -6 dB

The R_S at which each curve falls to -6 dB, and their ratio, are given in the following table beside the reference's factor of 4. The reference's figure is compared, never used as a pass mark.

| Case | R_S at -6 dB, bootstrapped | R_S at -6 dB, fixed | Factor | Reference |
|------|----------------------------|---------------------|--------|-----------|
| Reference, R_T = 300 MOhm | 137.1 MOhm | 51.35 MOhm | 2.67 | 4 |
| Reference, R_T open | 194.4 MOhm | 57.24 MOhm | 3.40 | 4 |
| Block, C_a = 1 pF | 36.14 MOhm | 35.95 MOhm | 1.005 | |
| Block, C_a = 1 fF | 2506 MOhm | 1831 MOhm | 1.368 | |

With R_T open the -6 dB point falls at one value of tau, so the factor is the ratio of the two C_T, 50 / 14.72 = 3.40, whatever T and t_on are. A finite R_T lowers the bootstrapped curve more, because it lies at the higher R_S, and 300 MOhm brings the factor to 2.67. The reference's factor of 4 is therefore not reached from its own numbers of Section III-A with eq. (1). With R_T open it would need a bootstrapped C_T of 12.5 pF against 50 pF, that is 37.5 pF removed by the bootstrap where Section III-A gives 35.3 pF. At C_a = 1 pF the block's two curves coincide within 0.5 %, since C_a is 98 % of C_T. With C_a well below the junctions the factor is 1.368, limited by the unbootstrapped gate capacitance, and the reference's own statement that the upper R_S is set mostly by C_a holds for the block as well.

## 4 Mismatch of Q1 and Q2

### 4.1 Method

The extracted sw_pair (doc/primitives.md Section 1), at its current size of nfet 1 x 1.0/0.5 um and pfet 4 x 1.0/0.5 um for each switch (drosh/cells.toml), was run 30 times with the kit's device mismatch by `python3 -m drosh.analysis.mismatch build/signoff/chopper/netlists/sw_pair.spice --cell sw_pair --samples 30 --seed 1 --out doc/mismatch.txt`, at 93f71b8, which wrote doc/mismatch.txt with every sample. The netlist is the one that `signoff run signoff/chopper.toml --only pex` extracted at 93f71b8 after `make layout` (sha256 18b6b6724bd266c4...). The module runs three samples at a time, and this run set its WORKERS to 2, by calling the module's main() with the same arguments from `python3 -c` after `m.WORKERS = 2`, so that at most two ngspice runs went at once. The setting changes no figure. This run replaces the earlier one, at 3b9b169 on the earlier size of nfet 1 x 1.0/0.5 um and pfet 5 x 1.0/0.6 um, whose figures are quoted below only for comparison.

Each sample is one ngspice run of benches/mismatch.sp at tt, 27 C and VDDA = 3.3 V, in the kit's section tt_mm with seed 1 to 30. That section keeps the global process at tt and moves only each device's threshold, by 8.2 mV um (nfet) or 12 mV um (pfet) over sqrt(W L). The junction, overlap and oxide terms have no mismatch in the kit.

The on-resistance is read with the gates on (nfet at VDDA, pfet at 0 V) and 1 mV from IN and from RC to M, at 0.1, 1.5 and 2.9 V. The capacitance at each switch's outer terminal, IN for Q1 and RC for Q2, is read by an ac run at 10 kHz with both switches off (nfet gates at -0.3 V, pfet gates at VDDA) and IN, M and RC at 1.5 V. The bench keeps the nfet gates at -0.3 V, the VNEG of the earlier sizing. At the -0.4 V of Section 2 the C at IN moves by 0.4 aF, to 10.2121 fF (`python3 -m drosh.analysis.ct` as in Section 4.3 with G1N = G2N = -0.4 V, at 93f71b8). The wells are either fixed (PW at VSS, NW at VDDA) or both at the signal's dc level, where they are an ac ground, which is not the bootstrapped case.

### 4.2 Result

The differences Q1 less Q2 over the 30 samples are given in the following table, with ron in Ohm and C in aF, as doc/mismatch.txt gives them. The Pelgrom column is sigma(Vt) = A_vt/sqrt(W L) of each device carried through dG/G = dVt/(Vgs - Vt) at the nominal operating point.

| Difference | Nominal | Mean | Sigma | 3 sigma | Pelgrom sigma |
|------------|---------|------|-------|---------|---------------|
| ron, fixed wells, 0.1 V | +33.51 | +36.81 | 17.36 | 52.09 | 14.87 |
| ron, fixed wells, 1.5 V | +13.35 | +44.22 | 94.94 | 284.83 | 84.61 |
| ron, fixed wells, 2.9 V | -34.03 | -29.92 | 14.23 | 42.70 | 12.61 |
| ron, wells at the signal, 0.1 V | +33.44 | +36.68 | 17.00 | 51.01 | 14.56 |
| ron, wells at the signal, 1.5 V | +3.36 | +13.49 | 30.88 | 92.64 | 27.89 |
| ron, wells at the signal, 2.9 V | -34.15 | -30.45 | 12.80 | 38.40 | 11.26 |
| C at IN less C at RC, fixed wells | +3449.13 | +3449.13 | 0.00 | 0.00 | |
| C at IN less C at RC, wells at the signal | +3682.18 | +3682.74 | 5.18 | 15.55 | |

At 1.5 V with fixed wells the nfet carries 71 % of the conductance and the pfets the rest, at 0.67 and 0.25 V of overdrive. There 3 sigma is 7.0 % of Q1's 4.051 kOhm with fixed wells and 3.9 % of its 2.390 kOhm with the wells at the signal, against 6.1 % and 3.1 % on the earlier size. At the ends of the range one type of device carries the switch, the nfet at 0.1 V and the four pfets at 2.9 V, and 3 sigma is 38 to 52 Ohm. The mean difference at 1.5 V with fixed wells, +44.2 Ohm, lies 31 Ohm above the nominal, which is 1.8 times the standard error of a mean of 30 samples (94.9 / sqrt(30) = 17.3 Ohm). The 100 samples of Section 4.3 give +6.8 Ohm there.

### 4.3 Checks

The nominal ron of Q1 at 1.5 V with fixed wells, 4.0512 kOhm, equals the pair_ron bench on the same extracted cell (4.0521 kOhm, 0.02 % apart) and lies 0.9 % above sw_tg's 4.0140 kOhm. Both bench figures are from `signoff sim signoff/chopper.toml pair_ron --corner tt` and `signoff sim signoff/chopper.toml switch_ron --corner tt` at 93f71b8, read at 1.5 V from the run logs under build/signoff/chopper.sim.pair_ron and build/signoff/chopper.sim.switch_ron. pair_ron runs on the extracted netlist that the mismatch run used. At 0.1 and 2.9 V pair_ron lies within 0.3 Ohm of the nominal ron of each switch, and gives Q1 less Q2 as +33.3 and -34.0 Ohm.

The nominal C at IN, 10.2125 fF, equals the sum of `python3 -m drosh.analysis.ct build/signoff/chopper/netlists/sw_pair.spice --top sw_pair --net IN --ca 0 --bias IN=1.5 --bias M=1.5 --bias RC=1.5 --bias G1N=-0.3 --bias G2N=-0.3 --bias G1P=3.3 --bias G2P=3.3 --bias PW=0 --bias NW=3.3 --bias VSS=0` at 93f71b8. Its terms are junction 1.992, gate 2.538 and wiring 5.682 fF. The same command with `--net RC` gives 6.7634 fF (junction 1.047, gate 1.703, wiring 4.014 fF), equal to the nominal C at RC. With PW = NW = 1.5 V it gives 11.0799 and 7.3977 fF, equal to the nominal with the wells at the signal.

The junction term at IN equals a hand figure of 1.992 fF from the extracted areas and perimeters, and that at RC equals one of 1.047 fF. The hand figure takes, for every device terminal on the net, cj times the area, cjsw times the perimeter less W, and cjswg times W (BSIM4 perMod = 1), each at the reverse bias of 1.5 V on the nfets and 1.8 V on the pfets. A terminal that Magic gives zero area keeps its gate edge, as the model does. The model's cj, cjsw and cjswg, their grading coefficients, built-in potentials and temperature terms at 27 C are those of the tt bins of the w = 1, l = 0.5 devices, which ngspice's showmod printed at 93f71b8. That sum was run outside the repository and is not committed.

The sigma of the ron difference from the 30 samples lies above both estimates. With fixed wells it is 17 % (0.1 V), 12 % (1.5 V) and 13 % (2.9 V) above the Pelgrom estimate, and 19 %, 10 % and -4 % from the estimate of the threshold shifts, which doc/mismatch.txt gives as 14.54, 86.02 and 14.78 Ohm. With the wells at the signal the ratios lie within 2 points of these. The text of the earlier run claimed agreement with Pelgrom within 7 % at 0.1 and 1.5 V and within 20 % at 2.9 V, and with the shifts within 4 % at every level. This run misses the first and the last of those claims. Thirty samples give sigma only to about 13 % (one standard error, 1 / sqrt(2 (n - 1))), so a further 100 samples were run as a check, with seeds 31 to 130, by the same command with `--samples 100 --seed 31` and its output written outside the repository, at 93f71b8 with only doc/mismatch.txt changed in the tree. With fixed wells they give 15.13, 83.61 and 16.33 Ohm at 0.1, 1.5 and 2.9 V. At 0.1 and 1.5 V that is within 2 % of the Pelgrom estimate and within 4.1 % of the shifts, so the excess of the 30 samples at those levels is taken as the draw of seeds 1 to 30 (1.3 standard errors at 0.1 V). At 2.9 V the 100 samples lie 29 % (fixed wells) and 30 % (wells at the signal) above the Pelgrom estimate and 10 % above the shifts. There the four pfet fingers of each switch carry it alone, at 1.93 V of overdrive with fixed wells, and the shifts, which simulate each threshold step, lie 17 % above Pelgrom's dG/G = dVt/(Vgs - Vt). The relation thus underestimates the pfet's sensitivity at that overdrive, and at 2.9 V the Pelgrom column is low by more than the earlier 20 %.

### 4.4 Systematic difference

The ron differences at the ends of the range, +33.5 Ohm at 0.1 V and -34.0 Ohm at 2.9 V, and the C difference, +3.45 fF, are systematic. The schematic pair (build/spice/sw_pair.spice) run once through the same bench at tt and 93f71b8, outside the repository, gives ron differences below 0.2 Ohm at every level, so the ron part comes from the extracted wiring. At 0.1 V, where the single nfet finger of each switch carries it, the figure is that of the earlier size (+33.4 Ohm), since the nfet row has not changed. At 2.9 V, where the pfet row carries it, Q2 now reads 34 Ohm above Q1, against +3.7 Ohm with five pfet fingers.

The C difference is now set mostly by the layout, and it is 4.4 times the +0.79 fF of the earlier size. With four pfet fingers for each switch, the pfet row runs A B B A A B B A, so both of its ends belong to Q1. IN therefore holds five pfet columns (the two end columns, the two between the dummies and Q1, and the middle one), 1.45 um2 drawn, against two columns of RC, 0.58 um2, and both pfet dummies sit on IN, each with two overlaps to its gate on NW. With five fingers the row had one end on IN and one on RC. The nfet row, one finger for each switch, holds two columns of each net. Of the 3.45 fF, 0.84 fF is the overlap of the two pfet dummies, 0.95 fF is junction and 1.67 fF is wiring. Of the wiring part, 1.30 fF is to M (2.11 fF from IN, 0.81 fF from RC) and 0.57 fF to NW. IN has more columns and strips than RC in the pfet row, and its bus runs beside that of M (doc/primitives.md Section 1.1). The schematic pair gives 1.94 fF. That is the dummies' overlap and the drawn junctions, 2.45 fF at IN and 1.35 fF at RC by the hand sum of Section 4.3. Magic again reports each end dummy, whose drain and source are one net, with one terminal's area only, so the extracted junctions are 1.99 fF at IN and 1.05 fF at RC. The difference is 34 % of the C at IN. This study does not say how much of it the block can take, or whether the pfet row should be ordered so that its ends belong to different switches, as they did with five fingers.

## 5 Phase generator logic

### 5.1 Synthesis

rtl/phase_gen.v, at DIV = 128, DEAD = 1 and TON = 3, is mapped onto sky130_fd_sc_hd by `make synth`, which runs Yosys with rtl/synth.tcl against the tt, 25 C, 1.80 V Liberty and writes build/synth/stat.txt. The power-gating, isolation and probe cells are excluded. The cells of that run are given in the following table.

| Cell | Count | Area (um2) |
|------|-------|------------|
| dfrtp_1 | 10 | 250.24 |
| dfstp_1 | 1 | 26.28 |
| clkinv_1 | 5 | 18.77 |
| and3_1 | 3 | 18.77 |
| a21oi_1 | 2 | 10.01 |
| maj3_1 | 2 | 20.02 |
| nand2b_1 | 2 | 12.51 |
| or2_0 | 2 | 12.51 |
| xnor2_1 | 2 | 17.52 |
| a31oi_1, and4_1, nand2_1, nand3_1, nor2_1, o2111ai_1, o221a_1 | 1 each | 47.55 |
| Total | 36 | 434.17 |

The eleven flip-flops are the seven bits of the tick counter and the four phase registers. Vg3 resets high, so its register is the one dfstp_1. tests/test_synth.py runs `make synth` and then rtl/tb_phase_gen.v on the gate-level netlist with the kit's functional cell models, and the testbench passes.

### 5.2 Bench

benches/logic_current.sp runs the mapped netlist at transistor level, with each cell taken from the kit's SPICE netlists. `python3 -m drosh.analysis.logic current` builds the deck for each corner and keeps one run folder per corner and window under build/synth/runs. The conditions are given in the following table.

| Quantity | Value |
|----------|-------|
| Clock | 1.28 MHz, 100 ps edges, through a clkbuf_1 on its own supply VCLK |
| Reset | released a quarter of a fast tick after the start |
| Pre-roll | 62 ticks of a 20 ns clock, after which the 1.28 MHz ticks begin |
| Output load | 5 fF on each of Vg1 to Vg4 |
| VDDD | the corner's vddd of signoff/chopper.limits.toml |
| Window | a quarter tick before the first 1.28 MHz rising edge (tick 63), 8 or 128 whole ticks |
| Integration | gear, reltol = 1e-4 |

logic_vddd_ua is the mean VDDD current over the window, and clock_vddd_ua that of VCLK, which charges the clock net. The pre-roll brings the counter to the first swap without simulating half a chop period at 1.28 MHz, so the 8-tick window from tick 63 to tick 70 holds the whole Vg3 pulse of that swap, the fall of Vg1 and the rise of Vg2, and the carry of the counter from 63 to 64 through all seven bits. A run fails unless Vg3 rises, Vg1 falls, Vg2 rises and Vg3 falls at 1, 2, 3 and 4 ticks after the window's first rising edge, each within 0.05 tick, and unless both currents are positive. At the default reltol the window's mean read about 4 % high, so the tighter setting is used, which holds within 0.1 % of a run at a 20 ps step and reltol = 1e-5.

### 5.3 Current at the corners

The 8-tick currents of every corner are given in the following table, from `make logic-current` with the kit's cell netlists and from `make logic-extracted` with the same cells extracted from the kit's layout by Magic (rtl/extract_cells.tcl), wiring capacitance included and wiring resistance left out. Currents are in uA.

| Corner | VDDD (V) | Temp (C) | Logic, kit | Clock, kit | Logic, extracted | Clock, extracted |
|--------|----------|----------|------------|------------|------------------|------------------|
| tt | 1.80 | 27 | 0.2558 | 0.0411 | 0.5311 | 0.0648 |
| ss_cold | 1.62 | -40 | 0.2137 | 0.0340 | 0.4667 | 0.0555 |
| ss_hot | 1.62 | 125 | 0.2270 | 0.0366 | 0.4832 | 0.0584 |
| ff_hot | 1.98 | 125 | 0.3904 | 0.0508 | 0.7082 | 0.0766 |
| sf_cold | 1.62 | -40 | 0.2193 | 0.0347 | 0.4679 | 0.0559 |
| sf_hot | 1.62 | 125 | 0.2469 | 0.0374 | 0.4994 | 0.0589 |
| fs_hot | 1.62 | 125 | 0.2632 | 0.0389 | 0.5196 | 0.0606 |

ff_hot is highest, from its 1.98 V supply and from the leakage of its fast devices at 125 C. With the extracted cells the logic draws at most 0.71 uA, a small part of the 20 uA of the current row.

### 5.4 Full chop period

One chop period of 128 ticks from tick 63 was run at tt by `python3 -m drosh.analysis.logic current build/synth/phase_gen.spice --corner tt --ticks 128 --runs build/synth/runs/kit`, and again with `--runs build/synth/runs/extracted --cells build/synth/cells`. The runs took 3.0 and 3.6 min, against about 1 min for the 8-tick window. The logic drew 0.2131 uA with the kit's netlists and 0.4622 uA with the extracted cells, and the clock 0.0411 and 0.0647 uA.

### 5.5 Hand estimate

`python3 -m drosh.analysis.logic estimate build/synth/phase_gen.json` estimates the same currents from the tt Liberty. A zero-delay run steps the mapped netlist through the same 62 ticks from reset release and then counts the rises and falls of every net over the window. Each rise draws C V^2 from VDDD, with C the Liberty capacitance of the pins on the net and 5 fF more on each output. Each transition adds the mean of the rise and fall internal energies of the driving cell's arcs at 50 ps slew and the net's load, and of the input pins' own tables. The leakage is the sum of cell_leakage_power. The clock net is charged from VCLK, as in the bench. The estimate is given in the following table, in uA.

| Window | Dynamic | Leakage | Logic | Clock |
|--------|---------|---------|-------|-------|
| 8 ticks | 0.4663 | 0.0001 | 0.4664 | 0.0568 |
| 128 ticks | 0.4189 | 0.0001 | 0.4190 | 0.0568 |

The internal energy of the flip-flops' clock pins is 3.56 pJ of the 5.25 pJ drawn in the 8-tick window, or 68 %.

The Liberty reader of drosh/analysis/logic.py takes the units from the file's library group and scales every figure it reads onto pF, ns, pJ and nW. The sky130_fd_sc_hd files declare time_unit 1ns, voltage_unit 1V, leakage_power_unit 1nW and capacitive_load_unit (1, pf), and also current_unit and pulling_resistance_unit, which the reader does not use. Liberty gives internal_power no unit of its own. Its tables hold energies in capacitive_load_unit times voltage_unit squared, which is 1 pF x (1 V)^2 = 1 pJ here, and OpenSTA's Liberty reader derives its energy unit in the same way. The reader stops with one line on a unit it does not know, on a file without capacitive_load_unit or leakage_power_unit, or on any other power or energy unit. tests/test_synth.py reads tests/cases/synth/inverters_ff.lib, which gives the figures of inverters.lib in fF, ps, pW and fJ, and gets the same estimate.

### 5.6 Comparison

The three figures of the logic current at tt are compared in the following table, in uA.

| Window | Kit netlists | Extracted cells | Hand estimate |
|--------|--------------|-----------------|---------------|
| 8 ticks | 0.2558 | 0.5311 | 0.4664 |
| 128 ticks | 0.2131 | 0.4622 | 0.4190 |

The 8-tick window reads 11 to 20 % above the full period, because it is the busiest stretch of the period. It holds the counter's carry through all seven bits and six output edges on 5 fF, while the clock pins, which draw most of the current, draw the same in every tick. The window is therefore a bound on the period's mean, not an estimate of it. The runs on the kit's netlists read about half the hand estimate, because those netlists carry neither junction areas nor wiring capacitance, while the Liberty tables are characterized on the drawn cells. The check on one flip-flop below bears this out. With the extracted cells the runs lie 10 % (128 ticks) and 14 % (8 ticks) above the hand estimate, and the extracted figures of Section 5.3 are the ones to carry.

`make dfrtp-energy` measures the energy of one dfrtp_1 a clock cycle. benches/dfrtp_energy.sp runs two of them at tt, 1.80 V and 27 C, one with D low and one with D high, each on a supply of its own. Reset is released before the first clock edge, so Q holds and only the clock toggles. The clock has 100 ps linear edges and a 20 ns period. The energy of a cycle is VDDD times the supply's charge over 10 whole periods, after 2 periods that are not counted, less the leakage read with the clock stopped, divided by 10. The cell is taken from the kit's netlist, then from the kit's layout extracted by Magic with rtl/extract_cells.tcl. One extraction keeps the devices' junction areas and drops every wiring capacitance (CTHRESH=infinite). The other keeps every capacitance (CTHRESH=0), as in `make logic-extracted`. With a 2 ps step and reltol = 1e-4 the figures of the kit cell and of the extracted cell hold within 0.1 % of runs at a 1 ps step and reltol = 1e-6.

`python3 -m drosh.analysis.logic energy` computes the Liberty figure from the tt Liberty. It reads the rise_power and fall_power tables of the CLK pin's own internal_power group at 60 ps and adds them, because a cycle holds one rise and one fall. 60 ps is the 20 to 80 % slew of a 100 ps linear edge, at the slew thresholds that the Liberty declares. With D steady, Q does not switch, so none of Q's arcs adds to the figure.

The figures were run at commit 68ee7d1 by `make dfrtp-energy`, which took 45 s. They are given in the following table, in fJ a cycle.

| Netlist | D low | D high | Of the Liberty |
|---------|-------|--------|----------------|
| Kit | 16.72 | 16.72 | 41 % |
| Extracted, junction areas only | 19.01 | 19.01 | 47 % |
| Extracted, wiring capacitance included | 42.84 | 42.85 | 106 % |
| Liberty, CLK tables at 60 ps (16.00 rise + 24.43 fall) | 40.43 | 40.43 | 100 % |

The level of D makes no difference. Junction areas add 2.3 fJ to the kit's netlist, and wiring capacitance adds 23.8 fJ more. The extracted cell then lies 6 % above the Liberty, so the wiring accounts for the factor of about two between the kit runs and the hand estimate above. tests/test_dfrtp_energy.py runs the bench with known supply pulses in place of the flip-flops: 18 and 9 fJ a cycle on steady currents of 1 and 2 uA, which would add 36 and 72 fJ a cycle if they were not taken off. The bench must also fail without one of its supplies, and the test reads the Liberty figure from a case file with round tables.

Before this check was committed, this section quoted 17.3, 19.6 and 42.7 fJ against 41.1 fJ from a run outside the repository whose deck was not kept. 41.1 fJ is the tables' value at their first slew index, 10 ps. The bench with its edge set to 20 ps and a 1 ps step gives 17.29, 19.59 and 43.52 fJ. Those figures match the first two old ones but not the third, so the old run is not fully reproduced, and the figures of the table above replace it.
