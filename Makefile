# ------------------------------------------------------------------------------
# Makefile      Build, test and sign-off of the drosh cells
# ------------------------------------------------------------------------------

PYTHON ?= python3
BUILD  ?= build
PARAMS := drosh/cells.toml
DRAWN  := tests/cases/draw_survivors.toml

.PHONY: all setup layout netlist study figures test layout-rules signoff clean cosim

all: signoff

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

# One generator writes both views of every cell; the draw cells are signed
# off beside the library's own.
layout: setup
	$(PYTHON) -m drosh.build $(PARAMS) $(DRAWN) --out $(BUILD)

netlist: layout

# Switch sizing of doc/study.md, about five minutes with two ngspice runs at a time
study: layout
	$(PYTHON) -m drosh.analysis.sizing --out doc/sizing.txt --result doc/sizing.toml

# Committed pictures of doc/switch.md and doc/study.md
figures: layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r doc/figures/requirements.txt
	PYTHONPATH=. $(PYTHON) doc/figures/layout_png.py $(BUILD)/gds/sw_tg.gds doc/figures/sw_tg.png
	PYTHONPATH=. $(PYTHON) doc/figures/layout_png.py $(BUILD)/gds/sw_q3.gds doc/figures/sw_q3.png
	PYTHONPATH=. $(PYTHON) doc/figures/layout_png.py $(BUILD)/gds/sw_pair.gds doc/figures/sw_pair.png
	PYTHONPATH=. $(PYTHON) doc/figures/layout_png.py $(BUILD)/gds/mim_a2_b6.gds doc/figures/mim_a2_b6.png
	PYTHONPATH=. $(PYTHON) doc/figures/layout_png.py $(BUILD)/gds/ring_pfet.gds doc/figures/ring_pfet.png
	PYTHONPATH=. $(PYTHON) doc/figures/layout_png.py $(BUILD)/gds/route_nfet.gds doc/figures/route_nfet.png
	PYTHONPATH=. $(PYTHON) doc/figures/fig4.py

# ------------------------------------------------------------------------------
# Cosimulation
# ------------------------------------------------------------------------------

# benches/phases.sp loads $ROOT/build/cosim/phase_gen.so, so the folder is fixed.
# DRIVERS is the folder of level_shifter, gate_driver and cc_driver.
COSIM   := build/cosim
DRIVERS ?= $(BUILD)/spice

cosim: layout
	bash rtl/cosim/build.sh $(COSIM)
	$(PYTHON) -m drosh.bench benches/phases.sp --corner tt --vdd 3.3 --temp 27 \
		$(foreach cell,sw_pair sw_q3 mim_1x1_a1_b2,--cell $(BUILD)/spice/$(cell).spice) \
		$(foreach cell,level_shifter gate_driver cc_driver,--cell $(DRIVERS)/$(cell).spice) \
		> $(COSIM)/phases.log
	@grep -E '^\w+ = [-+.0-9eE]+$$' $(COSIM)/phases.log

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: layout
	$(PYTHON) -m pytest -q tests

# Island rings, guard rings and shielded nets, which the kit's DRC deck cannot see
layout-rules: layout
	$(PYTHON) -m drosh.layout_rules drosh/layout_rules.toml

signoff: layout
	signoff run signoff/chopper.toml
	@echo "--- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
