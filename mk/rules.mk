# ------------------------------------------------------------------------------
# rules.mk    Device rule check of the schematic netlists
# ------------------------------------------------------------------------------

.PHONY: check-rules

check-rules: $(NETLISTS) spl/rule_check.py spl/rules.py spl/cells.py
	$(PYTHON) -m spl.rule_check $(NETLISTS)
