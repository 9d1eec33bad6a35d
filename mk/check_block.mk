# ------------------------------------------------------------------------------
# check_block.mk    Sums of block adder4 in Verilog and ngspice
# ------------------------------------------------------------------------------

CHECK_BLOCK_DIR := $(BUILD)/check-block

.PHONY: check-block check-block-logic check-block-spice

# Both parts run even where the first fails, so that every wrong vector is
# printed.
check-block:
	@status=0; \
	$(MAKE) --no-print-directory check-block-logic || status=1; \
	$(MAKE) --no-print-directory check-block-spice || status=1; \
	exit $$status

check-block-logic: $(BLOCK_DIR)/$(BLOCK).odb $(CHAR_VERILOG) spl/check_block.py
	$(PYTHON) -m spl.check_block logic --netlist $(BLOCK_DIR)/$(BLOCK)_final.v \
	    --models $(CHAR_VERILOG) --out $(CHECK_BLOCK_DIR)

check-block-spice: $(BLOCK_DIR)/$(BLOCK).spice $(EXTRACTED) spl/check_block.py
	$(PYTHON) -m spl.check_block spice --netlist $(BLOCK_DIR)/$(BLOCK).spice \
	    --extracted '$(BUILD)/extracted/{cell}.spice' --out $(CHECK_BLOCK_DIR)
