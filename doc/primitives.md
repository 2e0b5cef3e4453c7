# Drosh Layout Primitives

The chopper is assembled from a small set of primitives, each a class under drosh/primitives/ that draws with klayout.db and writes its own SPICE from a jinja2 template. Each is signed off as a cell of its own in signoff/chopper.toml at a representative size. The figures below come from `signoff run signoff/chopper.toml` at commit 28d4dab, where every cell named here passed DRC, LVS and PEX, unless a section names another run.

## 1 Switch pair

### 1.1 Design

The series switches Q1 (IN to M) and Q2 (M to RC) are drawn as one matched pair. The nfets of both switches share one diffusion row inside one deep n-well island, and the pfets share one row in an n-well that merges with the island's n-well ring. A substrate ring on VSS surrounds both. Each row is a PairRow: every finger lies between a column of its own outer terminal (IN for Q1, RC for Q2) and a column of M, so a finger of Q1 meets a finger of Q2 only on M. The fingers therefore run in the order A B B A A B B A ..., and every column of M is shared by two fingers. One dummy finger stands at each end of both rows. Its drain and source are the column beside it, so it carries no channel current, and its gate goes to the row's body ring (PW for the nfets, NW for the pfets), so it stays off in both well positions.

The gates of Q1 leave on a metal1 bus on the contact row, and those of Q2 on a second bus one level up, reached through li risers. Each gate net leaves the cell on metal2 at the top. The source and drain columns reach three metal2 buses under the rows, M nearest, then IN, then RC, so that M has the shortest strips.

With an even number of fingers for each switch the two centroids coincide, as for the four pfet fingers of sw_pair. With an odd number n they lie one finger pitch over n apart, 0.79 um for the single nfet finger of sw_pair.

### 1.2 Cell sw_pair

sw_pair holds Q1 and Q2 at the size of sw_tg from the sizing in doc/study.md, nfet 1 x 1.0/0.5 um and pfet 4 x 1.0/0.5 um for each switch. Its ports are listed in the following table.

| Port | Net |
|------|-----|
| IN, M, RC | Q1 from IN to M, Q2 from M to RC |
| G1N, G1P | Q1's nfet and pfet gates |
| G2N, G2P | Q2's nfet and pfet gates |
| PW | isolated p-well (the island's p-tap ring) |
| NW | n-wells and the island's n-tap ring |
| VSS | substrate ring |

The figures of sw_pair come from `signoff run signoff/chopper.toml` at 2a6dbe1, where it passed DRC, LVS and PEX, and are given in the following table. The on-resistance rows pair_ron_boot and pair_ron_fixed run benches/pair_ron.sp on the extracted cell, with both switches on and M held at the common mode, from 0 to 3.0 V in 0.1 V steps.

| Figure | Value | Limit |
|--------|-------|-------|
| Area | 186.9 um2 | |
| Devices matched in LVS | 14 (4 nfet and 10 pfet fingers, 4 of them dummies) | |
| Worst on-resistance, both bodies at the signal | 4.63 kOhm at ss_hot | 10 kOhm |
| Worst on-resistance, PW at VSS and NW at VDDA | 7.76 kOhm at ss_cold | 10 kOhm |

The single sw_tg gives 4.55 kOhm at ss_hot with the bodies at the signal and 7.75 kOhm at ss_cold with fixed wells in the same run, so the shared layout adds 0.07 kOhm and 0.02 kOhm to Q1 and Q2.

Sharing the columns of M lowers C_T. `python3 -m drosh.analysis.ct` on the extracted netlists of `signoff extract signoff/chopper.toml sw_tg sw_q3 sw_pair` at 2a6dbe1 gave the terms at M in the following table. It ran at tt, 27 C and 3.3 V, with both switches off (nfet gates at -0.3 V, pfet gates at VDDA), PW at VSS, NW at VDDA and the signal nets at 1.5 V. With the nfet gates at -0.4 V no term moves by as much as 0.01 fF.

| Term at M | sw_pair | Two sw_tg (twice the B terminal of one) |
|-----------|---------|--------------------------------------|
| Junction | 1.80 fF | 2.18 fF |
| Gate overlap | 2.25 fF | 2.25 fF |
| Wiring | 4.35 fF | 4.72 fF |
| Total | 8.40 fF | 9.15 fF |

The layout below was drawn by `PYTHONPATH=. python3 doc/figures/layout_png.py build/gds/sw_pair.gds doc/figures/sw_pair.png` from the GDS that `make layout` built at 2a6dbe1.

![sw_pair](figures/sw_pair.png)

## 2 MIM array

### 2.1 Design

A MimArray places units of sky130_fd_pr__cap_mim_m3_1 for two to eight capacitors on one grid. The units stand in pairs that are point-symmetric about the grid's centre, so every capacitor's centroid is that centre whatever its count. The pairs are handed out from the centre outwards, each to the capacitor furthest behind its share, so that a small capacitor gets near and far places alike. Only the centre place has no mate, so at most one count may be odd, and the build stops with a message on two odd counts. A ring of dummy units surrounds the grid, and spare places inside it are dummies too.

All bottom plates lie on one metal3 sheet (the net `bottom`, BOT by default), which also screens the top plates from the substrate. Each capacitor's top plates are joined by metal4 tracks to a metal3 trunk above the array, so a sensitive node is put on a top plate. Each dummy's top plate is tied to the sheet by via3, so no plate floats. A metal4 shield on BOT runs beside every track, and the trunks stand 1.2 um apart.

### 2.2 Cell mim_a2_b6

mim_a2_b6 holds capacitor A of 2 units and B of 6 units of 4 x 4 um, in a 2 x 4 grid inside a ring of 16 dummies, with ports A, B and BOT. Its figures are given in the following table.

| Figure | Value |
|--------|-------|
| Area | 983.2 um2 |
| Devices matched in LVS | 24 (8 units and 16 dummies) |
| Unit capacitance, area term of the kit's model at tt | 34.445 fF (2.0 fF/um2 x 4.15 um x 4.15 um) |
| C_A and C_B of the schematic in an ngspice ac run at 1 MHz | 68.89 fF and 206.67 fF |
| Extracted wiring to BOT | 11.3 fF on A and 27.7 fF on B |
| Extracted coupling from A to B | 1.3 fF |

The ac run equals the hand figure to four digits. The wiring puts 5.7 fF a unit on A and 4.6 fF a unit on B, so the extracted ratio C_B/C_A is 2.92 rather than 3, 2.6 % low, because the capacitor with fewer units carries more track for each unit.

![mim_a2_b6](figures/mim_a2_b6.png)

### 2.3 Cell mim_1x1_a1_b2

The least unit side is the kit's capm.1 rule, 1 um. mim_1x1_a1_b2 holds capacitor A of 1 unit and B of 2 units of 1 x 1 um in one row (B, A, B) inside a ring of 12 dummies, with ports A, B and BOT. Its area is 130.7 um2, and LVS matches 15 units. Its figures at 1 MHz are given in the following table.

| Figure | Value |
|--------|-------|
| Unit, area term of the kit's model at tt | 2.645 fF (2.0 fF/um2 x 1.15 um x 1.15 um) |
| Unit in an ngspice ac run, tt | 2.645 fF |
| Unit in an ngspice ac run, ll and hl (parameters_cap_low) | 1.981 fF |
| Unit in an ngspice ac run, lh and hh (parameters_cap_high) | 3.457 fF |
| C_A and C_B of the schematic, tt | 2.645 fF and 5.290 fF |
| C_A and C_B of the extracted cell, tt | 4.452 fF and 9.394 fF |
| Extracted wiring to BOT | 1.47 fF on A and 3.18 fF on B |
| Extracted coupling from A to B | 0.18 fF |

The unit figures come from `python3 -m drosh.bench tests/cases/mim_unit_ac.sp --corner CORNER`, and the cell figures from tests/cases/mim_cell_ac.sp with `--cell` on build/spice/mim_1x1_a1_b2.spice and on the extracted netlist of `signoff run signoff/chopper.toml` at 983c1a7 (build/signoff/chopper/netlists/mim_1x1_a1_b2.spice). The units of the extraction are those of the schematic, so the difference is wiring alone. At this size the tracks, trunks and shields add 68 % to C_A and 78 % to C_B, and the ratio C_B/C_A is 2.11 rather than 2. tests/test_mim_array.py holds the ac run of one unit against the area term at each corner, and the schematic's C_A and C_B against one and two units.

The sizing's Cc on a full VDDA swing, 1.71 fF (doc/study.md Section 2.3), is below one unit even at the least side, since a unit of 1 x 1 um is 2.645 fF at tt. Cc is therefore one unit on a VDDD swing, which the same study leaves at -8.02 fC at worst. It stays undrawn until the block is laid out, as its pending row says.

## 3 Guard ring

A GuardRing is a closed p-tap or n-tap ring of given inner box, width and net, with contacts, li and metal1 all round. The transistor, island and switch cells draw their own rings with it. A RingAround puts a p-tap ring round any drawn cell, placed as a child instance. Its inner box is the child's drawn extent (without hvi) grown by the largest spacing that the ring must keep: 0.43 um from an n-well, whose n-tap lies 0.33 um inside it and must stay 0.76 um from the p-tap, 0.505 um from a psdm at the child's edge, and 0.37 um from n-diffusion otherwise. The ring must be on the net of the child's substrate tap, if the child has one outside a deep n-well, because the substrate joins the two.

signoff's LVS refuses a cell whose schematic holds no device, so the ring is signed off round a device. ring_pfet places pfet5_w2_nf2 in a p-tap ring on VSS, the usual substrate ring round a pfet in its n-well. Its ports are D, G, S, B and VSS, and its area is 34.4 um2.

![ring_pfet](figures/ring_pfet.png)

### 3.1 Size of an n-tap ring

An n-tap ring drawn alone with `inner` fills its inside with n-well (GuardRing.layout), and its taps run only round the edge. Magic's full rules check nwell.4 ("All nwells must contain metal-connected N+ taps") as a template layer, nwell less every n-well that `bloat-all` reaches from a tap contact (nsc), and Magic makes its template layers square by square: it checks the layout in squares of 314.56 um, 16 times its 19.66 um halo (that of rdl.6), and builds the template layers of each square from the layout within 49.49 um of it (measured below). A square that lies in the well farther than that from every contact sees well and no tap, and is marked whole. The ring taps the well, and KLayout's deck passed every ring below, so the markers come from the checker's reach, not from a well without a tap; the rule is not eased, and the build bounds the ring instead.

Runs with Magic alone, with the DRC commands of the Tcl that signoff writes (build/signoff/NAME/drc/magic_drc.tcl) on a flat GDS of the ring moved to a chosen place, measured the squares and the reach. A small n-tap ring (inner 20 x 20 um, 0.29 um wide) with a 20 um wide strip of n-well running from it along x marks squares whose edges lie at 157.28 um plus multiples of 314.56 um. With the square's edge at 471.84 um, the square is clean while the nearest edge of the ring's licon cuts lies 49.49 um from it, and marked at 49.495 um. The ring's cuts lie (W - 0.17)/2 um outside its inner box for a ring W um wide, so a square can lie more than 49.49 um from the cuts on all four sides once both inner sides reach 314.56 + 2 x 49.495 + 0.17 um less W, that is 413.72 um less W. The bound is one grid step less, 413.715 um less W (drosh/primitives/guard_ring.py, NTAP_WELL_SIDE), on the shorter side only, since a square needs both. Runs at the worst place, where the lower (or left) cuts lie 49.495 um from a square's edge at 157.28 um, confirm it, as given in the following table (inner box's lower left corner at (x, y)).

| W | Inner sides | (x, y) | Magic nwell.4 markers |
|---|-------------|--------|-----------------------|
| 5 | 1000 x 408.715 um | (0, 110.2) | none |
| 5 | 1000 x 408.72 um | (0, 110.2) | 2 |
| 5 | 408.715 x 1000 um | (110.2, 0) | none |
| 5 | 408.72 x 1000 um | (110.2, 0) | 2 |
| 5 | 408.715 x 408.715 um | (110.2, 110.2) | none |
| 5 | 408.72 x 408.72 um | (110.2, 110.2) | 1 |
| 0.29 | 1000 x 413.425 um | (0, 107.845) | none |
| 0.29 | 1000 x 413.43 um | (0, 107.845) | 2 |

In sign-off itself, `signoff run CONFIG --only drc` ran on configurations outside the repository that include signoff/chopper.limits.toml and list the ring, built from a parameter file with `python3 -m drosh.build`. signoff's DRC stacks the listed cells by name and moves each up by whole um only, leaving x alone, so the ring's inner box starts at x = 0. A p-tap ring listed before it, of inner 10 um by 46.185 um, moves the 0.6 um ring up by 108 um, and one of 10 um by 44.185 um or 43.785 um moves the 4.6 um or 5 um ring up by 110 um. That is exactly the worst place for rings of 0.6 and 4.6 um, whose lower cuts then lie 49.495 um below the square's edge at 157.28 um, and close to it for 5 um, as given in the following table.

| W | Inner sides | y of the inner box | DRC |
|---|-------------|--------------------|-----|
| 0.6 | 1000 x 413.115 um | 108 | pass |
| 0.6 | 1000 x 413.12 um | 108 | fail, 2 nwell.4 markers |
| 4.6 | 1000 x 409.115 um | 110 | pass |
| 4.6 | 1000 x 409.12 um | 110 | fail, 2 nwell.4 markers |
| 5 | 1000 x 408.715 um | 110 | pass |
| 5 | 1000 x 408.92 um | 110 | fail, 2 nwell.4 markers (at 110 the cuts lie 49.695 um below the edge, so the step is 0.205 um later) |
| 4.9 | 1000 x 633.175 um | 5 (alone) | fail, 2 nwell.4 markers |
| 0.29 | 1000 x 1000 um | 0 (alone) | fail, 4 nwell.4 markers |
| 0.29 | 600 x 600 um | 0 (alone) | fail, 1 nwell.4 marker |

Below 728.28 um less W a square fits inside on both axes only at some places: the same 600 x 600 um ring moved up by 120 um, so that its lower cuts lie 37.3 um below the square's edge at 157.28 um, gives no marker in Magic. A p-tap ring draws no n-well, and an island's n-well is a ring round its deep n-well with the n-tap ring inside it, so no square holds n-well far from a contact. A p-tap ring of 1000 x 1000 um (0.29 um wide) and islands of 1000 x 1000 um in rings of 0.29 and 5 um, stacked in one run, pass signoff's DRC (KLayout and Magic), so they keep the greatest inner side of 1000 um. tests/test_bad_parameters.py builds tests/cases/ntap_well_bound.toml, rings of 5 and 0.29 um at the bound with a long side of 1000 um, and stops with one line on the cases above the bound (tests/cases/ntap_well.toml, ntap_well_square.toml, and one grid step past the bound). A bare ring cannot be signed off in LVS, which refuses a cell with no device, so the cases at the bound are built, not listed in signoff/chopper.toml.

## 4 Shielded route

A ShieldedRoute carries a signal along a Manhattan path on met3 (or met2), with a shield wire beside it on each side and a plate on the layer below, all on a shield net that the caller chooses. M and IN can therefore be shielded by the well drive or by VSS. Vias tie the shields to the plate about every 2 um. Where the signal lands through a via on its own metal below, the plate stops exactly at the minimum spacing from that metal, and the wire is as wide as the via's pad (0.33 um on met3) so that the shields run on to its end. A wider wire stops at the pad's back edge, so that no wire lies over the plate's window round the landing. A met1 plate closer to the child's ring than the metal spacing is filled out to the ring. At a bend the outer shield runs round the corner and the inner one turns inside it. The plate is kept at 3 um wide or less, below the wide-metal spacing, which holds the signal to 1.79 um on met3 and 2.2 um on met2 with the least shield and gap (README Section 3).

route_nfet carries the drain D of nfet5_w2_nf2, placed as a child, for 20 um on met3 with one bend to a port at the far end. The shields are on B and tied to the transistor's p-tap ring, a grounded shield. The drawn sizes are given in the following table.

| Part | Size |
|------|------|
| Signal, met3 | 0.33 um |
| Shields beside, met3 | 0.30 um wide, 0.30 um from the signal |
| Plate below, met2 | 1.51 um wide |
| Ties | via2 about every 2 um, and via1 from the plate to the ring |

Its area is 159.9 um2, and it is clean in DRC, LVS and PEX. Its extraction (`signoff extract` at 034b615) puts 5.79 fF from D to the shield B, 0.46 fF from D to S and 0.20 fF from D to G, the last two inside the transistor.

![route_nfet](figures/route_nfet.png)

## 5 Layout rules

`make layout-rules` runs `python3 -m drosh.layout_rules drosh/layout_rules.toml` over every built cell. It checks three rules that the kit's deck cannot know, and it prints one line for each violation with its place in um. Nets are traced through the GDS from the labels on li and metal. The MIM layer capm is traced as a conductor of its own, so a via3 inside capm joins a MIM top plate to met4, and only a via3 outside capm joins met3 to met4.

1. Every deep n-well island is closed. Inside each deep n-well a merged p-tap shape with a hole must hold every diffusion of the isolated p-well, and an n-tap shape with a hole, touching the deep n-well, must hold that p-tap ring. A ring with a gap has no hole, so it counts as missing. The line reads "island not closed".
2. Every net that the configuration names as sensitive is shielded along its whole length. Each wire of the net drawn in the checked cell itself (not in a child) must lie over shield-net metal on the layer below, apart from a window round its own metal below grown by that layer's spacing. Each side of the wire longer than the wire's width, outside that window, must face shield-net metal on the same layer within a gap (by default twice the layer's spacing), measured square off the side. A square of that gap in an inner corner of the wire counts as covered when a shield lies in it, since no shield can face the last part of a side there. Metal within one spacing of the net's own metal on the same layer in a child is the landing on that port, not wire, because a via's pad on the port overhangs it by no more than the via's enclosure. The line reads "not shielded".
3. Every tap ring is closed round the diffusion. Rings are found by their geometry: every merged piece of tap is a guard ring, whatever net its metal carries, and each is judged on its own. Each piece must have a hole, must be a p-tap outside n-well or an n-tap inside it, and must hold diffusion other than its own or a poly resistor body (poly under the poly.res marker), and every diffusion of the cell must lie in the hole of a closed ring. Each net that the entry lists in `rings` must reach a tap through its label. These lines read "guard ring open". A closed ring with nothing inside reads "guard ring empty", because a ring is drawn only around a device, and a label whose metal is gone reads "label off metal".

It exits with 0 when every cell is clean, 1 on a violation, and 2 on anything it cannot decide: a missing or unreadable GDS, a missing cell, a garbled configuration, or a sensitive or shield net that no label in the layout names. A label that is present but lies on no metal, as after a cut through a ring under its label, is a violation and not an input error. Of the cells listed in drosh/layout_rules.toml, every cell with diffusion names its guard rings, and route_nfet, draw24_route_m3 and draw24_route_m2 name a sensitive net now (D, D and G, each shielded by B). The block's IN, M and RC will be listed once the block is laid out.

The three planted layout faults of signoff/chopper.toml are caught by this script through `make layout-rules`, as listed in the following table.

| Fault | Patch | Caught as |
|-------|-------|-----------|
| guard_ring_removed | tests/faults/guard_ring_removed.patch draws sw_pair's island without its p-tap ring | island not closed |
| shield_removed | tests/faults/shield_removed.patch draws the shielded route without its plate | not shielded |
| ring_gap | tests/faults/ring_gap.patch cuts a 1 um gap into the left side of every p-tap ring drawn around a cell (ring_pfet, draw24_ring_nfet, draw24_ring_switch) | guard ring open |

tests/test_layout_rules.py also applies ring_gap.patch to a copy and builds ring_pfet alone, where the ring is reported as guard ring open. It also cuts 1 um through tap, implant, licon, li, mcon and met1 across each side of every tap ring of sw_tg, sw_q3, sw_pair, draw24_switch, draw24_ring_switch, ring_pfet, route_nfet, draw24_route_m3 and draw24_route_m2, and once more under each ring's label on li or met1, 125 cuts in all. Each must be reported as an open ring with exit 1. Run on a fresh build at 93f71b8 with the script of this section and with the script of that commit, the cuts were reported 125 of 125 and 101 of 125. The earlier script missed the 20 cuts through the pfet n-tap rings, whose metal carries no label, and the 4 cuts through the bottom sides of draw24_ring_switch's two VSS rings, where the other VSS ring was taken in place of the cut one.

## 6 Poly resistor

A PolyResistor draws strips of sky130_fd_pr__res_xhigh_po_0p35, p+ poly of 2 kOhm/sq and 0.35 um wide, side by side 0.48 um apart as the kit's generator draws them, and joins them in series at alternate ends on li. Each strip is a body of `length` um under the poly.res marker (66/13) with a 0.19 x 2 um licon slot under li at each end, and urpm (79/20), psdm and npc cover all strips. The first strip's lower head carries P and the last strip's free head carries N, each on a metal2 pad over mcon, metal1 and via. A closed p-tap ring on B, the substrate under the strips, stands 0.615 um off the poly, so that its psdm keeps psdm.1 from the resistor's. A parent places the cell drawn by `layout(name, layout)` with `Canvas.place`, finds each port as `ports[net]`, a metal layer and a box in the cell's own um, and keeps its own shapes out of `outline`, the ring's outer box (`keepout` is the box the ring stands round).

Magic reads a head as the poly outside the marker grown 0.08 um back into it, and extracts each strip as res_xhigh_po_0p35 with l = the marker's length and its b on the ring's net, so the template writes one instance a strip with l = `length`. The body left must be 0.35 um wide (P+ poly.1a), so the least length is 0.51 um. In `signoff run CONFIG --only drc,lvs,pex` at 125dacd, on a configuration outside the repository that includes signoff/chopper.limits.toml, one strip of 0.51 um, 2 of 1 um, 3 of 5 um and 64 of 200 um (11377 um2) passed, and one strip of 0.505 um, drawn past the build's check, failed Magic's P+ poly.1a.

res_xhigh_4x10 holds 4 strips of 10 um in 87.4 um2 with 3.2 fF of extracted wiring, and passed DRC, LVS and PEX in `signoff run signoff/chopper.toml --only drc,lvs,pex` at 125dacd. Its resistance from P to N, from `python3 -m drosh.bench tests/cases/res_op.sp --cell build/spice/res_xhigh_4x10.spice --corner CORNER --temp TEMP` at 125dacd with 0.1 V across it, is given in the following table. The hand figure is 2 kOhm/sq over the squares of the kit's combined library, (l - 0.0592 um)/(w - 0.056 um - 0.0672 (0.69 um - w)), 36.66 for a strip of 10 um, and two heads of 112 Ohm a strip.

| Corner, temperature | Resistance | A strip | Hand figure |
|---------------------|------------|---------|-------------|
| tt, 27 C | 294.18 kOhm | 73.55 kOhm | 294.18 kOhm |
| ll, 27 C | 250.08 kOhm | 62.52 kOhm | |
| hh, 27 C | 338.28 kOhm | 84.57 kOhm | |
| tt, -40 C | 294.16 kOhm | 73.54 kOhm | 294.16 kOhm, heads alone |
| tt, 125 C | 294.03 kOhm | 73.51 kOhm | 294.03 kOhm, heads alone |

2 kOhm over the drawn squares, 28.57 a strip, gives 228.6 kOhm, 22 % low, so a resistor is sized from this table. The kit's tt, ss and ff sections load the nominal resistor parameters, so only ll, hh, hl and lh move it, by 15 %. The body is a resistor whose value depends on its voltage, which ngspice turns into a B source, and there ngspice drops the tc1 of -2.47e-3/K and tc2 of its .model: the cell moves by less than 0.1 % from -40 to 125 C, where the model's coefficients would give +17 % and -22 %. A bias from this resistor is therefore simulated without its temperature coefficient.

signoff's LVS, like the kit's Netgen setup, merges resistors in series and compares one resistor of l = 40 um between P and N, and it does not compare resistor bodies. It caught a strip of 10.5 um, but passed the strips written as 10, 20 and 10 um, and a strip whose b was on N. tests/test_poly_resistor.py therefore runs Netgen once more on `signoff extract` with the merge turned off: the 4 strips match device for device, and a b moved to N or a strip of 11 um fails.

The ring of res_xhigh_4x10 holds the resistor body and no diffusion. The layout rules take poly under the poly.res marker as a device that a ring may hold, so `make layout-rules` passes on the cell, while a ring with neither diffusion nor a resistor body inside is still reported as guard ring empty.
