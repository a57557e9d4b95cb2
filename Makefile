CELLS := th22_1
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
STAGE := bash tools/stage.sh
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

.PHONY: all views check test built-views signoff clean

all: views

# PYTHON ENVIRONMENT
$(VENV)/installed: pyproject.toml constraints.txt
	$(PYTHON) -c 'import sys; sys.exit(None if sys.version_info[:2] == (3, 11) else "python 3.11 is needed, found " + sys.version)'
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -c constraints.txt -e '.[test]'
	touch $@

# COMMITTED VIEWS
views: $(VENV)/installed
	$(PY) -m sarail.tech
	for cell in $(CELLS); do $(PY) -m sarail.topology cells/$$cell/topology.toml --cdl cells/$$cell/sarail__$$cell.cdl || exit 1; done
	$(PY) -m sarail.layout $(CELLS) --out $(BUILD)/gds
	$(PY) -m sarail.layout.lef $(CELLS) --gds $(BUILD)/gds --out lef

# VIEWS REBUILT BESIDE THE COMMITTED ONES
built-views: $(VENV)/installed
	$(PY) -m sarail.tech --output $(BUILD)/tech
	mkdir -p $(BUILD)/cdl
	for cell in $(CELLS); do $(PY) -m sarail.topology cells/$$cell/topology.toml --cdl $(BUILD)/cdl/sarail__$$cell.cdl || exit 1; done
	$(PY) -m sarail.layout $(CELLS) --out $(BUILD)/gds
	$(PY) -m sarail.layout.lef $(CELLS) --gds $(BUILD)/gds --out $(BUILD)/lef

test: $(VENV)/installed
	$(PY) -m pytest -q -p no:cacheprovider

signoff:
	bash tools/signoff.sh signoff/sarail.toml

check: $(VENV)/installed
	$(STAGE) views $(MAKE) --no-print-directory built-views
	$(STAGE) pytest $(MAKE) --no-print-directory test
	$(STAGE) signoff $(MAKE) --no-print-directory signoff

clean:
	rm -rf $(BUILD)
