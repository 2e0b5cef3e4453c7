# ------------------------------------------------------------------------------
# Makefile      Build, test and sign-off of the drosh cells
# ------------------------------------------------------------------------------

PYTHON ?= python3
BUILD  ?= build
PARAMS := drosh/cells.toml
DRAWN  := tests/cases/draw_survivors.toml

.PHONY: all setup layout netlist figures test signoff clean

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

# Committed picture of the switch, for doc/switch.md
figures: layout
	PYTHONPATH=. $(PYTHON) doc/figures/layout_png.py $(BUILD)/gds/sw_tg.gds doc/figures/sw_tg.png

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: layout
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run signoff/chopper.toml
	@echo "--- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
