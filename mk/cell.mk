# cell.mk -- step 1: draw each cell of CELLS from its recipe.
#   make cells                      all CELLS
#   make $(BUILD)/dff_1/1_cell/dff_1.gds
.PHONY: cells
all: cells
cells: $(foreach c,$(CELLS),$(BUILD)/$(c)/1_cell/$(c).gds)

CELL_SRC := $(ROOT)/flow/1_cell.tcl $(ROOT)/scripts/ebb.tcl $(ROOT)/lib/ebb/ebb.tcl $(ROOT)/lib/ebb/template.tcl $(ROOT)/lib/ebb/cell.tcl $(wildcard $(ROOT)/cells/*.tcl)

define cell_rule
$(BUILD)/$(1)/1_cell/$(1).gds: $(CELL_SRC)
	@mkdir -p $$(dir $$@)
	CELL=$(1) EBB_BUILD=$(BUILD) $(MAGIC) $(ROOT)/flow/1_cell.tcl </dev/null > $$(dir $$@)/1_cell.log 2>&1 || { cat $$(dir $$@)/1_cell.log; exit 1; }
	@test -s $$@ || { echo "1_cell: $$@ was not written"; exit 1; }
endef
$(foreach c,$(CELLS),$(eval $(call cell_rule,$(c))))
