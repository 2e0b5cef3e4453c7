# sw_tg Switch Cell

## 1 Design

sw_tg is one transmission gate of the chopper. An nfet_g5v0d10v5 in the isolated p-well of a deep n-well island and a pfet_g5v0d10v5 in n-well are placed in parallel from A to B. Each device has two fingers of 2/0.5 um, so W = 4 um and L = 0.5 um for each. The pfet's n-well is merged with the island's n-well ring, so both n-wells and the deep n-well form one net, NW. A p-tap ring on VSS encloses the cell and is its only substrate tie. The whole cell lies under the high-voltage marker.

The layout below was drawn by `make figures` from the built GDS. The island with the nfet is on the left, the pfet on the right, and the metal2 buses A and B run between them.

![sw_tg layout](figures/sw_tg.png)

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

A 10 kOhm limit with fixed bodies needs W = 3.2 um. W = 4 um is chosen, which the hand calculation puts at 7.9 kOhm with fixed bodies and 2.9 kOhm with bodies at the signal. The final sizes come from eq. (1) and eq. (2) of the reference together with the leakage row.

## 3 Results

The rows below were measured by `signoff run signoff/chopper.toml` on the extracted cell with wire resistance and capacitance (parasitics = "rc"), with bench benches/switch_ron.sp at each 0.1 V step from 0 to 3.0 V. The table gives the largest value at each of the seven lock corners and the common mode where it falls.

| Corner | Bodies at signal (kOhm) | At (V) | PW at VSS, NW at VDDA (kOhm) | At (V) |
|--------|-------------------------|--------|------------------------------|--------|
| tt      | 2.43 | 2.6 | 3.61 | 2.2 |
| ss_cold | 2.87 | 2.1 | 6.14 | 1.8 |
| ss_hot  | 3.37 | 2.3 | 5.34 | 1.9 |
| ff_hot  | 0.68 | 3.0 | 0.88 | 3.0 |
| sf_cold | 0.46 | 3.0 | 0.56 | 3.0 |
| sf_hot  | 3.08 | 2.5 | 4.53 | 2.1 |
| fs_hot  | 3.00 | 2.3 | 4.52 | 1.9 |

At ss_cold the hand calculation agrees with the extracted cell within 1 % with bodies at the signal (2.9 against 2.87 kOhm) and lies 29 % above it with fixed bodies (7.9 against 6.14 kOhm). The square law ignores the moderate-inversion current that flows where both devices are near threshold, so it is pessimistic there. With bodies at the signal the worst case moves to ss_hot, where the lower mobility outweighs the lower thresholds. At sf_hot the slow pfet carries the top of the range alone, and at fs_hot the slow nfet the bottom, so both lie between tt and ss_hot. The wire resistance adds up to 0.21 kOhm to the values of a capacitance-only extraction of the same cell.

A single corner of the bench is run alone on the extracted cell with `signoff sim signoff/chopper.toml switch_ron --corner ss_cold`.

## 4 Junctions

Every transistor line of the schematic carries the area and perimeter of its drawn drain and source (ad, as, pd, ps). Each diffusion column is 0.29 um wide, and its perimeter includes the gate edge, as Magic extracts it. A column shared by two fingers is split equally between them. In sw_tg the outer columns, which carry 0.58 um2 and 4.58 um each, lie on A, and the shared middle columns lie on B.

The junctions of the schematic and of the extracted cell were compared by `python3 -m drosh.junctions build/spice/sw_tg.spice build/extracted/sw_tg.spice` at tt and 125 C, with both devices off, A and B at 1.5 V, PW at VSS and NW at VDDA = 3.3 V. The capacitance is the sum of the devices' junction capacitances (capbd, capbs) on each terminal, and the leakage the sum of the sizes of their junction currents. The results are given in the following table.

| Figure | Schematic | Extracted | Unit |
|--------|-----------|-----------|------|
| Junction capacitance at A | 2.571 | 2.571 | fF |
| Junction capacitance at B | 1.208 | 1.208 | fF |
| Junction leakage at A | 25.33 | 25.33 | pA |
| Junction leakage at B | 8.631 | 8.631 | pA |
| Net dc current into A | 23.17 | 23.17 | pA |

The two views agree within 0.1 %. tests/test_junctions.py holds them to 15 %, and shows that a factor of 0.5 or 2 on the schematic's geometry falls outside that. The same test reads the junction capacitance at A a second way, as the change of the ac capacitance at 10 kHz between the drawn geometry and zero geometry, and the two readings agree within 2 %. Zero geometry still leaves 0.48 fF at A, the gate-edge sidewall that the model sizes from W alone. The nfet's n+ to p-well junctions carry nearly all of the leakage, so the net current into A is 2 pA below the sum of the sizes, which counts the pfet's 1.1 pA in the opposite sense.

## 5 Bench

Each run of benches/switch_ron.sp sweeps both copies of the switch in one dc analysis. A run on the extracted cell at ss_cold took 0.45 to 0.50 s of wall time on one core in three repeats (ngspice -b on the run.sp that signoff wrote for parasitics = "rc"), model load included. The measurement was compared with a 4.7 kOhm resistor in place of the switch, and with the summed g_ds of the four schematic devices at 1.5 V, in tests/test_switch_bench.py.
