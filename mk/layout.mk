# mk/layout.mk -- reports/dff_1_layout.md: dff_1's width from the planner and the sizes tried
# (flow/8_layout.tcl; checked by tests/layout.test).
.PHONY: report-layout
report-layout:
	tclsh $(ROOT)/flow/8_layout.tcl -out $(ROOT)/reports/dff_1_layout.md
