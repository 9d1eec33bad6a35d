# ------------------------------------------------------------------------------
# check_corners.mk    Cell truth tables at the skew corners
# ------------------------------------------------------------------------------

CORNERS_DIR  := $(BUILD)/check-corners
CORNERS_JOBS ?= $(NUM_CORES)

.PHONY: check-corners keeper-margin

check-corners: $(EXTRACTED) spl/check_corners.py spl/cells.py $(CONFIG)
	$(PYTHON) -m spl.check_corners check --jobs $(CORNERS_JOBS) \
	    --netlist '$(BUILD)/extracted/{cell}.spice' --config $(CONFIG) --out $(CORNERS_DIR)

# The FA_X1 keeper margin is a figure of the design review, not a check, so
# no test step runs it.
keeper-margin: $(BUILD)/extracted/FA_X1.spice spl/check_corners.py
	$(PYTHON) -m spl.check_corners margin --jobs $(CORNERS_JOBS) \
	    --netlist '$(BUILD)/extracted/{cell}.spice' --config $(CONFIG) --out $(CORNERS_DIR)/margin
