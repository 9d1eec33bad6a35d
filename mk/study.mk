# ------------------------------------------------------------------------------
# study.mk    Study benches and the study report
# ------------------------------------------------------------------------------
# The benches and the study's part of the sign-off configuration are written
# here and compared with the committed ones by sign-off ([[rebuilt]]). Sign-off
# runs them; make study only formats the figures of the last signoff run.

STUDY_DIR     := $(BUILD)/study
STUDY_BENCHES := $(BUILD)/benches/study
STUDY_VALUES  := $(BUILD)/signoff/spl13hv/spec/values.csv

.PHONY: study-benches study

study-benches: $(STUDY_BENCHES)/study.toml

# The chain takes its device sizes from INV_RA_X1's schematic and the sweep
# its load from the committed typical Liberty.
$(STUDY_BENCHES)/study.toml: study/benches.py spl/power.py $(BUILD)/netlist/INV_RA_X1.spice \
                             lib/spl13hv_typ_3p30V_25C.lib
	$(PYTHON) -m study.benches --schematic $(BUILD)/netlist/INV_RA_X1.spice \
	    --liberty lib/spl13hv_typ_3p30V_25C.lib --out $(STUDY_BENCHES)

study: study/report.py study/benches.py
	test -s $(STUDY_VALUES) || { echo "study: $(STUDY_VALUES) is missing; run signoff run $(CONFIG) first" >&2; exit 1; }
	$(PYTHON) -m study.report --values $(STUDY_VALUES) --out $(STUDY_DIR) --doc doc/study.rst
