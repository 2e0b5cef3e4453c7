# Bootstrap Follower

## 1 Design

The follower senses M and drives the node WELL, from which the BOOT switches feed the isolated p-wells (PW) and the n-wells (NW) of every switch. Its input takes 0 to 3.0 V at VDDA = 3.0 V, and its output must reach both rails of that range, because at the ends of the range the wells sit at VSS or at VDDA. It carries its own bias and start-up circuit and has no bias pin.

The cell is a rail-to-rail folded-cascode amplifier with a class AB output, connected as a unity-gain buffer. An nfet input pair (MN12) and a pfet input pair (MP12) share the input range, and their drain currents are summed in one folded cascode. The pfet pair sits in an n-well of its own tied to its common source TP, so its threshold does not rise with the input and its gate-to-body capacitance is bootstrapped. Each pair is one matched row of fingers in the order A B B A with a dummy finger at each end, drawn with the same primitive as the switch pair. The A fingers take OUT and the B fingers take IN.

The folded cascode has pfet current sources MP3 and MP4 (two 6.6/20 um devices in series each), pfet cascodes MP5 and MP6, nfet cascodes MN5 and MN6 and an nfet mirror MN3 and MN4 (two 4.4/20 um devices in series each). A floating class AB control (MCP and MCN) sits between the two output gates XP and XN, and an identical floating current source (MFP and MFN) sits in the other branch, so that both branches see the same devices. The output devices are MPO (8/1 um) and MNO (2/4 um). Their quiescent current is set by the translinear loops MAP1, MAP2 against MPO, MCP and MAN1, MAN2 against MNO. When OUT must reach a rail, the class AB control drives one output device hard on and leaves the other at a small current, so OUT comes within a few hundred microvolts of VSS and VDDA at the picoampere load of the wells.

The bias is a beta multiplier in weak inversion (MB1 against four copies MB2A to MB2D over the poly resistor RB), mirrored into unit currents at VBP and VBN by long devices (1.75/20 um pfet, 1/20 um nfet). The start-up circuit is a chain of eight 0.42/20 um pfets from VDDA into SU, which MS3 (4/20 um) pulls low once VBN is up. While the bias is off, SU rises and MS1 (1/4 um) pulls VBP down until the loop starts. The chain draws about 50 nA at 3.3 V. Each Miller capacitor (3 pF, eight 14 x 14 um MIM units) runs from OUT through a 100 kOhm zero resistor to one output gate.

## 2 Ports

The ports of the cell are listed in the following table.

| Port | Direction | Function |
|------|-----------|----------|
| IN   | input  | Sensed node, M in the block |
| OUT  | output | Well drive, WELL in the block |
| VDDA | supply | 3.0 to 5.5 V |
| VSS  | ground | Substrate |

## 3 Hand Calculation

### 3.1 Bias and currents

In weak inversion the beta multiplier sets I = n U_T ln(K) / R. With K = 4, n = 1.35, U_T = 25.9 mV and R = 150 kOhm, I is 0.31 uA at 27 C. An operating point of the schematic prototype at tt, 3.3 V and IN = 1.5 V, run outside the project with ideal resistors and capacitors, gives 0.36 uA in MB1. The unit current feeds each bias branch, and the branch currents at that point are given in the following table.

| Branch | Devices | Current (uA) |
|--------|---------|--------------|
| Beta multiplier | MB1 to MB4 | 0.72 |
| Unit nfet bias VBN | MB5, MB6 | 0.36 |
| Cascode bias VCP and VCN | MNC, MPC and MPN, MNCD | 0.72 |
| Class AB bias VABP and VABN | MAN0, MAP1, MAP2 and MAP0, MAN1, MAN2 | 0.72 |
| pfet pair tail | MPTA, MPTB | 0.72 |
| Folded cascode, nfet pair tail included | MP3, MP4 | 1.18 |
| Output, quiescent | MPO, MNO | 2.37 |
| Start-up chain | MS2A to MS2H | 0.05 |
| Total at VDDA = 3.3 V | | 6.8 |

The current rises with temperature, as U_T does, and the row limit of 14 uA applies at VDDA = 5.5 V. The extracted cell draws at most 11.55 uA at ff_hot (Section 4).

### 3.2 Transconductance and bandwidth

Both input pairs run in weak inversion, so each side's transconductance is I / (n U_T). Each side of the nfet pair carries 0.36 uA (7.0 uS in the operating point) and each side of the pfet pair 0.36 uA (6.7 uS). The two Miller capacitors move together, because the class AB control holds XP and XN a fixed step apart, so the compensation capacitance is 6 pF. The unity-gain frequency of the loop is then (7.0 + 6.7) uS / (2 pi 6 pF) = 0.36 MHz in the middle of the range, where both pairs conduct, and about 0.18 MHz at either end, where one pair alone conducts.

### 3.3 Poles and phase margin

The output pole lies at (gm_MPO + gm_MNO) / (2 pi C_L). With 14.1 uS and 34.5 uS at the quiescent point and C_L of 1 pF plus the wells (about 0.2 pF), it is at 6.4 MHz, 18 times the unity-gain frequency, which alone costs 3 degrees of phase. The zero resistor moves the right-half-plane zero of each Miller capacitor into the left half plane, at 1 / (2 pi C_c (R_z - 1/gm_o)) = 0.67 MHz, so the phase margin stays near 90 degrees. That zero also lies in the closed-loop response, and it lifts the gain above one near 60 kHz when the loop is slow. With an output quiescent current of 1.4 uA the schematic peaked by 2 % at tt with IN = 2.9 V, so the current was raised to 2.4 uA.

A Tian probe on the schematic at tt with IN = 1.5 V (tests/test_follower_loop.py, which moves the gates of the A fingers from OUT to a port FB and breaks the loop there) gives the phase margin and unity-gain frequency. The closed loop computed from that loop gain and the closed loop simulated directly agree in their greatest gain within 0.002 and in their bandwidth within 25 %.

### 3.4 Offset

The mismatch of the kit is taken as sigma(V_T) = A_VT / sqrt(W L), with A_VT = 8.2 mV um for the nfet and 12 mV um for the pfet. Each pair side is 4 x 10/5 um (nfet) or 8 x 10/5 um (pfet), so the pairs alone give 0.82 mV and 0.85 mV of sigma. The current sources and the mirror add their own V_T mismatch, multiplied by their transconductance over that of the input pair. The estimates are given in the following table beside a 30-sample run of the schematic prototype at tt (seeds 1 to 30, run outside the project).

| Input | Pairs on | Pair (mV) | Sources and mirror (mV) | Estimate, sigma (mV) | 30 samples, sigma (mV) |
|-------|----------|-----------|-------------------------|----------------------|------------------------|
| 0.1 V | pfet | 0.85 | 0.33 and 0.59 | 1.09 | 1.07 |
| 1.5 V | both | 0.59 | about 0.25 | 0.64 | 0.45 |
| 2.9 V | nfet | 0.82 | 0.31 and 0.15 | 0.89 | 0.54 |

The nfet estimates are 40 to 65 % above the samples, so A_VT = 8.2 mV um overstates the kit's nfet mismatch for these 10/5 um weak-inversion fingers. The error row needs the mean and three sigma within 5 mV, which leaves 1.8 mV for the mean at the low end of the range.

### 3.5 Start-up

During the 10 us ramp of VDDA, OUT is pulled along by the output devices and the well junctions, and at the end of the ramp it stands 0.36 to 0.70 V above IN in the schematic run at tt. The follower then slews and settles. In the folded cascode the current into the Miller capacitors can swing by half the tail current of each conducting pair, 0.36 uA, so the slew rate is 0.36 uA / 6 pF = 0.06 V/us with one pair and 0.12 V/us with both. The loop settles linearly once the error is below about 100 mV, with a time constant of 1 / (2 pi 0.36 MHz) = 0.44 us with both pairs and 0.88 us with one, and it needs ln(100 mV / 5 mV) = 3 time constants.

The estimate after the ramp is set beside the schematic run at tt in the following table (tests/test_follower_loop.py, which asserts a ratio between 0.5 and 2).

| IN | Pairs on | Deviation at 10 us | Estimate after the ramp | Simulated after the ramp |
|----|----------|--------------------|-------------------------|--------------------------|
| 0.1 V | pfet | 702 mV | 12.7 us | 10.9 us |
| 1.5 V | both | 330 mV | 3.2 us  | 6.5 us  |
| 2.9 V | nfet | 363 mV | 7.0 us  | 9.6 us  |

The estimate is worst at 1.5 V, where the simulated time is 2.0 times the estimate, at the bound of the test. There the output rings about 45 mV past IN before it settles, which the single-pole estimate leaves out. The figures are for the schematic with the well load. The extracted cell needs 8 to 10 us more at tt, because its bias starts later (Section 4).

## 4 Results

The cell is clean in signoff's DRC, LVS (121 devices and 4 ports) and PEX (2527 fF of wiring), and in `make layout-rules`. It measures 564.1 x 133.0 um. The rows on the extracted cell are given in the following table, from `signoff run signoff/chopper.toml` at commit 2b80907 (build/signoff/chopper/spec/table.md).

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| follower_error | within +-5 mV | 2.71 mV (least -0.32 mV) | ff_hot, IN = 0 V | met, failing at sf_cold in the runs at 1d51f87 and a455d5b (Section 5) |
| follower_error_mc | mean + 3 sigma at most 5 mV | no figure | tt, sf_hot | missed, see below |
| follower_error_mc_low | mean - 3 sigma at least -5 mV | no figure | tt, sf_hot | missed, see below |
| follower_gain | at least 0.99 | 0.99525 | ss_hot | met for IN from 0.1 to 2.9 V, failing at IN = 0 V and at IN = 3.0 V with VDDA = 3.0 V |
| follower_peak | at most 1.0 | 1.0003 | ff_hot, IN = 0.1 V, at 10 Hz | missed |
| follower_idd | at most 14 uA | 11.55 uA | ff_hot, VDDA = 5.5 V | met |
| follower_startup | at most 100 us | 74.8 us | sf_cold | met for IN from 0.1 to 2.9 V, failing at IN = 0 V at ff_hot and fs_hot |

At the ends of the input range (IN = 0 V, and IN = 3.0 V at VDDA = 3.0 V) an output device leaves saturation and the loop gain falls below one, so OUT holds its dc level but does not follow small changes of IN, the wells are not bootstrapped there, and OUT settles slowly.

The Monte Carlo rows read no figure, because 7 of the 60 runs end in the ngspice error "2 out of range for ^" in the body expression of the kit's res_xhigh_po_0p35 during gmin stepping, and signoff voids such a run. In 11 further samples single steps of the sweep land on unstable operating points of the kind described in Section 5, up to 1 V from IN. Over the 17 tt and 25 sf_hot samples that show neither, the greatest error of each sweep comes to 2.62 mV (tt) and 1.75 mV (sf_hot), and the least to -2.99 mV (tt) and -3.49 mV (sf_hot), mean and 3 sigma. Both rows stay open in signoff/pending.

The greatest OUT/IN lies at 10 Hz in every sweep, not at a resonance. It is the small-signal gain at dc, 1 plus the slope of the dc error against IN, and at ff_hot the error grows by 0.3 mV a volt near IN = 0.1 V. The loop's phase margin is 89 degrees at tt (Section 3.3). Three changes were tried on the schematic before the layout, a wider VCP diode (0.8, 1.2 and 1.6 um), a smaller output pfet (4/1 um) and 4 um cascodes, and none brought the slope below zero at ff_hot, sf_cold and tt together.

## 5 Notes

pfet_g5v0d10v5 has a substrate current in the kit's models that depends strongly on the size bin. At ff, 125 C and 4 V across a 2/2 um device it reaches 2.5 times the channel current, while 1/1 um and 4/4 um devices stay below 0.2 %. In a schematic run with the class AB devices MCP and MFP at 2/2 um, their substrate current flowed into XN and B1 at ff_hot (VDDA = 5.5 V) and held the output at VSS for inputs up to 0.5 V. MCP, MFP and MAP2 are now 4 um long, and that run then stays within 2.1 mV at every step.

The kit's res_xhigh_po_0p35 model carries temperature coefficients that ngspice-45 drops, because the body's value depends on its voltage and ngspice then treats it as a behavioural source. The bias current is therefore simulated without the resistor's drift (doc/primitives.md Section 6).

The first extracted cell, with MS1 at 1/1 um, had a second operating point at ss, -40 C and VDDA = 5.5 V with IN = 2.9 V. OUT stood at 3.72 V, 0.82 V above IN, held there by the forward-biased junctions between the wells and the switches' n+ diffusions on IN, and VDDA drew 93.5 uA. SU stood at 0.94 V, so MS1 kept pulling on VBP, the bias ran at a lower level and both folding nodes A1 and A2 fell to the nfet tail. The idd bench found it when its operating point at 2.9 V started from the one at 1.5 V, and an operating point of the extracted cell started from OUT = 3.0 V reproduced it at ss with the wells loaded. A transient from that state stayed there for 200 us. With MS1 removed from the netlist the same operating point went to the normal state, so the start-up device held the latch. MS1 is now 1/4 um, so that SU of about 1 V no longer turns it on. From OUT at 1.0, 3.0 and 3.5 V the extracted cell now reaches only the normal state at ss and sf at -40 C, ff at 125 C and tt, all at VDDA = 5.5 V and IN = 2.9 V. A dc run cannot show that no second state is left, so this is a search and not a proof. A stronger MS3 (4/4 um) removed the latch as well, but released the start-up early and took the start-up time of the schematic at tt from 18 to 22 us up to 32 to 37 us, so MS3 stays at 4/20 um.

The dc sweep of the extracted cell in signoff's ngspice setting settled at single steps on operating points far from the normal one, for example OUT 814 mV above IN at IN = 2.2 V at sf_cold, which the next step left again. A transient at sf_cold, tt, fs_hot, ss_cold and ss_hot that forced OUT 0.7 to 0.8 V away from IN for 50 us and then released it returned to the normal state within 100 us every time, so these are unstable operating points that the dc solver accepted. The follower decks therefore set abstol to 1e-15 A and reltol to 1e-4. With that setting 26 of 28 sweeps (7 corners, forward, backward, in 0.05 V steps and at VDDA = 5.5 V) stayed on the normal branch, including every sweep that the rows use. A sweep at ss_cold with VDDA forced to 5.5 V and one at ss_hot in 0.05 V steps still reached such a point once each. In the clean-clone CI runs at 1d51f87 and a455d5b (`.ci/run`), with the cell unchanged since 2b80907, the sf_cold sweep of follower_error reached such points at IN = 1.0, 1.1, 1.2 and 2.6 V, the least at -1023.6 mV.
