# ------------------------------------------------------------------------------
# Makefile      Build, test and sign-off of the drosh cells
# ------------------------------------------------------------------------------

PYTHON ?= python3
BUILD  ?= build
PDK_ROOT ?= /opt/pdk
PARAMS := drosh/cells.toml
XSCHEM := level_shifter gate_driver cc_driver follower
DRAWN  := tests/cases/draw_survivors.toml
SYNTH  := $(BUILD)/synth
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: all setup layout schematics netlist study figures synth test layout-rules rtl cosim \
        logic-current logic-extracted dfrtp-energy signoff clean

all: signoff

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

# One generator writes both views of every cell; the draw cells are signed
# off beside the library's own.
layout: setup schematics
	$(PYTHON) -m drosh.build $(PARAMS) $(DRAWN) --out $(BUILD)

# xschem netlists of the driver cells, each its top level as a subcircuit.
# xschem exits 1 with no netlist where HOME holds no .xschem folder.
schematics:
	mkdir -p $(BUILD)/spice "$$HOME/.xschem"
	for cell in $(XSCHEM); do \
	    xschem -n -s -q -x --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
	        --tcl 'set top_is_subckt 1' -o $(BUILD)/spice -N $$cell.spice xschem/$$cell.sch || exit 1; \
	    grep -q "^.subckt $$cell " $(BUILD)/spice/$$cell.spice || { echo "no subcircuit $$cell"; exit 1; }; \
	done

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
	for cell in $(XSCHEM); do \
	    PYTHONPATH=. $(PYTHON) doc/figures/layout_png.py $(BUILD)/gds/$$cell.gds doc/figures/$$cell.png; \
	done
	PYTHONPATH=. $(PYTHON) doc/figures/fig4.py

# ------------------------------------------------------------------------------
# Phase generator
# ------------------------------------------------------------------------------

# Testbench at one DIV, DEAD and TON
define rtl_run
iverilog -g2012 -Wall -o $(BUILD)/rtl/phase_gen_$(1)_$(2)_$(3).vvp \
	-Ptb_phase_gen.DIV=$(1) -Ptb_phase_gen.DEAD=$(2) -Ptb_phase_gen.TON=$(3) rtl/tb_phase_gen.v rtl/phase_gen.v
vvp -n $(BUILD)/rtl/phase_gen_$(1)_$(2)_$(3).vvp
endef

rtl:
	@mkdir -p $(BUILD)/rtl
	$(call rtl_run,128,1,3)
	$(call rtl_run,64,2,6)

# benches/phases.sp loads $ROOT/build/cosim/phase_gen.so, so the folder is fixed.
COSIM := build/cosim
PHASE_CELLS := sw_pair sw_q3 mim_1x1_a1_b2 level_shifter gate_driver cc_driver

cosim: layout
	bash rtl/cosim/build.sh $(COSIM)
	$(PYTHON) -m drosh.bench benches/phases.sp --corner tt --vdd 3.3 --temp 27 \
		$(foreach cell,$(PHASE_CELLS),--cell $(BUILD)/spice/$(cell).spice) \
		> $(COSIM)/phases.log
	@grep -E '^\w+ = [-+.0-9eE]+$$' $(COSIM)/phases.log

# Phase generator mapped to sky130_fd_sc_hd, and its netlist of kit cells.
# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long, so TMPDIR
# is set to /tmp.
synth: setup
	mkdir -p $(SYNTH)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) OUT=$(SYNTH) yosys -q -l $(SYNTH)/yosys.log -c rtl/synth.tcl
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m drosh.analysis.logic spice $(SYNTH)/phase_gen.json --out $(SYNTH)/phase_gen.spice

# VDDD current of the phase generator over the 8 ticks from tick 63, which
# hold the first swap and its Vg3 pulse, at every corner of the lock
logic-current: synth
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m drosh.analysis.logic current $(SYNTH)/phase_gen.spice \
	    --corner all --ticks 8 --runs $(SYNTH)/runs/kit

# The same with the cells extracted from the kit's layout
logic-extracted: synth
	rm -rf $(SYNTH)/cells
	mkdir -p $(SYNTH)/cells
	cd $(SYNTH)/cells && PDK_ROOT=$(PDK_ROOT) \
	    CELLS="$$(grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' ../phase_gen.spice | sort -u) sky130_fd_sc_hd__clkbuf_1" \
	    magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    $(CURDIR)/rtl/extract_cells.tcl > magic.log
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m drosh.analysis.logic current $(SYNTH)/phase_gen.spice \
	    --corner all --ticks 8 --runs $(SYNTH)/runs/extracted --cells $(SYNTH)/cells

# Energy a clock cycle of one dfrtp_1 clocked alone at tt, from the kit's
# netlist, from the cell extracted with junction areas only and with wiring
# capacitance too, against the Liberty's clock pin tables
ENERGY := $(SYNTH)/energy

define extract_flop
mkdir -p $(ENERGY)/$(1)
cd $(ENERGY)/$(1) && PDK_ROOT=$(PDK_ROOT) CELLS=sky130_fd_sc_hd__dfrtp_1 CTHRESH=$(2) \
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	$(CURDIR)/rtl/extract_cells.tcl > magic.log
endef

dfrtp-energy: setup
	rm -rf $(ENERGY)
	$(call extract_flop,junctions,infinite)
	$(call extract_flop,wired,0)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m drosh.analysis.logic energy --runs $(ENERGY)/runs \
	    --cells junctions=$(ENERGY)/junctions --cells extracted=$(ENERGY)/wired

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: layout
	$(PYTHON) -m pytest -q tests

# Island rings, guard rings and shielded nets, which the kit's DRC deck cannot see
layout-rules: layout
	$(PYTHON) -m drosh.layout_rules drosh/layout_rules.toml

signoff: cosim
	signoff run signoff/chopper.toml
	@echo "--- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
