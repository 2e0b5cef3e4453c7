# Drosh

Drosh is a Python library of SKY130 layout primitives for precision switching. Its primitives draw with klayout.db and write their own GDS and SPICE, and its first block is the series-shunt MOSFET chopper with bootstrapped wells for a sensor front end (3.0 to 5.5 V, -40 to 125 C). The circuit follows Abe, Nakazoe and Abe, "An Ultra-Low Drift dc Chopper Amplifier Using MOSFET for Large Value of Signal-Source Resistance", Section II.

## 1 Commands

Both commands install the Python packages of requirements.txt and build every view they need from source.

| Command | Result |
|---------|--------|
| `make signoff` | GDS and SPICE of every cell in build/, then `signoff run signoff/chopper.toml` and the pending list |
| `make test` | pytest over tests/ |

`make figures` redraws doc/figures/sw_tg.png from the built GDS.

The project needs the machine's `signoff` command. Its last line SIGNOFF PASS alone means signed off, and SIGNOFF OPEN means every failure stands on signoff/pending. It also needs ngspice, Magic, Netgen and KLayout on PATH and the sky130A kit under PDK_ROOT (default /opt/pdk).

## 2 Cells

The cells of drosh/cells.toml are listed below and signed off in signoff/chopper.toml.

| Cell | Contents |
|------|----------|
| sw_tg | Transmission-gate switch, nfet in a deep n-well island and pfet in n-well, ports A B GN GP PW NW VSS |
| nfet5_w2_nf2 | nfet_g5v0d10v5, 2 fingers of 2/0.5 um, in a p-tap guard ring |
| pfet5_w2_nf2 | pfet_g5v0d10v5, 2 fingers of 2/0.5 um, in an n-tap guard ring and n-well |
| nfet5_island | nfet_g5v0d10v5 in a deep n-well island with its two rings |

The switch is sized in doc/switch.md, and doc/design_review.rst tracks the design review.

## 3 Layout

```
drosh/            library: kit rules, primitives, switch, build and bench commands
drosh/templates/  jinja2 SPICE templates
benches/          ngspice decks
signoff/          configuration, locked limits and the pending list
tests/            pytest cases, tests/cases for inputs written here
doc/              sizing, review and figures
```
