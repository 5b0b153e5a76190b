CELLS ?= ovr_srdff_1
BUILD ?= build
OVRGEN = bin/ovrgen

.PHONY: all netlist layout inputs rows test signoff check clean

all: netlist layout

netlist:
	$(OVRGEN) netlist --build $(BUILD) $(CELLS)

layout: netlist
	$(OVRGEN) layout --build $(BUILD) $(CELLS)

inputs: netlist
	$(OVRGEN) check --build $(BUILD) $(CELLS)

# the kit's DRC deck on two rows of each cell, abutted across VSS with
# their VDDR tracks strapped (finding R1)
rows: layout
	$(OVRGEN) rows --build $(BUILD) $(CELLS)

test:
	tclsh tests/all.tcl

signoff: netlist layout
	signoff run signoff/ovrgen.toml

check: netlist layout inputs rows test signoff

clean:
	rm -rf $(BUILD)
