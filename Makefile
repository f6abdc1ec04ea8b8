# ebb-scan top Makefile.
#   make          build and sign off the default cell set (CELLS), then the block
#   make test     the same, then every test (tests/build.test judges the build's exit code and each
#                 gate's verdict); ends with "N passed, N failed"
# Each part's targets live in mk/<part>.mk.

SHELL := /bin/bash
ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CELLS ?= dff_1
BUILD ?= $(ROOT)/build
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGIC_RC)

ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: it must name the folder that holds sky130A)
endif

.PHONY: all test
all:

include $(sort $(wildcard $(ROOT)/mk/*.mk))

# The build's exit code goes to $(BUILD)/make-all.rc, which tests/build.test judges (a failing build
# or gate is a failed test, not a line thrown away); then every test runs, the build's too.
test:
	@mkdir -p $(BUILD); rc=0; $(MAKE) -k all || rc=$$?; echo $$rc > $(BUILD)/make-all.rc
	tclsh $(ROOT)/tests/all.tcl
