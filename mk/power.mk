# ------------------------------------------------------------------------------
# power.mk    Power testbench of the logic cells
# ------------------------------------------------------------------------------

POWER_BENCH := $(BUILD)/benches/power.sp

.PHONY: power-bench

power-bench: $(POWER_BENCH)

# The loads come from the committed typical Liberty, so that the committed
# bench follows the committed views.
$(POWER_BENCH): spl/power.py spl/cells.py lib/spl13hv_typ_3p30V_25C.lib
	$(PYTHON) -m spl.power --liberty lib/spl13hv_typ_3p30V_25C.lib --out $@
