# Kotile routed block: make fragment
#
#   make block    route the OpenROAD block into build/block/ (6_final.odb, 6_final.gds)
#
# Included from the project Makefile after CELLS, or run on its own from the
# project root (make -f flow/block.mk block), when it reads the Makefile for
# its rules.
# OpenROAD-flow-scripts comes from $(FLOW_HOME); everything it writes goes
# under build/block/.

ifndef KOTILE_BLOCK_MK
KOTILE_BLOCK_MK := 1

ifeq ($(firstword $(MAKEFILE_LIST)),flow/block.mk)
include Makefile
endif

# Keep the including Makefile's default goal
block_previous_goal := $(.DEFAULT_GOAL)

BLOCK_DIR := build/block
BLOCK_WORK := $(abspath $(BLOCK_DIR))
BLOCK_RESULTS := $(BLOCK_DIR)/results/ihp-sg13g2/kotile_block/base
BLOCK_CORES ?= $(shell nproc)
BLOCK_SOURCES := flow/config.mk flow/kotile_block.v flow/kotile_block.sdc \
	flow/tapcell.tcl flow/padding.tcl flow/padding_check.tcl
BLOCK_VIEWS := $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef) build/lef/kotile_vias.lef \
	build/lib/kotile_typ_1p20V_25C.lib build/template.json

.PHONY: block

block: $(BLOCK_DIR)/6_final.odb $(BLOCK_DIR)/6_final.gds

# Run the flow from a clean work area
$(BLOCK_DIR)/6_final.odb $(BLOCK_DIR)/6_final.gds &: $(BLOCK_SOURCES) $(BLOCK_VIEWS)
	@test -n "$(FLOW_HOME)" || { echo "block: FLOW_HOME is not set (OpenROAD-flow-scripts' flow folder)"; exit 1; }
	@test -n "$(CELLS)" || { echo "block: no Kotile cells listed (CELLS)"; exit 1; }
	rm -rf $(BLOCK_DIR)
	mkdir -p $(BLOCK_DIR)
	@echo "block: ORFS on $(BLOCK_CORES) cores for $(CELLS)"
	@start=$$(date +%s); \
	{ $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/config.mk \
		WORK_HOME=$(BLOCK_WORK) FLOW_VARIANT=base NUM_CORES=$(BLOCK_CORES) \
		KOTILE_CELLS="$(CELLS)" 2>&1; echo $$? > $(BLOCK_DIR)/flow.status; } \
		| tee $(BLOCK_DIR)/flow.log | sed -u -n 's/^Running \(.*\), stage \(.*\)/block: \2 (\1)/p; s/^\(tapcell\|padding\): /block: &/p'; \
	status=$$(cat $(BLOCK_DIR)/flow.status); \
	echo "block: ORFS took $$(( $$(date +%s) - start )) s, exit $$status (log $(BLOCK_DIR)/flow.log)"; \
	if [ "$$status" != 0 ]; then tail -n 40 $(BLOCK_DIR)/flow.log; exit 1; fi
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_DIR)/

.DEFAULT_GOAL := $(block_previous_goal)

endif
