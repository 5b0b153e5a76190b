# ORFS design configuration; OVRGEN_ROOT is the repository, given by the
# top-level Makefile.
export DESIGN_NAME = gated_counter
export DESIGN_NICKNAME = gated_counter
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(OVRGEN_ROOT)/block/gated_counter.v
export SDC_FILE = $(OVRGEN_ROOT)/block/gated_counter.sdc

# OVRGEN CELLS
OVRGEN_CELLS = ovr_srdff_1 ovr_hdr_4 ovr_aonbuf_1
export ADDITIONAL_LEFS = $(foreach cell,$(OVRGEN_CELLS),$(OVRGEN_BUILD)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(OVRGEN_CELLS),$(OVRGEN_BUILD)/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(OVRGEN_ROOT)/views/lib/ovrgen_typ_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS = $(OVRGEN_ROOT)/views/lib/ovrgen_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(OVRGEN_ROOT)/views/lib/ovrgen_slow_1p08V_125C.lib

# Only the RTL and the header script place ovrgen cells.
export DONT_USE_CELLS = $(OVRGEN_CELLS)

# The fillers carry no Metal1 besides the rails, because fill goes in after
# detailed routing, and a decap's Metal1 then sat 0.145 from a router pad on
# its neighbour (M1.b in the kit deck).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# FLOORPLAN
# Eight rows of 190 sites; the VDD rail lines lie between rows 0-1, 2-3, 4-5 and 6-7.
export DIE_AREA = 0 0 110.4 52.92
export CORE_AREA = 9.6 11.34 100.8 41.58
export PLACE_DENSITY = 0.60

# The Metal3 VDDR rails run to the die edge, so no pin goes on the Metal3
# sides.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

export PRE_FLOORPLAN_TCL = $(OVRGEN_ROOT)/block/dont_touch.tcl
export POST_FLOORPLAN_TCL = $(OVRGEN_ROOT)/block/headers.tcl
export PDN_TCL = $(OVRGEN_ROOT)/block/pdn.tcl
export PRE_DETAIL_ROUTE_TCL = $(OVRGEN_ROOT)/block/vddr_vias.tcl

# The static IR analysis of the final report wants a supply fed from pins,
# and VDDV is fed only through the headers.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
