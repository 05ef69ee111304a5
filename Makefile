PYTHON ?= python3
SETUP_STAMP := build/setup.stamp

.PHONY: all sizes netlist views layout tables signoff test setup clean
.NOTPARALLEL:

all: netlist layout signoff

# size the VGA from its specification, and refresh the committed sizes and netlist
sizes: setup
	$(PYTHON) -m tubrel.cli size design/vga.yaml --sizes design/vga.sizes.yaml --netlist cells/vga.spice

netlist: setup
	$(PYTHON) -m tubrel.cli netlist --output build/cells/vga.spice

# refresh the committed netlist after a change of sizes or templates
views: setup
	$(PYTHON) -m tubrel.cli netlist --output cells/vga.spice

layout: netlist
	$(PYTHON) -m tubrel.cli layout --netlist build/cells/vga.spice --output build/layout

# sweep every device at every corner into the committed tables
tables: setup
	$(PYTHON) -m tubrel.cli tables

signoff:
	signoff run signoff/vga.toml

test: setup
	$(PYTHON) -m pytest -q tests

# install again only after pyproject.toml changes or make clean
setup: $(SETUP_STAMP)

$(SETUP_STAMP): pyproject.toml
	$(PYTHON) -m pip install -e '.[test]'
	@mkdir -p $(@D)
	@touch $@

clean:
	rm -rf build
