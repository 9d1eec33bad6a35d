# ------------------------------------------------------------------------------
# char.mk    Characterisation, Liberty and Verilog of spl13hv
# ------------------------------------------------------------------------------

PYTHON        ?= $(or $(PYTHON_EXE),python3)
BUILD         ?= build
NETLIST       ?= $(BUILD)/extracted
PDK_ROOT      ?= /opt/pdk
export PDK_ROOT
export PDK    := ihp-sg13g2

CHAR          := $(PYTHON) -m spl.characterise
CHAR_DIR      := $(BUILD)/char
CHAR_CELLS    := $(shell $(CHAR) --list-cells)
CHAR_CORNERS  := $(shell $(CHAR) --list-corners)
CHAR_TYPICAL  := $(shell $(CHAR) --typical)
CHAR_RESULTS  := $(CHAR_CORNERS:%=$(CHAR_DIR)/%/results.json)
CHAR_LIBS     := $(CHAR_CORNERS:%=$(BUILD)/lib/spl13hv_%.lib)
CHAR_VERILOG  := $(BUILD)/verilog/spl13hv.v

# The stamp changes only with NETLIST, so that switching between the xschem
# and the extracted netlists characterises again even where they are older.
CHAR_STAMP    := $(CHAR_DIR)/netlist.txt
$(shell mkdir -p $(CHAR_DIR) && (echo '$(NETLIST)' | cmp -s - $(CHAR_STAMP) || echo '$(NETLIST)' > $(CHAR_STAMP)))

.PHONY: liberty verilog

liberty: $(CHAR_LIBS)

verilog: $(CHAR_VERILOG)

# ----------------------------------------------------------- characterise ---

$(CHAR_RESULTS) &: $(CHAR_CELLS:%=$(NETLIST)/%.spice) $(CHAR_STAMP) \
	    spl/characterise.py spl/arcs.py spl/ngspice.py spl/corners.py spl/functions.py \
	    spl/cells.py signoff/spl13hv.limits.toml
	$(CHAR) --netlist '$(NETLIST)/{cell}.spice' --out $(CHAR_DIR)

# ------------------------------------------------------------------ views ---

$(BUILD)/lib/spl13hv_%.lib: $(CHAR_DIR)/%/results.json spl/liberty.py spl/corners.py spl/cells.py spl/template.py
	$(PYTHON) -m spl.liberty --corner $* --char $(CHAR_DIR) --out $@

$(CHAR_VERILOG): $(BUILD)/lib/spl13hv_$(CHAR_TYPICAL).lib spl/verilog.py spl/liberty.py spl/functions.py spl/cells.py
	$(PYTHON) -m spl.verilog --lib $< --out $@

# ------------------------------------------------------------- midpoints ---
# Every interval centre of every arc at both corners, against the tables. The
# record of the worst intervals is what the unit tests simulate again, so it
# is written again whenever a cell or the grid changes.

MIDPOINTS_RECORD := tests/cases/midpoints/worst.json

.PHONY: midpoints

midpoints: $(CHAR_RESULTS) $(CHAR_CELLS:%=$(NETLIST)/%.spice) spl/midpoints.py
	$(PYTHON) -m spl.midpoints --char $(CHAR_DIR) $(CHAR_CORNERS:%=--corner %) \
	    --netlist '$(NETLIST)/{cell}.spice' --record $(MIDPOINTS_RECORD) --out $(BUILD)/midpoints
