CELLS ?= ovr_srdff_1
BUILD ?= build
OVRGEN = bin/ovrgen

.PHONY: all netlist layout inputs rows picture test signoff check clean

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

# one PNG per cell, drawn by KLayout with the kit's layer colours
picture: layout
	@test -n "$(PYTHON_EXE)" || { echo "make picture: PYTHON_EXE is not set" >&2; exit 1; }
	mkdir -p $(BUILD)/picture
	for cell in $(CELLS); do \
		$(PYTHON_EXE) layout/picture.py $(BUILD)/gds/$$cell.gds $(BUILD)/picture/$$cell.png \
			--layers $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp || exit 1; \
	done

test:
	tclsh tests/all.tcl

signoff: netlist layout
	signoff run signoff/ovrgen.toml

check: netlist layout inputs rows test signoff

clean:
	rm -rf $(BUILD)
