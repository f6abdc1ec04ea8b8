# views.mk -- part `views`: the views of each cell (step 7) and their checks (step 8, sign-off gate 5).
#   make views       flow/7_views.tcl (Magic, ebb::views): BUILD/CELL/7_views/{CELL.lef, ebb_site.lef,
#                    CELL.cdl}; it fails when the Liberty files or the Verilog model of part `char`
#                    (BUILD/CELL/7_views/CELL__<corner>.lib, CELL.v, made by `make char`) are missing.
#   make viewcheck   flow/8_viewcheck.tcl: committed views/ against the regenerated ones, LEF pins against
#                    the layout's pin shapes, the independent bench (tests/bench/) on the RC netlist against
#                    the committed Liberty; verdict in BUILD/CELL/8_viewcheck/verdict.txt.
#   make report      reports/CELL.md (flow/8_report.tcl): the first table from the committed Liberty and the
#                    kit's; the same-bench table only from the committed result file reports/fair_CELL_tt.dict
#                    (a missing or garbled one fails it); for FAIR_CELL it also writes unmet/report.txt (the
#                    targets of issue 5 not met, and tau).
# for every cell of CELLS.
#   make report-fair flow/8_fair.tcl: FAIR_CELL (dff_1) drawn from the current sources and the kit's
#                    FAIR_KITCELL (sky130_fd_sc_hd__dfxtp_1, from its own .mag, read only), both through
#                    ebb::extract -rc, checks/rc.tcl and ebb::sim at tt in one run (folder BUILD/fair; the two
#                    characterisations FAIR_JOBS at once, 1 or 2, one ngspice thread each); writes
#                    reports/fair_FAIR_CELL_tt.dict (commit it), then runs `make report`. It refuses to start
#                    when the code that makes the figures has uncommitted changes. Several minutes: it is not
#                    part of `all`, and CI does not run it.

VIEWS_SRC := $(ROOT)/lib/ebb/views.tcl $(ROOT)/flow/7_views.tcl $(ROOT)/mk/views.mk
VIEWCHECK_SRC := $(ROOT)/flow/8_viewcheck.tcl $(ROOT)/flow/8_viewcheck_pins.py $(ROOT)/checks/viewcheck.tcl \
                 $(ROOT)/tests/bench/bench.tcl $(ROOT)/mk/views.mk
VIEWS_CORNERS := tt_025C_1v80 ss_100C_1v60

FAIR_CELL ?= dff_1
FAIR_KITCELL ?= sky130_fd_sc_hd__dfxtp_1
FAIR_JOBS ?= 2

.PHONY: views viewcheck report report-fair
all: views viewcheck

define views_rule
$(BUILD)/$(1)/7_views/$(1).lef: $(BUILD)/$(1)/1_cell/$(1).gds $(BUILD)/$(1)/6_char/char.done $(ROOT)/cells/$(1).spice $(VIEWS_SRC)
	@mkdir -p $(BUILD)/$(1)/7_views
	CELL=$(1) EBB_BUILD=$(BUILD) $(MAGIC) $(ROOT)/flow/7_views.tcl </dev/null > $(BUILD)/$(1)/7_views/7_views.log 2>&1 \
	  || { cat $(BUILD)/$(1)/7_views/7_views.log; rm -f $$@; exit 1; }
	@test -s $$@ || { echo "7_views: $$@ was not written"; exit 1; }

$(BUILD)/$(1)/8_viewcheck/verdict.txt: $(BUILD)/$(1)/7_views/$(1).lef $(BUILD)/$(1)/4_rc/$(1).rc.spice \
    $(wildcard $(ROOT)/views/$(1).* $(ROOT)/views/$(1)__*.lib $(ROOT)/views/ebb_site.lef) $(VIEWCHECK_SRC)
	@rm -f $$@
	EBB_BUILD=$(BUILD) tclsh $(ROOT)/flow/8_viewcheck.tcl $(1) || { rm -f $$@; exit 1; }
endef
$(foreach c,$(CELLS),$(eval $(call views_rule,$(c))))

views: $(foreach c,$(CELLS),$(BUILD)/$(c)/7_views/$(c).lef)
viewcheck: $(foreach c,$(CELLS),$(BUILD)/$(c)/8_viewcheck/verdict.txt)

report:
	$(foreach c,$(CELLS),EBB_BUILD=$(BUILD) tclsh $(ROOT)/flow/8_report.tcl $(c) -out $(ROOT)/reports/$(c).md \
	  $(if $(filter $(c),$(FAIR_CELL)),-unmet $(ROOT)/unmet/report.txt) &&) true

report-fair:
	EBB_BUILD=$(BUILD) tclsh $(ROOT)/flow/8_fair.tcl $(FAIR_CELL) -kitcell $(FAIR_KITCELL) -jobs $(FAIR_JOBS)
	$(MAKE) -f $(ROOT)/Makefile BUILD=$(BUILD) report
