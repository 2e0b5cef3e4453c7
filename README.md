# Drosh

Drosh is a Python library of SKY130 layout primitives for precision switching. Its primitives draw with klayout.db and write their own GDS and SPICE, and its first block is the series-shunt MOSFET chopper with bootstrapped wells for a sensor front end (3.0 to 5.5 V, -40 to 125 C). The circuit follows Abe, Nakazoe and Abe, "An Ultra-Low Drift dc Chopper Amplifier Using MOSFET for Large Value of Signal-Source Resistance", Section II.

## 1 Commands

Each command installs the pinned Python packages of requirements.txt and builds every view it needs from source.

| Command | Result |
|---------|--------|
| `make signoff` | GDS and SPICE of every cell in build/, the d_cosim model of the phase generator, then `signoff run signoff/chopper.toml` and the pending list |
| `make test` | pytest over tests/ |
| `make layout-rules` | GDS of every cell, then the island, guard-ring and shielding rules of drosh/layout_rules.toml |
| `make synth` | the phase generator mapped to sky130_fd_sc_hd by Yosys, and its SPICE netlist of kit cells, in build/synth |
| `make logic-current` | VDDD current of the mapped phase generator over 8 ticks holding the first swap, at every corner (doc/study.md Section 5) |
| `make logic-extracted` | the same with the cells extracted from the kit's layout by Magic |
| `make dfrtp-energy` | energy a clock cycle of one dfrtp_1 clocked alone, from the kit's netlist and from the cell extracted by Magic with and without wiring capacitance, against the Liberty's clock pin tables (doc/study.md Section 5.6) |
| `make rtl` | Icarus run of the phase generator's testbench at DIV 128 and 64 |
| `make cosim` | Verilator model of the phase generator for ngspice's d_cosim (build/cosim/phase_gen.so), then the phase bench at tt |

`make layout-rules` checks what the kit's DRC deck cannot know. Every deep n-well island must be closed by its p-tap ring and its n-tap ring. Every piece of tap in a cell is a guard ring, found by its geometry whatever net it is on. Each must be closed, must be a p-tap outside n-well or an n-tap inside it, and must hold other diffusion, and every diffusion of the cell must lie inside a closed ring. A cell's entry in drosh/layout_rules.toml also lists nets that must reach a ring through their label (`rings = ["VSS", "B"]`), and a label left on no metal is a violation. Every net that the file names as sensitive must run over and between shapes of its shield nets. Metal of the checked cell within one metal spacing of the net's own metal in a child is taken as the landing on that port and is not checked as wire. The script exits with 1 on a violation and with 2 on an input that it cannot check.

`make study` runs the switch sizing of doc/study.md (`python3 -m drosh.analysis.sizing`, about six minutes with four ngspice runs at a time) and writes doc/sizing.txt and doc/sizing.toml. Its leakage bench takes the gate-off rails from ideal sources at VNEG = -0.4 V and VPOS = 3.3 V unless `--vneg` and `--vpos` (a level or `vdda`) say otherwise, and `--check RESULT` measures only the leakage of the sizes in a result file. `make figures` redraws the layout pictures of doc/switch.md and doc/primitives.md from the built GDS and the Fig. 4 plots of doc/study.md. It installs matplotlib from doc/figures/requirements.txt, because only the figure scripts plot.

The project needs the machine's `signoff` command. Its last line SIGNOFF PASS alone means signed off, and SIGNOFF OPEN means every failure stands on signoff/pending. It also needs ngspice, Magic, Netgen, KLayout, xschem, Icarus Verilog, Verilator and Yosys on PATH and the sky130A kit under PDK_ROOT (default /opt/pdk). A bench of signoff/chopper.toml is run alone at one corner with `signoff sim`, for example `signoff sim signoff/chopper.toml switch_ron --corner ss_cold`. Study decks are run through spicelib with `python3 -m drosh.bench DECK --cell CELL.spice --corner ss --temp -40 --vdd 3.0`, which prints the ngspice log.

The eq. (2) terms of a netlist are printed by `python3 -m drosh.analysis.ct NETLIST --top CELL --net M --net IN --bias PORT=VOLTS ... --gain PW=0.99 --gain NW=0.99`. Every port takes a bias, and a net given a gain is weighted by (1 - A). The command finds devices by their nets, so it reads an extracted netlist as well as a schematic. The charge that a switch puts on its B terminal when it turns off is printed by `python3 -m drosh.analysis.injection NETLIST --cell sw_q3 --corner tt --temp 27`. The follower benches' wrdata files are read by `python3 -m drosh.analysis.follower settle FILE ... --band 0.005` (`startup_us`, the time from 0 after which v(out) stays within the band of v(in)), `ac FILE ... --freq 1e4` (`gain`, |v(out)| at that frequency with IN driven by ac 1, and `peak`, the greatest |v(out)| of the sweep) and `loop FILE ...` (`pm_deg` and `ugf_hz` of a loop gain T from a Tian probe), one set of figures a file; the module's docstring gives the wrdata statement of each.

The follower's benches (benches/follower_dc.sp, follower_idd.sp, follower_ac.sp and follower_startup.sp) load OUT with the wells of three sw_tg cells whose diffusions sit on IN, and the ac and start-up benches repeat that with 1 pF more. The ac and start-up decks write wrdata files, from which `python3 -m drosh.analysis.follower ac FILE ...` prints the gain at 10 kHz and the greatest gain of each sweep, `settle FILE ...` the time after which OUT stays within 5 mV of IN, and `loop FILE ...` the phase margin and unity-gain frequency of a loop gain. tests/test_follower_loop.py compares the closed loop with the loop gain of a Tian probe, and the start-up time with the hand calculation of doc/follower.md, at tt on the schematic.

## 2 Cells

The cells of drosh/cells.toml are listed below and signed off in signoff/chopper.toml.

| Cell | Contents |
|------|----------|
| sw_tg | Q1 and Q2, transmission gate of nfet 1 x 1/0.5 um in a deep n-well island and pfet 4 x 1/0.5 um in n-well, ports A B GN GP PW NW VSS |
| sw_q3 | Q3, the same with nfet 8 x 1/0.5 um and pfet 3 x 1/0.5 um, so that the nfet dominates its turn-off charge |
| sw_pair | Q1 and Q2 at the size of sw_tg, interleaved in one island with a dummy finger at each end of both rows, ports IN M RC G1N G1P G2N G2P PW NW VSS |
| nfet5_w2_nf2 | nfet_g5v0d10v5, 2 fingers of 2/0.5 um, in a p-tap guard ring |
| pfet5_w2_nf2 | pfet_g5v0d10v5, 2 fingers of 2/0.5 um, in an n-tap guard ring and n-well |
| nfet5_island | nfet_g5v0d10v5 in a deep n-well island with its two rings |
| ring_pfet | pfet5_w2_nf2 placed as a child, in a p-tap ring on VSS, ports D G S B VSS |
| route_nfet | nfet5_w2_nf2 placed as a child, its D carried 20 um on met3 with shields on B beside it and a met2 plate below |
| mim_a2_b6 | cap_mim_m3_1 units of 4 x 4 um, 2 on A and 6 on B in a common-centroid grid with a ring of 16 dummies, bottom plates on BOT, ports A B BOT |
| mim_1x1_a1_b2 | cap_mim_m3_1 units of 1 x 1 um, the kit's least side (capm.1), 1 on A and 2 on B in a common-centroid row with a ring of 12 dummies, ports A B BOT |
| res_xhigh_4x10 | res_xhigh_po_0p35, 4 strips of 10 um joined in series at alternate ends, 294 kOhm at tt, in a p-tap ring on its body, ports P N B |
| level_shifter | VDDD to VDDA, cross-coupled latch with an input inverter and two output inverters, ports A Y YB VDDD VDDA VSS |
| gate_driver | two VDDA inverters onto the nfet and pfet gates of one switch, ports A GN GP VDDA VSS |
| cc_driver | VDDD buffer onto the bottom plate of Cc, slow to rise so that Q3 is off first, ports A Y VDDD VSS |
| follower | bootstrap follower, a rail-to-rail folded cascode with a class AB output, of 51 single-finger MOSFETs, an nfet pair of 4 + 4 and a pfet pair of 8 + 8 fingers of 10/5 um, three res_xhigh_po_0p35 resistors and two MIM capacitors of 8 units of 14 x 14 um, ports IN OUT VDDA VSS |

The cells of tests/cases/draw_survivors.toml are built beside them and signed off in DRC and LVS. draw_r02 to draw_r15 hold parameter sets of a first random draw that once failed to build or failed DRC. The draw24 cells hold cases of a second draw: p-tap rings around an nfet and a switch on the net of their own substrate tap, draw24_island_bound, an island of 64 fingers at the greatest finger width inside its widest ring, and draw24_route_m3 and draw24_route_m2, shielded routes whose wire is wider than its landing pad, on met3 over the drain of draw24_pfet (4 x 20.825/2.725 um) and on met2 over the gate of draw24_nfet. bound_route_m3 and bound_route_m2 are shielded routes at the greatest signal width, 1.79 um on met3 over the drain of draw24_nfet and 2.2 um on met2 over its gate.

The switches are sized in doc/study.md from eq. (1) and eq. (2) of the reference and the rows, and doc/switch.md gives their results. doc/drivers.md gives the level shifter and drivers with their timing at the switch gates. doc/primitives.md describes the switch pair, the MIM array, the guard ring, the shielded route, the layout rules and the poly resistor. doc/design_review.rst tracks the design review.

## 3 Parameter files

A parameter file names the kit and lists one [[cell]] table for each cell, with its name, its kind (transistor, guard_ring, dnw_island, switch, switch_pair, shielded_route, mim_array or resistor) and its parameters. A parameter file is UTF-8 text, as TOML requires. A cell name starts with a letter and holds only letters, digits and underscores, because it becomes a file name and a subcircuit name. It must not start with sky130_ in any case, nor be a model or subcircuit name of the kit's SPICE library (libs.tech/combined), because such a subcircuit would stand in for the kit's device in every netlist that loads the kit. `python3 -m drosh.build FILE ... --out build` takes several files at once, and a cell name must be unique across all of them. The build checks and draws every cell before it writes the first file, so a file with one bad cell writes nothing, and it stops with one line, `drosh.build: FILE: CELL: message`, that names the file, the cell and the parameter. A cell name that is refused is quoted in the message after the file, and a table with no name is named by its place, as `[[cell]] 2`. A name given twice also names the file that gave it first. An error of the file itself (not found, not UTF-8, not TOML, no kit or no [[cell]]) names the file alone, as `drosh.build: parameter file FILE ...`, and a `--cell` that names no cell names every file. A guard ring takes either `inner = [width, height]` or `around = "CELL"`, and a shielded route takes `on = "CELL"`, where CELL is a cell defined earlier in the same build. That cell is placed as a child instance, and its subcircuit is written ahead of the new one; a cmos cell, whose schematic is its xschem netlist, cannot be placed so. A ring drawn with `inner` alone holds nothing inside, and it fails LVS ("the schematic holds no device") and the layout rules (guard ring empty), so a ring is drawn only around something, with `around`; the transistor, island and switch cells draw their own. A ring around a cell is a p-tap ring, set off from the child's drawn extent (hvi left out) by the largest spacing it must keep: 0.43 um from an n-well, whose n-tap lies 0.33 um inside it and must stay 0.76 um from the p-tap, 0.505 um from a psdm at the child's edge, so that the two implants stay 0.38 um apart (psdm.1), and 0.37 um from n-diffusion otherwise.

The ring taps the substrate, so it must be on the net of the child's own substrate tap, which is any p-tap ring of the child outside a deep n-well. An nfet's ring (B) and a switch's outer ring (VSS) are such taps, while an island's p-well ring lies in deep n-well and is not. The build stops on a ring on any other net, naming the cell and both nets, because the substrate would short them. A child with no substrate tap, such as a pfet in its n-well, takes a ring on any net.

A shielded route carries port `net` of the child from the centre of its label on the layer below (`layer`, met3 or met2), along `path`, a list of Manhattan points in um from that centre. A shield wire runs beside the signal on each side and a plate runs below it to its far end, all on `shield`, which must be the net of a guard ring of the child. The plate stops at exactly the metal spacing from the landing metal, and vias tie the shields to the plate and the plate to the ring. The wire is as wide as the landing via's pad by default (0.33 um on met3), so that the shields beside it run on to its end. A wider wire stops at the pad's back edge, because any wire behind it would lie over the plate's window round the landing. On met2 the plate is met1, and where it runs closer than the metal spacing to the child's ring on `shield` the gap is filled, so the two become one shape. At a bend a tie via of one segment is left out where it would come within the via spacing of one of the other segment. The plate may be at most 3 um wide, below the wide-metal spacing, and a segment must be at least the plate width plus the metal spacing long. The plate reaches past each edge of the wire by the gap and then by the shield width or, where that is more, by a tie via with the metal below round it: 0.305 um on met3 (a 0.2 um via2 cut 0.065 um inside a 0.33 um pad, and 0.04 um of met2 round the cut) and 0.26 um on met2 (a 0.15 um via cut 0.055 um inside its pad, and 0.055 um of met1 round it). The signal width is therefore at most 3 um less twice the gap and twice the greater of the shield width and that reach, which with the least shield width and gap is 1.79 um on met3 and 2.2 um on met2. Likewise the shield width is at most 1.05 um on met3 and 1.29 um on met2 with the least signal width and gap. The build refuses a wider signal or shield with one line that names the greatest width on its layer. Where a wider shield or gap leaves less room, the line names the greatest signal width for that shield and gap, or says that they leave room for none. The bounds of the drawn parameters are given in the following table.

| Parameter | Least | Greatest | Unit |
|-----------|-------|----------|------|
| finger width | 0.42 (1.0 with source and drain buses) | 23.98 | um |
| gate length | 0.5 | 20 | um |
| finger count | 1 | 64 | |
| ring width | 0.29, in steps of 0.01 | 5 | um |
| shorter inner side of an n-tap ring drawn with `inner` | | 413.715 less the ring width | um |
| inner side of a ring or island | 0.005 | 1000 | um |
| signal width of a route | 0.3 on met3, 0.14 on met2, in steps of 0.01 | 1.79 on met3, 2.2 on met2, with the least shield width and gap | um |
| shield width | 0.3 on met3, 0.14 on met2 | 1.05 on met3, 1.29 on met2, with the least signal width and gap | um |
| shield gap | 0.3 on met3, 0.14 on met2 | twice the least | um |
| route length | | 2000 | um |
| MIM unit width and length | 1 (capm.1) | 30 | um |
| MIM unit count of a capacitor | 1 | 64 | |
| capacitors of a MIM array | 2 | 8 | |
| resistor strip length | 0.51 (P+ poly.1a and li.5) | 200 | um |
| resistor strip count | 1 | 64 | |

Every length lies on the 0.005 um grid.

The greatest finger width is set by Magic's latch-up rules in sign-off DRC. LU.2 and LU.2.1 (n-diffusion to a p-tap, outside and inside deep n-well) and LU.3 (p-diffusion to an n-tap) require every source and drain to lie within 15 um of a tap contact. Magic measures 14.915 um as a square grow of the contact cuts that stays out of n-well for a p-tap and inside it for an n-tap. The middle of a long row of fingers is reached only from the contact rows of its ring below and above it, so a finger may be at most 29.83 um less the two gaps from its diffusion to those contact rows. The widest finger that passes in each kind is given in the following table. Each row was built with 64 fingers (32 for each switch of a pair) at that width, which passes signoff's DRC, and at 0.005 um more, which fails it, and the island row at ring widths of 0.29, 2.53 and 5 um.

| Kind | Gaps below and above | Widest finger |
|------|----------------------|---------------|
| transistor, nfet and pfet | 0.435 + 0.705 um | 28.69 um |
| switch | 0.435 + 0.705 um | 28.69 um |
| switch_pair | 1.61 + 1.07 um | 27.15 um |
| dnw_island, ring width W | 0.85 um + W | 28.98 um - W |

A ring's contacts run along its centre line, so a wider island ring moves them away from the fingers, and the island with a 5 um ring sets the bound at 23.98 um. At 23.985 um that island gives 35 LU.2.1 markers.

An n-tap ring drawn with `inner` fills its inside with n-well, and Magic's nwell.4 check in sign-off DRC ("All nwells must contain metal-connected N+ taps") sees the ring's taps only from near them. Magic checks the layout in squares of 314.56 um, whose edges lie at 157.28 um plus multiples of 314.56 um, and a square counts a tap contact only within 49.49 um of it. A square inside the well and farther than that from every contact is marked, although the ring taps the well. The contacts lie (W - 0.17)/2 um outside the inner box of a ring W um wide, so where the ring falls worst on the squares one is marked once both inner sides reach 413.72 um less W, and wherever it falls once both reach 728.28 um less W. Alone in sign-off's DRC, with its inner box at or near the origin, a 600 x 600 um ring 0.29 um wide gives one marker (and none 120 um higher), 1000 x 633.175 um at 4.9 um two and 1000 x 1000 um at 0.29 um four. The build therefore refuses an n-tap ring whose shorter inner side is more than 413.715 um less its width, 408.715 um for a 5 um ring, as it refuses any other parameter out of bounds, while the longer side may reach 1000 um. A p-tap ring draws no n-well, and an island's n-well is a ring round its deep n-well, never more than a few um from its n-tap contacts, so both keep 1000 um; islands of 1000 x 1000 um in rings of 0.29 and 5 um and a p-tap ring of that size pass. doc/primitives.md Section 3.1 lists the runs.

A switch_pair cell takes nfet and pfet tables of w, l and fingers like a switch, where fingers counts the fingers of each of Q1 and Q2, and both rows need the same finger width.

A mim_array cell takes the width w and length l of one unit, counts with one unit count for each capacitor, and optionally nets (the top plates, A, B and so on by default) and bottom (the shared bottom plate, BOT by default). Its units stand in pairs that are point-symmetric about the array's centre, so that every capacitor's centroid is that centre; only the centre place is unpaired, so at most one count may be odd, and the build stops on two odd counts.

A cmos cell takes ports, nfets and pfets, each a list of single-finger MOSFETs with name, w, l, d, g and s, and optionally pairs, resistors and capacitors. An nfet's body is the p-tap ring on VSS, and a pfet's body is its well, which is its source unless `well` names another net. The pfets of one well net stand side by side in one n-well with its n-tap ring, and the wells stand side by side above the channel. A source on its own body's ring is strapped to that ring on met1, and every other terminal rises on met2 to one met3 track for its net in the channel between the rows. A ring net that is a port is a supply and is reached through its ring alone. A ring net that is not a port, such as TP, the well of the follower's pfet pair, may also carry a track, which is tied to its ring by a via at the ring's corner. A pair takes name, device, w, l, fingers, a, b, s, ga, gb and optionally well, and is drawn by the pair row of sw_pair, in the nfet row or in its well's group, with the gates of its dummies on the ring of its body. A resistor takes name, p, n, segments and length and is drawn by the poly resistor primitive in the nfet row, over the substrate on VSS. Its segment count must be even, so that both ends face the channel. The capacitors are one MIM array with w, l, counts, nets and bottom, drawn beside the nfet ring, and each of its nets is taken up on met4 to a via3 on its track. xschem/schematics.py types out one instance for every MOSFET, pair finger, resistor strip and MIM unit, dummies included.

A resistor cell takes segments, the number of strips of sky130_fd_pr__res_xhigh_po_0p35 (p+ poly of 2 kOhm/sq, 0.35 um wide), and length, the body of each strip in um, which is the l of each instance in its netlist, and optionally nets (its two ends, P and N by default), body (the substrate under it and the net of its p-tap ring, B by default) and width (the ring's). The strips are joined in series at alternate ends. The least length is the body that Magic still reads as 0.35 um wide (P+ poly.1a) once it has taken back 0.08 um at each end for the contact heads (li.5). A strip holds more squares in the kit's models than it is drawn with, 36.66 rather than 28.57 for 10 um, so a resistor is sized from the simulated figures of doc/primitives.md Section 6 and not from 2 kOhm a drawn square. Its ring holds the resistor body (poly under the poly.res marker) and no diffusion, which the layout rules take as the device that a ring must hold.

## 4 Layout

```
drosh/            library: kit table, canvas, netlist reader, bench runner, build and
                  the layout-rule script
drosh/cells/      cells composed of primitives, one module each: switch
drosh/analysis/   eq. (1) and (2), C_T terms, junctions, turn-off charge, sizing,
                  mismatch and the post scripts of the benches
drosh/primitives/ transistor, guard ring, deep n-well island, pair row, switch pair,
                  shielded route, MIM array, poly resistor and CMOS rows, one module each
drosh/templates/  jinja2 SPICE templates
benches/          ngspice decks
rtl/              phase generator, its testbench, synthesis script and d_cosim build
xschem/           schematics of the driver cells and the script that types them out
signoff/          configuration, locked limits and the pending list
tests/            pytest cases, tests/cases for inputs written here
doc/              study, switch results, primitives, review and figures
```
