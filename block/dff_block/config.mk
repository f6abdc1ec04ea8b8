# OpenROAD-flow-scripts design configuration of dff_block (platform sky130hd).
# mk/block.mk runs: make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=<this file> with
# EBB_BLOCK_DIR (this folder) and the dff_1 views EBB_DFF_LEF, EBB_SITE_LEF,
# EBB_DFF_LIB, EBB_DFF_GDS in the environment.
ifeq ($(strip $(EBB_BLOCK_DIR)),)
$(error EBB_BLOCK_DIR is not set (run the block through make block))
endif

export DESIGN_NAME     = dff_block
export DESIGN_NICKNAME = dff_block
export PLATFORM        = sky130hd

export VERILOG_FILES = $(EBB_BLOCK_DIR)/dff_block.v
export SDC_FILE      = $(EBB_BLOCK_DIR)/constraint.sdc

# The project's double-height flop: its site, its abstract, its tt Liberty, its layout.
export ADDITIONAL_LEFS  = $(EBB_SITE_LEF) $(EBB_DFF_LEF)
export ADDITIONAL_LIBS  = $(EBB_DFF_LIB)
export ADDITIONAL_GDS   = $(EBB_DFF_GDS)
export ADDITIONAL_SITES = ebbdbl

# Fixed floorplan: 14 unithd rows (7 double-height ebbdbl rows on the even ones).
export DIE_AREA  = 0 0 50.6 48.96
export CORE_AREA = 5.52 5.44 45.08 43.52
export PLACE_DENSITY = 0.45

# Double-height rail fix (see pdn.tcl): the ebbdbl rows are hidden while pdngen
# runs and put back, same origin and orientation, afterwards.
export PDN_TCL      = $(EBB_BLOCK_DIR)/pdn.tcl
export POST_PDN_TCL = $(EBB_BLOCK_DIR)/post_pdn.tcl

# The flow's own IR-drop step (final report) stops the flow before the GDS is written when a
# supply net is not connected; signoff_or.tcl runs the same connectivity check (check_power_grid
# on VDD and VSS) as an item of the block verdict instead, so that the GDS of a faulty grid is
# still written and LVS runs on it.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

export OR_SEED = 1
export SKIP_LAST_GASP = 1
