# lvs.mk -- part `lvs`: extraction, LVS, parasitic netlist and functional gates.
#   make lvs    flow/3_lvs.tcl (Magic) + flow/3_lvs.netgen.tcl, judged by checks/lvs.tcl
#   make rc     flow/4_rc.tcl (Magic), judged by checks/rc.tcl
#   make func   flow/5_func.tcl (ngspice tt, ss + iverilog), judged by checks/func.tcl
# for every cell of CELLS.  Each gate writes its verdict to BUILD/CELL/<step>/<gate>.verdict
# only when it passes; a failing gate prints its verdict and stops make.
# The cell itself comes from the part `cell` (BUILD/CELL/1_cell/CELL.gds and .mag).

FUNC_CORNERS ?= tt ss
LVS_TCLSH ?= tclsh

.PHONY: lvs rc func
all: lvs rc func

# ebb_gate: run a check, keep its output in TARGET.tmp, keep TARGET only on PASS.
#   $(1) target, $(2) check command
define ebb_gate
	$(2) > $(1).tmp || { cat $(1).tmp; rm -f $(1).tmp; exit 1; }
	cat $(1).tmp
	mv $(1).tmp $(1)
endef

define EBB_LVS_RULES
$(BUILD)/$(1)/3_lvs/$(1).spice: $(BUILD)/$(1)/1_cell/$(1).gds $(ROOT)/lib/ebb/extract.tcl $(ROOT)/flow/3_lvs.tcl
	EBB_CELL=$(1) EBB_BUILD=$(BUILD) $(MAGIC) $(ROOT)/flow/3_lvs.tcl </dev/null

$(BUILD)/$(1)/3_lvs/$(1).lvs.out: $(BUILD)/$(1)/3_lvs/$(1).spice $(ROOT)/cells/$(1).spice $(ROOT)/flow/3_lvs.netgen.tcl
	$(LVS_TCLSH) $(ROOT)/flow/3_lvs.netgen.tcl $(1) -build $(BUILD)

$(BUILD)/$(1)/3_lvs/lvs.verdict: $(BUILD)/$(1)/3_lvs/$(1).lvs.out $(ROOT)/checks/lvs.tcl
	$(call ebb_gate,$$@,$(LVS_TCLSH) $(ROOT)/checks/lvs.tcl $(BUILD)/$(1)/3_lvs/$(1).lvs.out $(BUILD)/$(1)/3_lvs/$(1).spice $(ROOT)/cells/$(1).spice $(1))

$(BUILD)/$(1)/4_rc/$(1).rc.spice: $(BUILD)/$(1)/1_cell/$(1).gds $(ROOT)/lib/ebb/extract.tcl $(ROOT)/flow/4_rc.tcl
	EBB_CELL=$(1) EBB_BUILD=$(BUILD) $(MAGIC) $(ROOT)/flow/4_rc.tcl </dev/null

$(BUILD)/$(1)/4_rc/rc.verdict: $(BUILD)/$(1)/4_rc/$(1).rc.spice $(ROOT)/checks/rc.tcl
	$(call ebb_gate,$$@,$(LVS_TCLSH) $(ROOT)/checks/rc.tcl $(BUILD)/$(1)/4_rc/$(1).rc.spice $(BUILD)/$(1)/4_rc/$(1).c.spice $(1))

$(BUILD)/$(1)/5_func/func.verdict: $(BUILD)/$(1)/4_rc/$(1).rc.spice $(ROOT)/views/$(1).v $(ROOT)/tests/cases/func/$(1).stim $(ROOT)/flow/5_func.tcl $(ROOT)/checks/func.tcl
	-$(LVS_TCLSH) $(ROOT)/flow/5_func.tcl $(1) -build $(BUILD) -corners "$(FUNC_CORNERS)"
	$(call ebb_gate,$$@,$(LVS_TCLSH) $(ROOT)/checks/func.tcl $(BUILD)/$(1)/5_func $(ROOT)/tests/cases/func/$(1).stim $(FUNC_CORNERS))
endef

$(foreach c,$(CELLS),$(eval $(call EBB_LVS_RULES,$(c))))

lvs: $(foreach c,$(CELLS),$(BUILD)/$(c)/3_lvs/lvs.verdict)
rc: $(foreach c,$(CELLS),$(BUILD)/$(c)/4_rc/rc.verdict)
func: $(foreach c,$(CELLS),$(BUILD)/$(c)/5_func/func.verdict)
