# ------------------------------------------------------------------------------
# pins.mk    Pin access checks of the cell LEF and the block
# ------------------------------------------------------------------------------

PYTHON     ?= $(or $(PYTHON_EXE),python3)
BUILD      ?= build

PINS_LEF   ?= $(BUILD)/lef/spl13hv.lef
PINS_TECH  ?= $(BLOCK_TECH)
PINS_ODB   ?= $(BLOCK_DIR)/$(BLOCK).odb
PINS_LOG   := $(BUILD)/pins

.PHONY: check-pins check-pins-lef check-pins-block

# Both parts run even where the first fails, so that every miss is printed,
# and each is a make of its own, so that a block flow which fails on a bad
# LEF cannot hide the LEF part's list.
check-pins:
	@start=$$(date +%s%N); status=0; \
	$(MAKE) --no-print-directory check-pins-lef   || status=1; \
	$(MAKE) --no-print-directory check-pins-block || status=1; \
	elapsed=$$(( ($$(date +%s%N) - start) / 1000000 )); \
	printf 'check-pins: %s in %d.%03d s\n' $$([ $$status -eq 0 ] && echo PASS || echo FAIL) \
	    $$((elapsed / 1000)) $$((elapsed % 1000)); \
	exit $$status

check-pins-lef: $(PINS_LEF)
	@command -v $(PYTHON) > /dev/null || { echo "check-pins: $(PYTHON) not found"; exit 1; }
	$(PYTHON) -m spl.pins --lef $(PINS_LEF) --tech $(PINS_TECH)

check-pins-block: $(PINS_ODB) block/pins.tcl
	@command -v openroad > /dev/null || { echo "check-pins: openroad not found"; exit 1; }
	@mkdir -p $(PINS_LOG)
	@PINS_ODB=$(PINS_ODB) openroad -exit -no_init block/pins.tcl > $(PINS_LOG)/block.log 2>&1; \
	status=$$?; \
	grep -E '^(pins: |[A-Za-z0-9_]+ [^ ]+ no access point at )|Error' $(PINS_LOG)/block.log; \
	if [ $$status -ne 0 ]; then echo "check-pins: openroad exit $$status, log $(PINS_LOG)/block.log"; exit 1; fi; \
	grep -q '^pins: [0-9]* instance pins, 0 without access$$' $(PINS_LOG)/block.log \
	    || { echo "check-pins: no clean count line in $(PINS_LOG)/block.log"; exit 1; }
