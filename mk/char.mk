# char.mk -- part `char`: characterisation (sign-off gate 4), Liberty and Verilog-model views.
#   make char     for every cell of CELLS: flow/6_char.tcl runs ebb::sim (lib/ebb/sim.tcl) on the
#                 RC netlist BUILD/CELL/4_rc/CELL.rc.spice (made by part `lvs`; never a fallback),
#                 one ngspice process per corner, the corners in parallel (CHAR_JOBS at once).
#   Output: BUILD/CELL/6_char/<corner>.dict, BUILD/CELL/7_views/CELL__tt_025C_1v80.lib,
#           CELL__ss_100C_1v60.lib and CELL.v; BUILD/CELL/6_char/char.done when all were written.
CHAR_CORNERS ?= tt ss
CHAR_JOBS ?= 2
CHAR_SRC := $(ROOT)/lib/ebb/sim.tcl $(ROOT)/lib/ebb/liberty.tcl $(ROOT)/flow/6_char.tcl $(ROOT)/mk/char.mk

.PHONY: char
all: char

define char_rule
$(BUILD)/$(1)/6_char/char.done: $(BUILD)/$(1)/4_rc/$(1).rc.spice $(CHAR_SRC)
	@test -s $(BUILD)/$(1)/4_rc/$(1).rc.spice || { echo "char: $(BUILD)/$(1)/4_rc/$(1).rc.spice is missing or empty"; exit 1; }
	@rm -f $$@
	tclsh $(ROOT)/flow/6_char.tcl $(1) -corners "$(CHAR_CORNERS)" -jobs $(CHAR_JOBS) -build $(BUILD) \
	  -netlist $(BUILD)/$(1)/4_rc/$(1).rc.spice
	@touch $$@
endef
$(foreach c,$(CELLS),$(eval $(call char_rule,$(c))))

char: $(foreach c,$(CELLS),$(BUILD)/$(c)/6_char/char.done)
