# mk/ci.mk -- targets of part ci (included by the top Makefile, which sets ROOT, BUILD, PDK_ROOT).
#   make setup        apt-get install the packages the project uses, check the tools on PATH
#                     (the same stages as `bash .ci/run setup`)
#   make unmet        print the unmet list (unmet/*.txt); a malformed line fails
#   make pdk-record   fingerprint $(PDK_ROOT) into $(BUILD)/ci/pdk.before
#   make pdk-check    fail if anything under $(PDK_ROOT) changed since pdk-record

.PHONY: setup unmet pdk-record pdk-check

setup:
	bash $(ROOT)/.ci/run setup

unmet:
	tclsh $(ROOT)/checks/unmet.tcl $(ROOT)/unmet

pdk-record:
	tclsh $(ROOT)/checks/pdk_unchanged.tcl record $(PDK_ROOT) $(BUILD)/ci/pdk.before

pdk-check:
	tclsh $(ROOT)/checks/pdk_unchanged.tcl check $(PDK_ROOT) $(BUILD)/ci/pdk.before
