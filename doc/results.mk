# ----------------------------------------------------------------------------
# results.mk  sign-off results page from the run's reports
# ----------------------------------------------------------------------------

.PHONY: results

RESULT_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# RUN reaches the generator through the environment to keep its quotes
# and dollars as written.
results: export RESULTS_RUN = $(value RUN)
results:
	@test -n "$$RESULTS_RUN" || { echo 'results: name the run, as make results RUN="text naming the run"'; exit 1; }
	tclsh doc/results.tcl "$$RESULTS_RUN" doc/results.rst $(RESULT_CONFIGS)
