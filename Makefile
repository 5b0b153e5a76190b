CELLS ?= ovr_srdff_1
BUILD ?= build
OVRGEN = bin/ovrgen

.PHONY: all netlist layout inputs test signoff check clean

all: netlist

netlist:
	$(OVRGEN) netlist --build $(BUILD) $(CELLS)

# The router of the layout procedure does not wire every net of ovr_srdff_1
# yet, so the layout is not part of the default build.
layout: netlist
	$(OVRGEN) layout --build $(BUILD) $(CELLS)

inputs: netlist
	$(OVRGEN) check --build $(BUILD) $(CELLS)

test:
	tclsh tests/all.tcl

signoff: netlist
	signoff run signoff/ovrgen.toml

check: netlist inputs test signoff

clean:
	rm -rf $(BUILD)
