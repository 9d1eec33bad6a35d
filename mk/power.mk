# ------------------------------------------------------------------------------
# power.mk    Power testbenches of the logic cells
# ------------------------------------------------------------------------------

POWER_BENCH := $(BUILD)/benches/power.sp $(BUILD)/benches/power_driven.sp

.PHONY: power-bench

power-bench: $(POWER_BENCH)

# The loads come from the committed typical Liberty, so that the committed
# benches follow the committed views.
$(POWER_BENCH): $(BUILD)/benches/%.sp: spl/power.py spl/cells.py lib/spl13hv_typ_3p30V_25C.lib
	$(PYTHON) -m spl.power --bench $* --liberty lib/spl13hv_typ_3p30V_25C.lib --out $@
