# mk/xor.mk -- XOR gate (issue 2, sign-off gate 6).
#
#   make xor        every cell of CELLS: build/<cell>/9_xor/xor.rpt, verdict in build/<cell>/9_xor/verdict.txt
#   make xor-run XOR_CELL=name XOR_GDS=/abs/file.gds XOR_OUT=/abs/dir
#                   the same on any GDS (used by tests/xor.test); exits non-zero unless PASS
#
# flow/9_xor.py (KLayout) XORs diff, poly and met1 of the cell against every cell of the kit's GDS;
# checks/xor.tcl passes only if no kit cell is equal and every kit cell was compared.

XOR_KIT_GDS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
XOR_SOURCES = $(ROOT)/flow/9_xor.py $(ROOT)/checks/xor.tcl $(ROOT)/mk/xor.mk

.PHONY: xor xor-run
all: xor

xor: $(foreach c,$(CELLS),$(BUILD)/$(c)/9_xor/verdict.txt)

# one rule per cell (a pattern rule would not put the stem into both places of 1_cell/<cell>.gds)
define xor_rule
$(BUILD)/$(1)/9_xor/verdict.txt: $(BUILD)/$(1)/1_cell/$(1).gds $(XOR_SOURCES)
	@$$(MAKE) --no-print-directory -f $(ROOT)/Makefile xor-run XOR_CELL=$(1) XOR_GDS=$$< XOR_OUT=$$(@D)
endef
$(foreach c,$(CELLS),$(eval $(call xor_rule,$(c))))

xor-run:
	@test -n "$(XOR_CELL)" -a -n "$(XOR_GDS)" -a -n "$(XOR_OUT)" || \
	  { echo "xor-run: set XOR_CELL, XOR_GDS and XOR_OUT"; exit 2; }
	@rm -rf $(XOR_OUT); mkdir -p $(XOR_OUT)
	@klayout -b -r $(ROOT)/flow/9_xor.py -rd cell=$(XOR_CELL) -rd cell_gds=$(abspath $(XOR_GDS)) \
	  -rd kit_gds=$(XOR_KIT_GDS) -rd report=$(abspath $(XOR_OUT))/xor.rpt >$(XOR_OUT)/xor.log 2>&1; \
	  echo "xor $(XOR_CELL): klayout exit $$? (log $(XOR_OUT)/xor.log)"
	@tclsh $(ROOT)/checks/xor.tcl $(XOR_CELL) $(abspath $(XOR_OUT))/xor.rpt $(XOR_KIT_GDS) >$(XOR_OUT)/verdict.tmp; rc=$$?; \
	  cat $(XOR_OUT)/verdict.tmp; \
	  if [ $$rc -eq 0 ]; then mv $(XOR_OUT)/verdict.tmp $(XOR_OUT)/verdict.txt; \
	  else mv $(XOR_OUT)/verdict.tmp $(XOR_OUT)/verdict.fail; exit 1; fi
