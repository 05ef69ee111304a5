PYTHON ?= python3
VENV := .venv
SETUP_STAMP := build/setup.stamp

# The checkout's own environment goes ahead of the machine's on PATH, because the
# benches of signoff/vga.toml and the tests' subprocesses call python3 and tubrel by name.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all sizes search netlist views layout centroids tables signoff test setup clean
.NOTPARALLEL:
.DELETE_ON_ERROR:

all: netlist layout centroids signoff

# size the VGA from its specification, and refresh the committed sizes and netlist
sizes: setup
	$(VENV)/bin/python -m tubrel.cli size design/vga.yaml --sizes design/vga.sizes.yaml --netlist cells/vga.spice

# search the lengths and targets, write the chosen specification to build/size/search.yaml
# and the trade table and plot to build/size/search_trade.md and .png. Two passes, as the
# committed design took (doc/sizing.md, section The search).
search: setup
	$(VENV)/bin/python -m tubrel.cli size design/vga.yaml --search --passes 2 --output build/size/search.yaml --trade build/size/search_trade

netlist: setup
	$(VENV)/bin/python -m tubrel.cli netlist --output build/cells/vga.spice

# refresh the committed netlist after a change of sizes or templates
views: setup
	$(VENV)/bin/python -m tubrel.cli netlist --output cells/vga.spice

# the layout, and the substrate ring round each OTA cell
layout: netlist
	$(VENV)/bin/python -m tubrel.cli layout --netlist build/cells/vga.spice --output build/layout
	$(VENV)/bin/python -m tubrel.cli check-rings build/layout/vga.gds

# each matched group's common centre in the OTA cells, read from the GDS
centroids: layout
	$(VENV)/bin/python -m tubrel.cli centroids build/layout/vga.gds build/cells/vga.spice

# sweep every device at every corner into the committed tables, or with FINGER=1 (um)
# sweep that finger width of every device into build/tables
tables: setup
	$(VENV)/bin/python -m tubrel.cli tables $(if $(FINGER),--finger $(FINGER))

signoff: setup
	signoff run signoff/vga.toml

test: setup
	$(VENV)/bin/python -m pytest -q tests

# install again only after pyproject.toml changes, make clean or a new .venv
setup: $(SETUP_STAMP)

$(SETUP_STAMP): pyproject.toml $(VENV)/pyvenv.cfg
	$(VENV)/bin/python -m pip install -e '.[test]'
	@mkdir -p $(@D)
	@touch $@

# The environment is made once and kept by make clean. A half-made one is removed
# first, so that $(PYTHON) is looked up on the machine's PATH and not in .venv/bin.
$(VENV)/pyvenv.cfg:
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)

clean:
	rm -rf build
