# ------------------------------------------------------------------------------
# lvs.mk    Kit KLayout LVS of the cells and the block
# ------------------------------------------------------------------------------

LVS_JOBS    ?= $(shell nproc)
LVS_TIMEOUT ?= 600
LVS_DECK    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py

.PHONY: lvs-klayout

# spl.lvs reads each design's lvsdb, because the kit's runner exits 0 on a
# mismatch.
lvs-klayout: $(NETLISTS) $(LAYOUTS) $(BLOCK_DIR)/$(BLOCK).gds $(BLOCK_DIR)/$(BLOCK).spice spl/lvs.py
	$(PYTHON) -m spl.lvs -j $(LVS_JOBS) --timeout $(LVS_TIMEOUT) --deck $(LVS_DECK) \
	    --gds '$(BUILD)/gds/{cell}.gds' --netlist '$(BUILD)/netlist/{cell}.spice' \
	    --block-gds $(BLOCK_DIR)/$(BLOCK).gds --block-netlist $(BLOCK_DIR)/$(BLOCK).spice \
	    --out $(BUILD)/lvs $(CELLS) $(BLOCK)
