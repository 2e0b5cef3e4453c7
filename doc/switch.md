# Switch Cells sw_tg and sw_q3

## 1 Design

sw_tg and sw_q3 are the transmission gates of the chopper. sw_tg serves as Q1 and Q2, and sw_q3 as the shunt switch Q3. In each, an nfet_g5v0d10v5 in the isolated p-well of a deep n-well island and a pfet_g5v0d10v5 in n-well are placed in parallel from A to B. The pfet's n-well is merged with the island's n-well ring, so both n-wells and the deep n-well form one net, NW. A p-tap ring on VSS encloses the cell and is its only substrate tie. The whole cell lies under the high-voltage marker.

The sizes come from the sizing of doc/study.md Section 2 and are given in the following table. Every finger is 1.0 um wide.

| Cell | Role | nfet fingers | nfet L (um) | pfet fingers | pfet L (um) |
|------|------|--------------|-------------|--------------|-------------|
| sw_tg | Q1, Q2 | 1 | 0.5 | 4 | 0.5 |
| sw_q3 | Q3 | 8 | 0.5 | 3 | 0.5 |

The nfet of sw_tg is a single finger, because its n+ junctions on IN and M carry most of the leakage with fixed wells, and the pfet carries the middle of the range. Every gate is 0.5 um long. An earlier sizing gave sw_tg a 0.6 um pfet, because a 0.5 um pfet wide enough for the on-resistance leaked more than the off-switch budget when its gate sat at its source at the top of the input range. The pfet gates are now turned off at VPOS = 3.3 V, 0.3 V above the top of the input range, where four 1/0.5 um fingers meet the budget. The sizing puts sw_tg's off-switch channel current (junction currents excluded) at 0.71 pA with BOOT high and 0.67 pA with BOOT low, at sf, 5.5 V and 125 C.

The nfet of sw_q3 has eight fingers, so that its charge dominates when Q3 turns off at every REF and VDDA. The sizing checks this with the pfet gate rising to VPOS = 5.5 V, the top of its window. There six nfet fingers left +0.57 fC at ss_hot with fixed wells, and eight leave -1.06 fC.

The layouts below were drawn by `PYTHONPATH=. python3 doc/figures/layout_png.py build/gds/CELL.gds doc/figures/CELL.png`, as `make figures` runs it, from the GDS that `make layout` built at 2a6dbe1. The island with the nfet is on the left, the pfet on the right, and the metal2 buses A and B run between them.

![sw_tg layout](figures/sw_tg.png)

![sw_q3 layout](figures/sw_q3.png)

The ports are listed in the following table.

| Port | Function |
|------|----------|
| A, B | Switch terminals, on metal2 buses between the two devices |
| GN   | nfet gate, metal2 at the top edge |
| GP   | pfet gate, metal2 at the top edge |
| PW   | Isolated p-well, on the island's p-tap ring |
| NW   | n-wells and deep n-well, on the island's n-tap ring |
| VSS  | Substrate, on the outer p-tap ring |

The switch is on with GN at VDDA and GP at VSS. In the chopper PW and NW are driven from the follower (BOOT high) or tied to VSS and VDDA (BOOT low). The on-resistance is held in both positions, because BOOT low is a normal mode of the block.

## 2 Hand calculation

The sizing corner is ss at -40 C with VDDA = 3.0 V, where both thresholds are highest and the gate drive is least. The device numbers below were printed by `python3 -m drosh.bench benches/switch_hand.sp --corner ss --temp -40 --vdd 3.0` on one 1/0.5 um device of each kind, with 1 mV across the channel.

| Device | Body | V_S (V) | V_th (V) | g_ds (uS per um of W) |
|--------|------|---------|----------|-----------------------|
| nfet | at source | 1.0 | 0.976 | 342 |
| nfet | at source | 1.5 | 0.976 | 197 |
| nfet | at 0 V    | 1.0 | 1.189 | 283 |
| nfet | at 0 V    | 1.5 | 1.269 | 91 |
| nfet | at 0 V    | 2.0 | 1.340 | 0 |
| pfet | at source | 2.0 | 1.057 | 85 |
| pfet | at source | 1.5 | 1.057 | 43 |
| pfet | at 3 V    | 2.0 | 1.292 | 63 |
| pfet | at 3 V    | 1.5 | 1.385 | 11 |

In the triode region at small V_DS the channel conductance is g = beta (V_GS - V_th). The table gives beta_n = 342 / (2.0 - 0.976) = 0.33 mS/V and beta_p = 85 / (2.0 - 1.057) = 0.090 mS/V per um of width near threshold, where the worst case lies. With equal widths W the gate conductance at common mode V is

    G(V) / W = beta_n (VDDA - V - V_thn) + beta_p (V - |V_thp|)

with each term set to zero below its threshold.

With both bodies at the signal, V_thn = 0.98 V and |V_thp| = 1.06 V at every V. G falls until the nfet turns off at V = VDDA - V_thn = 2.02 V, where only the pfet conducts with G / W = 0.090 x (2.02 - 1.06) = 0.087 mS/V. The worst on-resistance is therefore R W = 11.5 kOhm um.

With PW at VSS and NW at VDDA, V_thn rises with V and |V_thp| rises as V falls, and both devices are nearly off near V = 1.7 V. There V_thn is about 1.30 V (overdrive 0.0 V) and |V_thp| is about 1.35 V (overdrive 0.35 V), so G / W = 0.090 x 0.35 = 0.031 mS/V and R W = 32 kOhm um. Fixed bodies are the worse position by a factor of 2.8.

With equal widths a 10 kOhm limit with fixed bodies needs W = 3.2 um in each device. The pfet alone carries the worst point, so the nfet can be narrower. For sw_q3 (W_n = 8 um, W_p = 3 um) the square law gives 0.090 x 3 x 0.35 = 0.095 mS, or 10.6 kOhm, near 1.7 V with fixed bodies, above the row, because it gives the nfet no current at zero overdrive.

Both pfets are 0.5 um long, so the table applies to them as it stands. At 1.5 V with fixed bodies the single nfet of sw_tg (91 uS) and its four pfet fingers (4 x 11 = 44 uS) give 135 uS, or 7.4 kOhm. The sizing of doc/study.md Section 2 simulates every candidate at every lock corner instead of relying on these estimates.

## 3 Results

The bench benches/switch_ron.sp sweeps sw_tg and sw_q3 together and prints the on-resistance at each 0.1 V step from 0 to 3.0 V. It was run on the extracted cells with wire resistance and capacitance (parasitics = "rc") by `signoff sim signoff/chopper.toml switch_ron --corner NAME` at each of the seven lock corners, at 2a6dbe1. `signoff run signoff/chopper.toml` at the same commit printed the same values. The tables give the largest value at each corner and the common mode where it falls. The following table is for sw_tg.

| Corner | Bodies at signal (kOhm) | At (V) | PW at VSS, NW at VDDA (kOhm) | At (V) |
|--------|-------------------------|--------|------------------------------|--------|
| tt      | 2.90 | 0.8 | 4.26 | 1.3 |
| ss_cold | 3.23 | 1.1 | 7.75 | 1.6 |
| ss_hot  | 4.55 | 0.7 | 7.26 | 1.2 |
| ff_hot  | 2.37 | 0.5 | 2.74 | 1.3 |
| sf_cold | 1.61 | 1.0 | 1.84 | 1.7 |
| sf_hot  | 3.94 | 0.8 | 5.80 | 1.2 |
| fs_hot  | 4.15 | 0.6 | 6.17 | 1.0 |

The following table is for sw_q3.

| Corner | Bodies at signal (kOhm) | At (V) | PW at VSS, NW at VDDA (kOhm) | At (V) |
|--------|-------------------------|--------|------------------------------|--------|
| tt      | 3.16 | 2.6 | 4.67 | 2.2 |
| ss_cold | 3.74 | 2.2 | 7.87 | 1.8 |
| ss_hot  | 4.44 | 2.4 | 6.87 | 2.0 |
| ff_hot  | 0.41 | 3.0 | 0.53 | 3.0 |
| sf_cold | 0.27 | 3.0 | 0.32 | 3.0 |
| sf_hot  | 3.97 | 2.6 | 5.67 | 2.2 |
| fs_hot  | 3.87 | 2.4 | 5.69 | 1.9 |

With fixed bodies the sum of conductances at 1.5 V lies 4 % below the extracted sw_tg's worst value at ss_cold (7.4 against 7.75 kOhm at 1.6 V). With bodies at the signal the single-finger nfet sets the worst point low in the range, at ss_hot, where the lower mobility outweighs the lower thresholds. In sw_q3 the worst points lie in the upper half, where the narrower pfet carries most of the current. Extraction adds 0.12 kOhm to sw_tg and 0.24 kOhm to sw_q3 at ss_cold over the schematic values that the sizing printed (7.621 and 7.627 kOhm).

## 4 Junctions

Every transistor line of the schematic carries the area and perimeter of its drawn drain and source (ad, as, pd, ps). Each diffusion column is 0.29 um wide, and its perimeter includes the gate edge, as Magic extracts it. A column shared by two fingers is split equally between them. With an even finger count the outer columns lie on A and the shared ones alternate, so B, which the block puts on IN and M, holds only shared columns. This is the case for the four pfet fingers of sw_tg and the eight nfet fingers of sw_q3. An odd count puts one outer column on each terminal, as in the three pfet fingers of sw_q3 and the single nfet finger of sw_tg. In sw_tg only the pfet therefore makes A and B differ, and B carries the smaller junction.

The junctions of the schematic and of the extracted cells were compared by `python3 -m drosh.analysis.junctions build/spice/sw_tg.spice build/extracted/sw_tg.spice`, and by the same command with `--cell sw_q3` on sw_q3, at 2a6dbe1. The extracted netlists were written by `signoff extract signoff/chopper.toml sw_tg sw_q3 sw_pair` and equal those of the sign-off run. Both runs used the command's defaults, which are tt and 125 C, both devices off, A and B at 1.5 V, PW at VSS and NW at VDDA = 3.3 V. The capacitance is the sum of the devices' junction capacitances (capbd, capbs) on each terminal, and the leakage the sum of the sizes of their junction currents. Both views gave the same values to four digits, apart from the net current into A of sw_tg (5.817 pA in the schematic). The extracted values are listed in the following table.

| Figure | sw_tg | sw_q3 | Unit |
|--------|-------|-------|------|
| Junction capacitance at A | 1.439 | 2.191 | fF |
| Junction capacitance at B | 1.099 | 1.803 | fF |
| Junction leakage at A | 7.422 | 27.84 | pA |
| Junction leakage at B | 7.031 | 19.30 | pA |
| Net dc current into A | 5.818 | 26.83 | pA |

tests/test_junctions.py holds the two views of sw_tg to 15 %, and shows that a factor of 0.5 or 2 on the schematic's geometry falls outside that. The same test reads the junction capacitance at A a second way, as the change of the ac capacitance at 10 kHz between the drawn geometry and zero geometry, and the two readings agree within 2 %. The nfet's n+ to p-well junctions carry most of the leakage, so the net current into A lies below the sum of the sizes, which counts the pfet's share in the opposite sense. Against the sw_tg of 2 x 2/0.5 um devices that the earlier release drew (25.33 pA at A), the single-finger nfet cuts the leakage at A to 7.4 pA.

## 5 Bench

Each run of benches/switch_ron.sp sweeps two copies of each switch cell, one in each well position, in one dc analysis. A run on the extracted cells at ss_cold took 0.26 to 0.36 s of wall time on one core in six repeats at 2a6dbe1 (ngspice -b on the run.sp that signoff wrote for parasitics = "rc"), model load included. The measurement was compared with a 4.7 kOhm resistor in place of the switch, and with the summed g_ds of the five schematic devices of sw_tg at 1.5 V, in tests/test_switch_bench.py.
