# ------------------------------------------------------------------------------
# Makefile    Views, block and tests of spl13hv
# ------------------------------------------------------------------------------

PDK_ROOT     ?= /opt/pdk
PYTHON       ?= $(or $(PYTHON_EXE),python3)
BUILD        := build
export PDK_ROOT
export PDK          := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONPATH   := $(CURDIR)

CONFIG       := signoff/spl13hv.toml
CELLS        := $(shell $(PYTHON) -c 'from spl.cells import CELLS; print(*CELLS)')
XSCHEM_RC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PREREQ       := $(BUILD)/.prerequisites

NETLISTS     := $(CELLS:%=$(BUILD)/netlist/%.spice)
LAYOUTS      := $(CELLS:%=$(BUILD)/gds/%.gds)
EXTRACTED    := $(CELLS:%=$(BUILD)/extracted/%.spice)

.PHONY: all cells netlists gds lef extracted views test checks unit signoff prerequisites clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: cells liberty verilog block power-bench study-benches

cells: netlists gds lef extracted

prerequisites: $(PREREQ)

$(PREREQ): tools/prerequisites.sh
	bash tools/prerequisites.sh $(PYTHON)
	@mkdir -p $(@D) && touch $@

# ---------------------------------------------------------------- netlists ---
# xschem exits 1 without a netlist where HOME has no .xschem folder.

netlists: $(NETLISTS)

$(BUILD)/netlist/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym | $(PREREQ)
	@mkdir -p $(@D) $(HOME)/.xschem
	rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(@D) -N $*.spice $< > $(@D)/$*.log 2>&1
	test -s $@

# ----------------------------------------------------------------- layouts ---

gds: $(LAYOUTS)

# The kit's PCell library writes its preprocessed modules to fixed names in the
# temporary folder and deletes them, so each layout gets a folder of its own to
# keep parallel runs from removing each other's files.
$(BUILD)/gds/%.gds: cells/%/layout.py spl/layout.py spl/template.py spl/rules.py spl/cells.py | $(PREREQ)
	@mkdir -p $(@D) $(BUILD)/tmp/$*
	rm -f $@
	TMPDIR=$(CURDIR)/$(BUILD)/tmp/$* klayout -zz -rd out=$@ -r $<
	test -s $@

# --------------------------------------------------------------------- LEF ---

lef: $(BUILD)/lef/spl13hv.lef

$(BUILD)/lef/spl13hv.lef $(BUILD)/lef/spl13hv_site.lef &: $(LAYOUTS) spl/lef.py spl/template.py spl/cells.py
	$(PYTHON) spl/lef.py --gds '$(BUILD)/gds/{cell}.gds' --out $(BUILD)/lef $(CELLS)

# -------------------------------------------------------------- extraction ---
# The netlist that sign-off simulates, which characterisation must use too.

extracted: $(EXTRACTED)

$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds $(BUILD)/netlist/%.spice
	signoff extract $(CONFIG) $* > $(BUILD)/extracted/$*.log 2>&1 || (cat $(BUILD)/extracted/$*.log; exit 1)
	test -s $@

$(BUILD)/extracted:
	mkdir -p $@

$(EXTRACTED): | $(BUILD)/extracted

include mk/char.mk
include mk/block.mk
include mk/rules.mk
include mk/pins.mk
include mk/lvs.mk
include mk/check_block.mk
include mk/check_corners.mk
include mk/candidates.mk
include mk/power.mk
include mk/study.mk

# ------------------------------------------------------------------- views ---
# Committed views are copied from build/ here and compared again by sign-off.

views: lef liberty verilog
	cp $(BUILD)/lef/spl13hv.lef $(BUILD)/lef/spl13hv_site.lef lef/
	cp $(BUILD)/lib/spl13hv_*.lib lib/
	cp $(BUILD)/verilog/spl13hv.v verilog/
	$(MAKE) --no-print-directory power-bench study-benches
	cp $(POWER_BENCH) $(STUDY_BENCHES)/*.sp benches/
	cp $(STUDY_BENCHES)/study.toml signoff/

# ------------------------------------------------------------------- tests ---
# Each step is timed into build/steps.txt; a failed step does not stop the
# later ones, so that CI prints every failure.

STEP   := tools/step.sh
CHECKS := check-rules check-pins lvs-klayout check-block check-corners

# One pytest worker a core. Tests that share a module fixture stay on one
# worker, and tests/conftest.py sets the order in which the rest go out.
UNIT   = $(PYTHON) -m pytest -q -n $(NUM_CORES) --dist loadgroup tests

test: $(PREREQ)
	@status=0; \
	$(STEP) cells  $(MAKE) --no-print-directory cells                     || status=1; \
	$(STEP) liberty $(MAKE) --no-print-directory liberty verilog power-bench study-benches || status=1; \
	$(STEP) block  $(MAKE) --no-print-directory block                     || status=1; \
	$(STEP) checks $(MAKE) --no-print-directory $(CHECKS)                 || status=1; \
	$(STEP) unit   $(UNIT)                                                || status=1; \
	$(STEP) signoff signoff run $(CONFIG)                                 || status=1; \
	$(STEP) study  $(MAKE) --no-print-directory study                     || status=1; \
	exit $$status

checks: $(CHECKS)

unit: all
	$(UNIT)

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
