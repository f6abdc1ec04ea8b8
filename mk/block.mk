# mk/block.mk -- part `block`: the routed block dff_block (issue 2, sign-off gate 7).
#
#   make block      Yosys + OpenROAD (OpenROAD-flow-scripts, platform sky130hd) route dff_block,
#                   whose flops are all dff_1; then the sign-off: placement check, OpenSTA at tt,
#                   KLayout's sky130A_mr.drc and Magic's drc(full) on the merged GDS, Magic
#                   extraction + netgen LVS; block/check_spec.tcl compares the SDC and the corner-RC
#                   pairs that STA used with block/dff_block/spec.yaml.  Output in $(BUILD)/block/, verdict in
#                   $(BUILD)/block/verdict.txt (verdict.fail on a miss, and make fails).
#   make block-run BLOCK_OUT=/abs/dir   the same into another folder (used by tests/block.test)
#
# The dff_1 views it reads (override on the command line to point elsewhere):
#   EBB_SITE_LEF, EBB_DFF_LEF, EBB_DFF_LIB   committed copies in views/ (gate 5 keeps them equal to
#                                            the regenerated ones)
#   EBB_DFF_GDS     $(BUILD)/dff_1/1_cell/dff_1.gds (made by part cell: `make cells`)
#   EBB_DFF_SPICE   cells/dff_1.spice, the hand-written schematic (LVS reference)
# $(BLOCK_OUT)/inputs.txt names the views a run used (tests/block.test reruns a patched copy with them).
# Each tool's exit code is kept in a .rc file and judged by block/check_block.tcl, so a missing
# tool, a crash or a missing report fails the verdict.

FLOW_HOME ?= /opt/orfs/flow
BLOCK_SRC := $(ROOT)/block/dff_block
BLOCK_TOP := dff_block
BLOCK_OUT ?= $(BUILD)/block
EBB_SITE_LEF ?= $(ROOT)/views/ebb_site.lef
EBB_DFF_LEF ?= $(ROOT)/views/dff_1.lef
EBB_DFF_LIB ?= $(ROOT)/views/dff_1__tt_025C_1v80.lib
EBB_DFF_GDS ?= $(BUILD)/dff_1/1_cell/dff_1.gds
EBB_DFF_SPICE ?= $(ROOT)/cells/dff_1.spice
BLOCK_KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# LVS reference of the kit cells: the kit's SPICE cell netlist.  The kit's CDL
# (cdl/sky130_fd_sc_hd.cdl) names its devices nfet_01v8 / pfet_01v8_hvt, Magic's extraction names them
# sky130_fd_pr__nfet_01v8 / ..._hvt, and netgen then fails every kit cell (tried here; unmet/block.txt).
BLOCK_KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
BLOCK_NETGEN_SETUP = $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
BLOCK_DECK = $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
BLOCK_RCX = $(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
# The flow's threads: the machine's cores, at most 4 (the machine is shared).
BLOCK_CORES ?= $(shell n=$$(nproc 2>/dev/null || echo 1); [ $$n -gt 4 ] && n=4; echo $$n)
# The number of dff_1 instances that the block's source writes out.
BLOCK_NDFF = $(shell grep -cE '^\s*dff_1\s+[A-Za-z_]' $(BLOCK_SRC)/dff_block.v)

BLOCK_SOURCES = $(wildcard $(BLOCK_SRC)/*) $(ROOT)/block/check_block.tcl $(ROOT)/mk/block.mk
BLOCK_VIEWS = $(EBB_SITE_LEF) $(EBB_DFF_LEF) $(EBB_DFF_LIB) $(EBB_DFF_GDS) $(EBB_DFF_SPICE)

.PHONY: block block-run
all: block

# block reruns every time (about 1.5 minutes): a verdict left by a run with other views (EBB_* given
# on the command line) is never taken for this run's.
block: $(BLOCK_VIEWS) $(BLOCK_SOURCES)
	@$(MAKE) --no-print-directory -f $(ROOT)/Makefile block-run BLOCK_OUT=$(BUILD)/block

block-run: $(BLOCK_VIEWS)
	@test -n "$(BLOCK_OUT)" || { echo "block-run: set BLOCK_OUT"; exit 2; }
	@test -d "$(FLOW_HOME)/platforms/sky130hd" || { echo "block: FLOW_HOME=$(FLOW_HOME) has no platforms/sky130hd"; exit 2; }
	@for f in $(BLOCK_VIEWS) $(BLOCK_KIT_LIB) $(BLOCK_KIT_SPICE) $(BLOCK_NETGEN_SETUP) $(BLOCK_DECK) $(BLOCK_RCX); do \
	  test -s $$f || { echo "block: missing input $$f"; exit 2; }; done
	@rm -rf $(BLOCK_OUT); mkdir -p $(BLOCK_OUT)/orfs $(BLOCK_OUT)/signoff $(BLOCK_OUT)/drc $(BLOCK_OUT)/lvs
	@printf 'EBB_SITE_LEF=%s\nEBB_DFF_LEF=%s\nEBB_DFF_LIB=%s\nEBB_DFF_GDS=%s\nEBB_DFF_SPICE=%s\n' \
	  $(abspath $(EBB_SITE_LEF)) $(abspath $(EBB_DFF_LEF)) $(abspath $(EBB_DFF_LIB)) $(abspath $(EBB_DFF_GDS)) \
	  $(abspath $(EBB_DFF_SPICE)) >$(BLOCK_OUT)/inputs.txt
	@echo "block: OpenROAD-flow-scripts, $(BLOCK_CORES) threads (log $(BLOCK_OUT)/orfs/flow.log)"
	@cd $(BLOCK_OUT)/orfs && env TMPDIR=/tmp EBB_BLOCK_DIR=$(BLOCK_SRC) \
	  EBB_SITE_LEF=$(abspath $(EBB_SITE_LEF)) EBB_DFF_LEF=$(abspath $(EBB_DFF_LEF)) \
	  EBB_DFF_LIB=$(abspath $(EBB_DFF_LIB)) EBB_DFF_GDS=$(abspath $(EBB_DFF_GDS)) \
	  $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(BLOCK_SRC)/config.mk \
	    FLOW_HOME=$(FLOW_HOME) WORK_HOME=$(BLOCK_OUT)/orfs NUM_CORES=$(BLOCK_CORES) >flow.log 2>&1; \
	  echo $$? >$(BLOCK_OUT)/orfs.rc; echo "block: flow exit $$(cat $(BLOCK_OUT)/orfs.rc)"
	@cd $(BLOCK_OUT)/signoff && env EBB_ODB=$(BLOCK_OUT)/orfs/results/sky130hd/$(BLOCK_TOP)/base/6_final.odb \
	  EBB_OUT=$(BLOCK_OUT)/signoff EBB_RCX=$(BLOCK_RCX) \
	  openroad -exit -no_init -no_splash $(BLOCK_SRC)/signoff_or.tcl >openroad.log 2>&1; \
	  echo $$? >openroad.rc; echo "block: openroad sign-off exit $$(cat openroad.rc)"
	@cd $(BLOCK_OUT)/signoff && env EBB_KIT_LIB=$(BLOCK_KIT_LIB) EBB_DFF_LIB=$(abspath $(EBB_DFF_LIB)) \
	  EBB_NETLIST=$(BLOCK_OUT)/orfs/results/sky130hd/$(BLOCK_TOP)/base/6_final.v \
	  EBB_SDC=$(BLOCK_SRC)/constraint.sdc EBB_SPEF=$(BLOCK_OUT)/signoff/$(BLOCK_TOP).spef EBB_OUT=$(BLOCK_OUT)/signoff \
	  sta -no_init -no_splash -exit $(BLOCK_SRC)/sta.tcl >sta.log 2>&1; \
	  echo $$? >sta.rc; echo "block: sta exit $$(cat sta.rc)"
	@cd $(BLOCK_OUT)/signoff && tclsh $(ROOT)/block/check_spec.tcl $(BLOCK_SRC)/spec.yaml $(BLOCK_SRC)/constraint.sdc \
	  $(BLOCK_OUT)/signoff/sta.rpt $(BLOCK_OUT)/signoff/rcx.rpt >spec.rpt 2>&1; \
	  echo $$? >spec.rc; echo "block: spec check exit $$(cat spec.rc)"
	@cd $(BLOCK_OUT)/drc && klayout -b -r $(BLOCK_SRC)/merge_prep.py \
	  -rd merged=$(BLOCK_OUT)/orfs/results/sky130hd/$(BLOCK_TOP)/base/6_final.gds -rd top=$(BLOCK_TOP) \
	  -rd dff_gds=$(abspath $(EBB_DFF_GDS)) -rd out=$(BLOCK_OUT)/drc/$(BLOCK_TOP).signoff.gds \
	  -rd report=$(BLOCK_OUT)/drc/merge.rpt >merge.log 2>&1; \
	  echo $$? >merge.rc; echo "block: merge check exit $$(cat merge.rc)"
	@cd $(BLOCK_OUT)/drc && klayout -b -r $(BLOCK_DECK) -rd input=$(BLOCK_OUT)/drc/$(BLOCK_TOP).signoff.gds \
	  -rd top_cell=$(BLOCK_TOP) -rd report=$(BLOCK_OUT)/drc/klayout.lyrdb \
	  -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 >klayout.log 2>&1; \
	  echo $$? >klayout.rc; echo "block: KLayout DRC exit $$(cat klayout.rc)"
	@cd $(BLOCK_OUT)/drc && env EBB_GDS=$(BLOCK_OUT)/drc/$(BLOCK_TOP).signoff.gds EBB_TOP=$(BLOCK_TOP) \
	  EBB_OUT=$(BLOCK_OUT)/drc $(MAGIC) $(BLOCK_SRC)/magic_drc.tcl </dev/null >magic.log 2>&1; \
	  echo $$? >magic.rc; echo "block: Magic DRC exit $$(cat magic.rc)"
	@cd $(BLOCK_OUT)/lvs && env EBB_GDS=$(BLOCK_OUT)/drc/$(BLOCK_TOP).signoff.gds EBB_TOP=$(BLOCK_TOP) \
	  EBB_OUT=$(BLOCK_OUT)/lvs $(MAGIC) $(BLOCK_SRC)/magic_ext.tcl </dev/null >magic.log 2>&1; \
	  echo $$? >magic.rc; echo "block: Magic extraction exit $$(cat magic.rc)"
	@cd $(BLOCK_OUT)/lvs && env EBB_LAYOUT=$(BLOCK_OUT)/lvs/$(BLOCK_TOP).spice EBB_KIT_SPICE=$(BLOCK_KIT_SPICE) \
	  EBB_DFF_SPICE=$(abspath $(EBB_DFF_SPICE)) EBB_PWR_V=$(BLOCK_OUT)/signoff/$(BLOCK_TOP).pwr.v \
	  EBB_SETUP=$(BLOCK_NETGEN_SETUP) EBB_REPORT=$(BLOCK_OUT)/lvs/lvs.rpt \
	  netgen -batch source $(BLOCK_SRC)/netgen_lvs.tcl >netgen.log 2>&1; \
	  echo $$? >netgen.rc; echo "block: netgen exit $$(cat netgen.rc)"
	@tclsh $(ROOT)/block/check_block.tcl all $(BLOCK_OUT) $(BLOCK_TOP) $(BLOCK_NDFF) $(BLOCK_KIT_LIB) \
	  $(BLOCK_SRC)/dff_block.v ebbdbl >$(BLOCK_OUT)/verdict.tmp; rc=$$?; \
	  cat $(BLOCK_OUT)/verdict.tmp; \
	  if [ $$rc -eq 0 ]; then mv $(BLOCK_OUT)/verdict.tmp $(BLOCK_OUT)/verdict.txt; \
	  else mv $(BLOCK_OUT)/verdict.tmp $(BLOCK_OUT)/verdict.fail; exit 1; fi
