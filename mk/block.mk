# ------------------------------------------------------------------------------
# block.mk    Netlist, place and route and GDS of block adder4
# ------------------------------------------------------------------------------

PYTHON        ?= $(or $(PYTHON_EXE),python3)
BUILD         ?= build
NUM_CORES     ?= $(shell nproc)
FLOW_HOME     ?= /opt/orfs/flow
PDK_ROOT      ?= /opt/pdk
KIT_ROOT      := $(PDK_ROOT)/ihp-sg13g2

BLOCK         := adder4
BLOCK_SOURCE  := block/$(BLOCK)
BLOCK_DIR     := $(BUILD)/$(BLOCK)
BLOCK_TECH    ?= $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
BLOCK_LEFS    ?= $(BUILD)/lef/spl13hv_site.lef $(BUILD)/lef/spl13hv.lef
BLOCK_MAP     ?= $(KIT_ROOT)/libs.tech/klayout/tech/sg13g2.map
BLOCK_LIBERTY ?= $(BUILD)/lib/spl13hv_typ_3p30V_25C.lib
BLOCK_UTILISATION ?= 0.70
BLOCK_CELLS   := $(or $(CELLS),$(shell $(PYTHON) -c 'from spl.cells import CELLS; print(*CELLS)'))
BLOCK_GDS     := $(BLOCK_CELLS:%=$(BUILD)/gds/%.gds)

BLOCK_XSCHEM  := --rcfile $(KIT_ROOT)/libs.tech/xschem/xschemrc \
                 --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :cells'

.PHONY: block

block: $(BLOCK_DIR)/$(BLOCK).gds

# ---------------------------------------------------------------- netlist ---

$(BLOCK_DIR)/$(BLOCK).spice: $(BLOCK_SOURCE)/$(BLOCK).sch $(wildcard cells/*/*.sym cells/*/*.sch) | $(PREREQ)
	@mkdir -p $(BLOCK_DIR) $(HOME)/.xschem
	rm -f $@
	PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) xschem -n -s -q -x $(BLOCK_XSCHEM) \
	    -o $(BLOCK_DIR) -N $(BLOCK).spice $< > $(BLOCK_DIR)/xschem.log 2>&1 \
	    || { cat $(BLOCK_DIR)/xschem.log; exit 1; }
	test -s $@

$(BLOCK_DIR)/$(BLOCK).v: $(BLOCK_DIR)/$(BLOCK).spice spl/block.py spl/cells.py
	$(PYTHON) -m spl.block verilog $< -o $@

$(BLOCK_DIR)/template.tcl: spl/block.py spl/template.py spl/cells.py
	$(PYTHON) -m spl.block tcl -o $@

# ------------------------------------------------------------------- flow ---

# The flow reads the Liberty where it exists but places without timing, so
# the Liberty is no prerequisite. A layout change then remakes the block from
# the LEF without characterising every cell again first.
$(BLOCK_DIR)/$(BLOCK).odb $(BLOCK_DIR)/$(BLOCK).def &: $(BLOCK_SOURCE)/flow.tcl block/taps.tcl block/antenna.tcl \
	    $(BLOCK_DIR)/$(BLOCK).v $(BLOCK_DIR)/template.tcl $(BLOCK_LEFS)
	rm -f $(BLOCK_DIR)/$(BLOCK).odb $(BLOCK_DIR)/$(BLOCK).def $(BLOCK_DIR)/$(BLOCK).gds
	@start=$$(date +%s%N); \
	DESIGN=$(BLOCK) OUTPUT_DIR=$(BLOCK_DIR) TECH_LEF=$(BLOCK_TECH) CELL_LEFS="$(BLOCK_LEFS)" \
	VERILOG=$(BLOCK_DIR)/$(BLOCK).v TEMPLATE_TCL=$(BLOCK_DIR)/template.tcl \
	LIBERTY=$(BLOCK_LIBERTY) NUM_CORES=$(NUM_CORES) UTILISATION=$(BLOCK_UTILISATION) \
	    openroad -exit -no_init $(BLOCK_SOURCE)/flow.tcl > $(BLOCK_DIR)/flow.log 2>&1; \
	status=$$?; \
	elapsed=$$(( ($$(date +%s%N) - start) / 1000000 )); \
	printf 'block: openroad flow %d.%03d s on %s threads, exit %d, log %s\n' \
	    $$((elapsed / 1000)) $$((elapsed % 1000)) $(NUM_CORES) $$status $(BLOCK_DIR)/flow.log; \
	if [ $$status -ne 0 ]; then tail -n 20 $(BLOCK_DIR)/flow.log; exit 1; fi
	grep 'flow.tcl:' $(BLOCK_DIR)/flow.log
	test -s $(BLOCK_DIR)/$(BLOCK).odb
	test -s $(BLOCK_DIR)/$(BLOCK).def

# -------------------------------------------------------------------- GDS ---

$(BLOCK_DIR)/$(BLOCK).gds: $(BLOCK_DIR)/$(BLOCK).def $(BLOCK_SOURCE)/gds.py $(BLOCK_LEFS) $(BLOCK_GDS)
	rm -f $@
	$(PYTHON) $(BLOCK_SOURCE)/gds.py --def $< --map $(BLOCK_MAP) \
	    $(addprefix --lef ,$(BLOCK_TECH) $(BLOCK_LEFS)) \
	    --gds '$(BUILD)/gds/{cell}.gds' --output $@
	test -s $@
