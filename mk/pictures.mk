# mk/pictures.mk -- part `pictures`: PNG pictures of the cells and of the routed block (issue 5, item 5).
#
#   make pictures   $(BUILD)/pictures/<cell>.png for every cell of CELLS (from $(BUILD)/<cell>/1_cell/<cell>.gds,
#                   top cell <cell>; the GDS files are made first, as for `make cells`), and
#                   $(BUILD)/pictures/$(BLOCK_TOP).png of the routed block from the merged GDS that `make block`
#                   writes (ORFS's 6_final.gds under $(BUILD)/block, top cell $(BLOCK_TOP), see mk/block.mk).
#                   The block is not routed here: with no block GDS its picture is left out (an old one is
#                   removed) and a message says to run `make block` first.
#
# flow/10_pictures.py draws each picture with KLayout in batch (klayout -zz, pya.LayoutView) and the kit's
# layer properties file; it fails when a GDS is missing, empty or garbled, when the cell is absent or
# empty, or when the picture holds too few colours. `make pictures` exits non-zero when any picture of
# a cell (or of an existing block GDS) is not written or is empty. Not part of `make all`; pictures are
# not committed (build/ is git-ignored).
#
# Overrides: PICTURES_WIDTH (pixels, default 1600), PICTURES_LYP, PICTURES_BLOCK_GDS, PICTURES_BLOCK_TOP.

PICTURES_DIR = $(BUILD)/pictures
PICTURES_SCRIPT = $(ROOT)/flow/10_pictures.py
PICTURES_LYP ?= $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
PICTURES_WIDTH ?= 1600
PICTURES_BLOCK_TOP ?= $(BLOCK_TOP)
PICTURES_BLOCK_GDS ?= $(BUILD)/block/orfs/results/sky130hd/$(PICTURES_BLOCK_TOP)/base/6_final.gds
PICTURES_CELL_GDS = $(foreach c,$(CELLS),$(BUILD)/$(c)/1_cell/$(c).gds)

# pictures_one GDS TOP PNG: draw one picture; a missing or empty PNG afterwards fails
pictures_one = klayout -zz -r $(PICTURES_SCRIPT) -rd gds=$(1) -rd top=$(2) -rd lyp=$(PICTURES_LYP) \
	  -rd out=$(3) -rd width=$(PICTURES_WIDTH) || fail=1; \
	  test -s $(3) || { echo "pictures: $(3) was not written"; fail=1; }

.PHONY: pictures
pictures: $(PICTURES_CELL_GDS)
	@test -n "$(CELLS)" || { echo "pictures: CELLS is empty"; exit 2; }
	@test -s "$(PICTURES_LYP)" || { echo "pictures: the kit's layer properties file $(PICTURES_LYP) is missing"; exit 2; }
	@test -n "$(PICTURES_BLOCK_TOP)" || { echo "pictures: PICTURES_BLOCK_TOP (BLOCK_TOP of mk/block.mk) is empty"; exit 2; }
	@mkdir -p $(PICTURES_DIR)
	@fail=0; \
	for c in $(CELLS); do \
	  rm -f $(PICTURES_DIR)/$$c.png; \
	  $(call pictures_one,$(BUILD)/$$c/1_cell/$$c.gds,$$c,$(PICTURES_DIR)/$$c.png); \
	done; \
	rm -f $(PICTURES_DIR)/$(PICTURES_BLOCK_TOP).png; \
	if [ -e "$(PICTURES_BLOCK_GDS)" ]; then \
	  $(call pictures_one,$(PICTURES_BLOCK_GDS),$(PICTURES_BLOCK_TOP),$(PICTURES_DIR)/$(PICTURES_BLOCK_TOP).png); \
	else \
	  echo "pictures: no picture of the routed block: $(PICTURES_BLOCK_GDS) does not exist (run \`make block\` first)"; \
	fi; \
	if [ $$fail -ne 0 ]; then echo "pictures: FAIL (a picture was not written; see above)"; exit 1; fi; \
	echo "pictures: written under $(PICTURES_DIR)"
