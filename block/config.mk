# ORFS design configuration of the read-out block, read from the project root

export DESIGN_NAME = readout
export PLATFORM = sky130hd
export PLATFORM_DIR = build/block/platform/sky130hd

# already mapped, so Yosys is skipped
export SYNTH_NETLIST_FILES = block/readout.v
export SDC_FILE = block/readout.sdc

export ADDITIONAL_LEFS = lef/mw_mux2_1.lef lef/mw_einvp_1.lef lef/mw_inv_1.lef lef/mw_dicelatch_1.lef
export ADDITIONAL_LIBS = $(BLOCK_LIB)
export ADDITIONAL_GDS = build/gds/mw_mux2_1.gds build/gds/mw_einvp_1.gds build/gds/mw_inv_1.gds build/gds/mw_dicelatch_1.gds

# keep our cells and the shared bus out of the resizer's hands, but let CTS reach the latches
export POST_SYNTH_TCL = block/preserve.tcl
export PRE_CTS_TCL = block/cts_release.tcl
export POST_CTS_TCL = block/cts_keep.tcl
export DONT_USE_CELLS = sky130_fd_sc_hd__dlxtp_1

export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

export OR_SEED = 1
