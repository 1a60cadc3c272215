# make block: place and route the read-out block with OpenROAD flow scripts

BLOCK_LIB := build/lib/mosaic_warden__tt_025C_1v80.lib
BLOCK_CELLS := mw_mux2_1 mw_einvp_1 mw_inv_1 mw_dicelatch_1
BLOCK_DIR := build/block

BLOCK_INPUTS = $(wildcard block/*.v block/*.sdc block/*.tcl) block/config.mk \
	$(BLOCK_CELLS:%=lef/%.lef) $(BLOCK_CELLS:%=build/gds/%.gds) $(BLOCK_LIB)

# FLOW_HOME is read-only, so every folder the flow writes is moved under build/block.
BLOCK_FLOW = TMPDIR=/tmp $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=block/config.mk BLOCK_LIB=$(BLOCK_LIB) NUM_CORES=$(shell nproc) \
	WORK_HOME=$(BLOCK_DIR) RESULTS_DIR=$(BLOCK_DIR)/results LOG_DIR=$(BLOCK_DIR)/logs \
	REPORTS_DIR=$(BLOCK_DIR)/reports OBJECTS_DIR=$(BLOCK_DIR)/objects

.PHONY: block block-check

block: $(BLOCK_DIR)/6_final.odb $(BLOCK_DIR)/6_final.gds

block-check:
	@test -f $(BLOCK_LIB) || { echo "make block: $(BLOCK_LIB) is missing; the characteriser writes it" >&2; exit 1; }
	@test -f "$(FLOW_HOME)/Makefile" || { echo "make block: no flow Makefile in FLOW_HOME ($(FLOW_HOME))" >&2; exit 1; }

# The flow starts from an empty folder every time, because it does not track its own settings.
$(BLOCK_DIR)/6_final.odb $(BLOCK_DIR)/6_final.gds &: $(BLOCK_INPUTS) | block-check
	rm -rf $(BLOCK_DIR)
	mkdir -p $(BLOCK_DIR)/platform
	cp -rL $(FLOW_HOME)/platforms/sky130hd $(BLOCK_DIR)/platform/
	$(BLOCK_FLOW) finish
	cp $(BLOCK_DIR)/results/6_final.odb $(BLOCK_DIR)/results/6_final.gds $(BLOCK_DIR)/
