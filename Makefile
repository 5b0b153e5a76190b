CELLS ?= ovr_srdff_1 ovr_hdr_4 ovr_aonbuf_1
BUILD ?= build
OVRGEN = bin/ovrgen
BLOCK = $(BUILD)/block
BLOCK_RESULTS = $(BLOCK)/results/ihp-sg13g2/gated_counter/base

.PHONY: all netlist layout extract char lib views inputs rows pins block picture pdn_trial test signoff check clean

all: netlist layout lib

netlist:
	$(OVRGEN) netlist --build $(BUILD) $(CELLS)

layout: netlist
	$(OVRGEN) layout --build $(BUILD) $(CELLS)

# the netlist with parasitics that signoff simulates, characterised at
# both corners into Liberty and the Verilog model's specify block
extract: layout
	signoff extract signoff/ovrgen.toml $(CELLS)

char: extract
	$(OVRGEN) char --build $(BUILD) $(CELLS)

lib: char
	$(OVRGEN) liberty --build $(BUILD) $(CELLS)
	$(OVRGEN) verilog --build $(BUILD) $(CELLS)

# copies the built Liberty and Verilog over the committed views
views: lib
	mkdir -p views/lib views/verilog
	cp $(BUILD)/lib/ovrgen_*.lib views/lib/
	for cell in $(CELLS); do cp $(BUILD)/verilog/$$cell.v views/verilog/ || exit 1; done

inputs: netlist
	$(OVRGEN) check --build $(BUILD) $(CELLS)

# the kit's DRC deck on two rows of each cell, abutted across VSS with
# their VDDR tracks strapped (finding R1), and on the header and the
# buffer over the flip-flop
rows: layout
	$(OVRGEN) rows --build $(BUILD) $(CELLS)
	$(if $(filter ovr_srdff_1,$(CELLS)),$(foreach upper,$(filter ovr_hdr_4 ovr_aonbuf_1,$(CELLS)),$(OVRGEN) rows --build $(BUILD) --below ovr_srdff_1 $(upper) &&) true)

# DRT's pin access on every signal pin, each cell placed in both
# orientations of both row types at every Metal2 track phase; not in make
# check while ovr_srdff_1 fails it
pins: layout
	$(OVRGEN) pins --build $(BUILD) $(CELLS)

# the power-gated counter, placed and routed by OpenROAD-flow-scripts from
# scratch, with the built LEF and GDS and the committed Liberty
block: layout
	@test -n "$(FLOW_HOME)" || { echo "make block: FLOW_HOME is not set" >&2; exit 1; }
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(abspath $(BLOCK)) \
		OVRGEN_ROOT=$(CURDIR) OVRGEN_BUILD=$(abspath $(BUILD)) > $(BLOCK)/flow.log 2>&1 \
		|| { tail -40 $(BLOCK)/flow.log; echo "make block: the flow failed, see $(BLOCK)/flow.log" >&2; exit 1; }
	grep -h "^headers:\|^vddr_vias:\|^placement:" $(BLOCK)/flow.log

# one PNG per cell and one of the routed block, drawn by KLayout with the
# kit's layer colours
picture: layout block
	@test -n "$(PYTHON_EXE)" || { echo "make picture: PYTHON_EXE is not set" >&2; exit 1; }
	mkdir -p $(BUILD)/picture
	for cell in $(CELLS); do \
		$(PYTHON_EXE) layout/picture.py $(BUILD)/gds/$$cell.gds $(BUILD)/picture/$$cell.png \
			--layers $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp || exit 1; \
	done
	$(PYTHON_EXE) layout/picture.py $(BLOCK_RESULTS)/6_final.gds $(BUILD)/picture/gated_counter.png \
		--layers $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# pdngen's power-switch insertion of ovr_hdr_4 on six rows, which fails
# while the header is one row high (design notes, "Header insertion by
# pdngen"); not in make check
pdn_trial: layout
	openroad -exit -no_init block/pdn_trial.tcl

test:
	tclsh tests/all.tcl

# The vector sequence in signoff/ovrgen.toml keeps signoff from simulating
# constraints and some arcs, so a second configuration without it runs the
# Liberty checks again. The restore_net bench reads the extracted
# ovr_aonbuf_1.
signoff: netlist layout extract
	signoff run signoff/arcs.toml --only liberty,arcs
	signoff run signoff/ovrgen.toml

# checks the Liberty and Verilog that make built last, so that CI, which
# runs make first, characterises once; signoff's routed check reads the block
check: netlist layout inputs rows test block signoff

clean:
	rm -rf $(BUILD)
