CELLS := th22_1 th22_2 th22n_1 th22d_1 th12_1 th24comp_1 thand0_1 th44_1
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
STAGE := bash tools/stage.sh
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

.PHONY: all views models datasheets char-timing cell-views check test built-views built-models signoff implants constraints clean

TYPICAL := tt_025C_1v80

all: views models

# PYTHON ENVIRONMENT
$(VENV)/installed: pyproject.toml constraints.txt
	$(PYTHON) -c 'import sys; sys.exit(None if sys.version_info[:2] == (3, 11) else "python 3.11 is needed, found " + sys.version)'
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -c constraints.txt -e '.[test]'
	touch $@

# COMMITTED VIEWS
views: $(VENV)/installed
	$(PY) -m sarail.tech
	for cell in $(CELLS); do $(PY) -m sarail.topology cells/$$cell/topology.toml --check-network --cdl cells/$$cell/sarail__$$cell.cdl --vectors tests/cases/sarail__$$cell.vectors || exit 1; done
	$(PY) -m sarail.layout $(CELLS) --out $(BUILD)/gds
	$(PY) -m sarail.layout.lef $(CELLS) --gds $(BUILD)/gds --out lef
	$(PY) -m sarail.benches.pairs

# LIBERTY AND VERILOG
models: $(VENV)/installed
	$(PY) -m sarail.characterise $(CELLS) --out lib --work $(BUILD)/char
	for cell in $(CELLS); do $(PY) -m sarail.views.verilog cells/$$cell/topology.toml --liberty lib/sarail__$(TYPICAL).lib --out verilog/sarail__$$cell.v || exit 1; done

# DATASHEETS, AFTER A WHOLE SIGN-OFF RUN
datasheets: $(VENV)/installed
	$(PY) -m sarail.views.datasheet $(CELLS) --take $(BUILD)/signoff/sarail/report.json

# ONE SESSION PER CORNER AGAINST ONE NGSPICE PROCESS PER GRID POINT
char-timing: $(VENV)/installed
	$(PY) -m sarail.characterise $(CELLS) --jobs 2 --out $(BUILD)/char-timing/lib --work $(BUILD)/char-timing/session
	$(PY) -m sarail.characterise $(CELLS) --jobs 2 --per-point --work $(BUILD)/char-timing/points

# VIEWS REBUILT BESIDE THE COMMITTED ONES
built-views: $(VENV)/installed
	$(PY) -m sarail.tech --output $(BUILD)/tech
	mkdir -p $(BUILD)/cdl
	for cell in $(CELLS); do $(PY) -m sarail.topology cells/$$cell/topology.toml --check-network --cdl $(BUILD)/cdl/sarail__$$cell.cdl || exit 1; done
	$(PY) -m sarail.layout $(CELLS) --out $(BUILD)/gds
	$(PY) -m sarail.layout.lef $(CELLS) --gds $(BUILD)/gds --out $(BUILD)/lef

# ONE CELL'S CDL, GDS AND LEF
# Fault builds call this in signoff's copy of the project, so it has no prerequisite that could start a pip install there.
# It leaves out the switch-level network check so that a planted transistor fault reaches signoff's benches.
# tests/test_topology.py shows that the network check refuses the same change.
cell-views:
	$(PY) -m sarail.topology cells/$(CELL)/topology.toml --cdl cells/$(CELL)/sarail__$(CELL).cdl
	$(PY) -m sarail.layout $(CELL) --out $(BUILD)/gds
	$(PY) -m sarail.layout.lef $(CELL) --gds $(BUILD)/gds --out lef

built-models: $(VENV)/installed
	$(PY) -m sarail.characterise $(CELLS) --out $(BUILD)/lib --work $(BUILD)/char
	mkdir -p $(BUILD)/verilog
	for cell in $(CELLS); do $(PY) -m sarail.views.verilog cells/$$cell/topology.toml --liberty $(BUILD)/lib/sarail__$(TYPICAL).lib --out $(BUILD)/verilog/sarail__$$cell.v || exit 1; done

test: $(VENV)/installed
	$(PY) -m pytest -q -p no:cacheprovider

# Exit 0 for SIGNOFF PASS and SIGNOFF OPEN, non-zero otherwise.
signoff:
	signoff run signoff/sarail.toml

# IMPLANT ENCLOSURE OF THE CELLS, THE ABUTMENT ARRAY AND THE ROUTED BLOCK
# The kit's KLayout deck has no nsd.5a or psd.5a, so signoff does not judge them. This reads the array that the
# last whole signoff run laid and the block of make block.
implants: $(VENV)/installed
	$(PY) -m sarail.layout.implants --cells $(CELLS:%=$(BUILD)/gds/sarail__%.gds) --rows $(BUILD)/signoff/sarail/abutment/placed.gds --routed $(BUILD)/block/6_final.gds --known signoff/known_issues

# PINNED PACKAGES
constraints: $(VENV)/installed
	{ echo "# Written by make constraints, which freezes the packages of the project's venv."; $(PY) -m pip freeze --exclude-editable; } > constraints.txt.partial
	mv constraints.txt.partial constraints.txt

check: $(VENV)/installed
	$(STAGE) views $(MAKE) --no-print-directory built-views
	$(STAGE) characterisation $(MAKE) --no-print-directory built-models
	$(STAGE) block $(MAKE) --no-print-directory block
	$(STAGE) pytest $(MAKE) --no-print-directory test
	$(STAGE) signoff $(MAKE) --no-print-directory signoff
	$(STAGE) implants $(MAKE) --no-print-directory implants

clean:
	rm -rf $(BUILD)

# ROUTED BLOCK
include block/block.mk
