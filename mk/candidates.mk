# ------------------------------------------------------------------------------
# candidates.mk    FA_X1 candidate topologies on schematics
# ------------------------------------------------------------------------------

CANDIDATES_JOBS ?= $(NUM_CORES)

.PHONY: candidates

# The candidate table is a figure of the comparison, not a check, so no test
# step runs it.
candidates: spl/candidates.py cells/FA_X1/candidates/schematics.py | $(PREREQ)
	$(PYTHON) cells/FA_X1/candidates/schematics.py
	$(PYTHON) -m spl.candidates --jobs $(CANDIDATES_JOBS) --out $(BUILD)/candidates
