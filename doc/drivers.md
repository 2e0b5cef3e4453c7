# Level Shifter and Gate Drivers

## 1 Design

The switch phases Vg1, Vg2 and Vg3 come from the phase generator (rtl/phase_gen.v) at VDDD levels. Each passes through a level_shifter to VDDA and a gate_driver, which drives the nfet gate of its switch to the phase and the pfet gate to its complement. Vg4 stays at VDDD and reaches the bottom plate of Cc through cc_driver. Every device is a single-finger g5v0d10v5 transistor, because the cells sit between VDDA rails of up to 5.5 V. The schematics are in xschem/, typed out by xschem/schematics.py, and the layouts are drawn from the same device tables in drosh/cells.toml.

The level shifter is a cross-coupled latch. An inverter on VDDD gives the complement AB of the input A, and the nfets MN1 and MN2 pull X1 or X2 down against the weak latch pfets MP1 and MP2 (1/1 um). Each latch node drives an output inverter on VDDA, so Y follows A and YB is its complement. The gate driver is two inverters on VDDA, so GP is the complement of A and GN follows it. The switch is therefore on while its phase is high.

The Cc driver is two inverters on VDDD. Its first stage pulls down through a 1/8 um nfet and its output pfet is 4/1 um, so the rise of Vg4 at Cc is slower than the fall of Q3's nfet gate. Charge that Cc puts into M while Q3 still conducts would drain to REF, so Vg4 must start to rise only once Q3 is off. The falling edge of Vg4, as Q3 turns on, has no such constraint.

The device sizes are given in the following table. Widths and lengths are in um.

| Cell | Device | Kind | W / L | Drain | Gate | Source |
|------|--------|------|-------|-------|------|--------|
| level_shifter | MPI  | pfet | 2 / 0.5 | AB | A  | VDDD |
| level_shifter | MNI  | nfet | 1 / 0.5 | AB | A  | VSS  |
| level_shifter | MN1  | nfet | 4 / 0.5 | X1 | A  | VSS  |
| level_shifter | MN2  | nfet | 4 / 0.5 | X2 | AB | VSS  |
| level_shifter | MP1  | pfet | 1 / 1   | X1 | X2 | VDDA |
| level_shifter | MP2  | pfet | 1 / 1   | X2 | X1 | VDDA |
| level_shifter | MNO1 | nfet | 1 / 0.5 | Y  | X1 | VSS  |
| level_shifter | MPO1 | pfet | 2 / 0.5 | Y  | X1 | VDDA |
| level_shifter | MNO2 | nfet | 1 / 0.5 | YB | X2 | VSS  |
| level_shifter | MPO2 | pfet | 2 / 0.5 | YB | X2 | VDDA |
| gate_driver   | MNP  | nfet | 2 / 0.5 | GP | A  | VSS  |
| gate_driver   | MPP  | pfet | 4 / 0.5 | GP | A  | VDDA |
| gate_driver   | MNN  | nfet | 2 / 0.5 | GN | GP | VSS  |
| gate_driver   | MPN  | pfet | 4 / 0.5 | GN | GP | VDDA |
| cc_driver     | MN1  | nfet | 1 / 8   | AB | A  | VSS  |
| cc_driver     | MP1  | pfet | 2 / 0.5 | AB | A  | VDDD |
| cc_driver     | MN2  | nfet | 2 / 0.5 | Y  | AB | VSS  |
| cc_driver     | MP2  | pfet | 4 / 1   | Y  | AB | VDDD |

Every body is tied to the device's source rail. The gate drivers swing from VSS to VDDA. The gate-off rails VNEG and VPOS of the charge pumps are not built yet, and the drivers will take them as their low and high rails once they are.

## 2 Ports

The ports of the three cells are listed in the following table.

| Cell | Port | Function |
|------|------|----------|
| level_shifter | A    | VDDD logic input |
| level_shifter | Y    | VDDA output, follows A |
| level_shifter | YB   | VDDA output, complement of A |
| level_shifter | VDDD | Logic supply of the input inverter |
| level_shifter | VDDA | Supply of the latch and the output inverters |
| level_shifter | VSS  | Ground, p-tap ring |
| gate_driver   | A    | VDDA input, from Y of a level shifter |
| gate_driver   | GN   | nfet gate of the switch, follows A |
| gate_driver   | GP   | pfet gate of the switch, complement of A |
| gate_driver   | VDDA, VSS | Supplies |
| cc_driver     | A    | Vg4 at VDDD |
| cc_driver     | Y    | Bottom plate of Cc, follows A |
| cc_driver     | VDDD, VSS | Supplies |

## 3 Layout

The cells are drawn by the CMOS row primitive (drosh/primitives/cmos_cell.py). The nfets stand in one row inside a p-tap ring on VSS, and the pfets of each supply in a row of their own, in one n-well with its n-tap ring on that supply. Sources are strapped on met1 to their ring, and drains and gates rise on met2 to one met3 track for each net. Every device lies under the high-voltage marker. The pictures below were drawn by `make figures` from the GDS that `make layout` built at f8e025c, with the nfet row at the bottom.

![level_shifter layout](figures/level_shifter.png)

![gate_driver layout](figures/gate_driver.png)

![cc_driver layout](figures/cc_driver.png)

The areas printed by `signoff run signoff/chopper.toml` at f8e025c are given in the following table. Each cell passed DRC, LVS and extraction in that run.

| Cell | Area (um2) |
|------|------------|
| level_shifter | 262.48 |
| gate_driver   | 77.42  |
| cc_driver     | 177.04 |

## 4 Timing at the Switch Gates

The phase bench (benches/phases.sp) runs the phase generator as a Verilator model under ngspice's d_cosim from the 1.28 MHz clock. Three level shifters and gate drivers drive the gates of the extracted sw_pair (Q1 and Q2) and sw_q3, and cc_driver drives a 1 x 1 um MIM unit on M, so every gate sees its real load. The run covers one chop period after reset with both swaps. `make cosim` builds the model and runs the bench at tt, and signoff runs it at every corner of the lock.

The post script `python3 -m drosh.analysis.edges` reads the gate waveforms. A switch is fully off once its nfet gate is within 10 % of the swing of its low rail and its pfet gate within 10 % of its high rail, and it starts to turn on when either gate leaves that band. The dead time runs from one switch of the pair being fully off to the other starting to turn on. The cover runs from Q3 being fully on to the start of the swap, and from the end of the swap to Q3 starting to turn off. The 10 % bands count a switch as on over part of an edge where it does not yet conduct, so both figures read short.

The rows phase_dead and vg3_cover require at least 390 ns, half of the one tick (781.25 ns) of dead time and of cover on each side of a swap that the logic gives. The block's gate wiring, which is not laid out yet, and any mismatch between the three gate paths may then take up to half a tick before a row fails, while the drivers alone take 1 to 2 ns. A row at one tick could not be met, and a row near zero would pass a dead time that a slow corner of the block's wiring removes. The row vg4_lag requires that Vg4 start to rise at Cc (10 % of VDDD) no earlier than Q3's nfet gate has fallen to 10 % of its swing.

The least figure of each row at each corner of `signoff run signoff/chopper.toml` at f8e025c, on the extracted cells, is given in the following table.

| Corner | phase_dead (ns) | vg3_cover (ns) | vg4_lag (ns) |
|--------|-----------------|----------------|--------------|
| tt      | 779.76 | 782.07 | 5.20 |
| ss_cold | 779.32 | 782.52 | 8.04 |
| ss_hot  | 779.14 | 782.49 | 8.98 |
| ff_hot  | 780.12 | 781.74 | 4.35 |
| sf_cold | 779.64 | 782.34 | 6.73 |
| sf_hot  | 779.30 | 782.36 | 7.61 |
| fs_hot  | 779.39 | 782.29 | 7.91 |

The logic's own dead time at the bridge outputs is 781.09 ns in the same runs, so the gate paths take 1 to 2 ns from it, least at ff_hot and most at ss_hot. That is the order of the driver delays, and it matches the hand reading of the rows: the dead time is the logic's tick less the time that the opening switch takes to be fully off, plus the time that the closing switch takes to start to conduct.

## 5 Supply Current

The phase bench prints the mean current from VDDA into the level shifters and gate drivers over one chop period. The figures of `signoff run signoff/chopper.toml` at f8e025c are given in the following table. They are not a row of their own, because the current row of the lock covers the block with its follower.

| Corner | VDDA (V) | VDDA current (nA) |
|--------|----------|-------------------|
| tt      | 3.3 | 18.9 |
| ss_cold | 3.0 | 16.3 |
| ss_hot  | 3.0 | 19.6 |
| ff_hot  | 5.5 | 72.1 |
| sf_cold | 5.5 | 44.9 |
| sf_hot  | 3.0 | 41.2 |
| fs_hot  | 3.0 | 19.6 |

The figure is compared once with a second simulation that splits it into charge per cycle and leakage. benches/driver_charge.sp drives one level shifter and gate driver into the gates of sw_pair and another into sw_q3, each from a supply of its own, through one full cycle of its phase. `python3 -m drosh.bench benches/driver_charge.sp --corner tt --vdd 3.3 --temp 27` with the schematic views of level_shifter, gate_driver, sw_pair and sw_q3 gives the figures of the following table, with the period built from one cycle each of Vg1 and Vg2, two of Vg3, and the leakage of the three paths.

| Quantity | Value |
|----------|-------|
| Charge per cycle, Q1 path | 277.7 fC |
| Charge per cycle, Q3 path | 299.5 fC |
| Dynamic current over 100 us | 11.5 nA |
| Period estimate with leakage | 13.1 nA |
| Phase bench, `make cosim` on the same views | 11.6 nA |

The two runs agree within 13 %. The difference is about the size of the leakage term, which the estimate takes as the mean of the two static states, while the phases spend unequal times in them. The VDDD current of the synthesised logic is given in doc/study.md Section 5.
