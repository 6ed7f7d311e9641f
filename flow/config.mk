# Kotile routed block: ORFS design configuration
#
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG (flow/block.mk runs it).
# The kit's ihp-sg13g2 platform of OpenROAD-flow-scripts, plus Kotile's LEF,
# Liberty and GDS from build/.

export DESIGN_NAME = kotile_block
export PLATFORM = ihp-sg13g2

KOTILE_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

# Name the Kotile cells and their views
ifeq ($(strip $(KOTILE_CELLS)),)
  $(error KOTILE_CELLS is empty; flow/block.mk passes the Makefile's CELLS)
endif
export KOTILE_CELLS
export KOTILE_TEMPLATE = $(KOTILE_ROOT)/build/template.json

export VERILOG_FILES = $(KOTILE_ROOT)/flow/kotile_block.v
export SDC_FILE = $(KOTILE_ROOT)/flow/kotile_block.sdc

# The bus-pin via first, then every cell
export ADDITIONAL_LEFS = $(KOTILE_ROOT)/build/lef/kotile_vias.lef \
	$(foreach cell,$(KOTILE_CELLS),$(KOTILE_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(KOTILE_CELLS),$(KOTILE_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(KOTILE_ROOT)/build/lib/kotile_typ_1p20V_25C.lib
# The platform reads its typical list, not ADDITIONAL_LIBS
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)

# Keep Kotile cells out of synthesis and repair
export DONT_USE_CELLS += $(KOTILE_CELLS)

# Size the die for the platform's power ring
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35

# Place a small block without timing or routability passes
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# Place slice_tap columns and pad Kotile cells (design review, DR-7)
export TAPCELL_TCL = $(KOTILE_ROOT)/flow/tapcell.tcl
export PRE_DETAIL_PLACE_TCL = $(KOTILE_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(KOTILE_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(KOTILE_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(KOTILE_ROOT)/flow/padding.tcl
export PRE_FILLCELL_TCL = $(KOTILE_ROOT)/flow/padding_check.tcl

# Fill with kit fill cells only; decap cells break M1.b beside Kotile pins
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Land vias inside Kotile's Metal3 pins
# The slice-bus stripes are 0.20 um wide at 0.21 um spacing, so a via whose
# enclosure bulges out of its stripe breaks M3.b; kotile_vias.lef holds one
# that does not.
export VIA_IN_PIN_MIN_LAYER = Metal3
export VIA_IN_PIN_MAX_LAYER = Metal3
