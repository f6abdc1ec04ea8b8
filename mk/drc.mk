# mk/drc.mk -- DRC gate (issue 2, sign-off gate 1; contexts of issue 5, item 4).
#
#   make drc        every cell of CELLS: build/<cell>/2_drc/, verdict in build/<cell>/2_drc/verdict.txt
#   make drc-run DRC_CELL=name DRC_GDS=/abs/file.gds DRC_OUT=/abs/dir
#                   the same steps on any GDS (used by tests/drc.test); exits non-zero unless PASS
#
# Steps (each tool's exit code is kept in a .rc file and judged by checks/drc.tcl, so a tool that is
# missing or crashes leaves a missing report or a non-zero code, and the verdict fails):
#   1. Magic, flow/2_drc.tcl: reads the cell's GDS, checks that the cell is in it with its content,
#      builds each context (flow/2_drc_contexts.tcl), writes it as GDS, runs drc(full) on a flattened copy.
#      Contexts (DRC_CONTEXTS, the names of flow/2_drc_contexts.tcl; checks/drc.tcl holds its own list):
#      tap, array, self-h (the cell beside a copy of itself, every pair of orientations), self-v (the
#      cell below a copy of itself, every pair of orientations).
#   2. KLayout, flow/2_drc_klayout.py (one run for every context): per context, rebuilds the context from
#      the cell's own GDS and the kit's GDS at Magic's placements and writes one flattened cell.
#   3. KLayout, the kit's deck sky130A_mr.drc with feol, beol and offgrid set, absolute report path, one thread.
#   4. tclsh checks/drc.tcl: the verdict.

DRC_CONTEXTS := tap array self-h self-v
DRC_KIT_GDS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
DRC_DECK = $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
DRC_SOURCES = $(ROOT)/flow/2_drc.tcl $(ROOT)/flow/2_drc_contexts.tcl $(ROOT)/flow/2_drc_klayout.py \
              $(ROOT)/checks/drc.tcl $(ROOT)/mk/drc.mk

.PHONY: drc drc-run
all: drc

drc: $(foreach c,$(CELLS),$(BUILD)/$(c)/2_drc/verdict.txt)

# one rule per cell (a pattern rule would not put the stem into both places of 1_cell/<cell>.gds)
define drc_rule
$(BUILD)/$(1)/2_drc/verdict.txt: $(BUILD)/$(1)/1_cell/$(1).gds $(DRC_SOURCES)
	@$$(MAKE) --no-print-directory -f $(ROOT)/Makefile drc-run DRC_CELL=$(1) DRC_GDS=$$< DRC_OUT=$$(@D)
endef
$(foreach c,$(CELLS),$(eval $(call drc_rule,$(c))))

drc-run:
	@test -n "$(DRC_CELL)" -a -n "$(DRC_GDS)" -a -n "$(DRC_OUT)" || \
	  { echo "drc-run: set DRC_CELL, DRC_GDS and DRC_OUT"; exit 2; }
	@rm -rf $(DRC_OUT); mkdir -p $(DRC_OUT)
	@cd $(DRC_OUT) && EBB_DRC_CELL=$(DRC_CELL) EBB_DRC_GDS=$(abspath $(DRC_GDS)) EBB_DRC_OUT=$(abspath $(DRC_OUT)) \
	  $(MAGIC) $(ROOT)/flow/2_drc.tcl </dev/null >magic.log 2>&1; echo $$? >magic.rc; \
	  echo "drc $(DRC_CELL): magic exit $$(cat magic.rc) (log $(DRC_OUT)/magic.log)"
	@cd $(DRC_OUT) && klayout -b -r $(ROOT)/flow/2_drc_klayout.py -rd contexts="$(DRC_CONTEXTS)" \
	    -rd ctx_dir=$(abspath $(DRC_OUT)) -rd cell=$(DRC_CELL) -rd cell_gds=$(abspath $(DRC_GDS)) \
	    -rd kit_gds=$(DRC_KIT_GDS) >flat.log 2>&1; \
	  frc=$$?; \
	  for ctx in $(DRC_CONTEXTS); do \
	    if [ $$frc -eq 0 ]; then \
	      klayout -b -r $(DRC_DECK) -rd input=$(abspath $(DRC_OUT))/$$ctx.flat.gds \
	        -rd top_cell=$(DRC_CELL)__ctx_$${ctx}_flat -rd report=$(abspath $(DRC_OUT))/$$ctx.klayout.lyrdb \
	        -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 >$$ctx.klayout.log 2>&1; \
	      echo $$? >$$ctx.klayout.rc; \
	    else echo "flatten step exited $$frc" >$$ctx.klayout.rc; fi; \
	    echo "drc $(DRC_CELL) $$ctx: flatten exit $$frc, deck exit $$(cat $$ctx.klayout.rc)"; \
	  done
	@tclsh $(ROOT)/checks/drc.tcl $(DRC_CELL) $(DRC_OUT) >$(DRC_OUT)/verdict.tmp; rc=$$?; \
	  cat $(DRC_OUT)/verdict.tmp; \
	  if [ $$rc -eq 0 ]; then mv $(DRC_OUT)/verdict.tmp $(DRC_OUT)/verdict.txt; \
	  else mv $(DRC_OUT)/verdict.tmp $(DRC_OUT)/verdict.fail; exit 1; fi
