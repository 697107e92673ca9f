# ----------------------------------------------------------------------------
# population.mk  trim population on the model
# ----------------------------------------------------------------------------

.PHONY: population

# The transistors' mismatch run at tt gives each sample's code and trimmed
# trip; the model is fitted again at each corner's process and 27 C, the
# trim temperature, and trims 1,000 parts of that spread.
POPULATION := build/population
POP_CORNERS := $(CORNERS)
POPRUN = SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit \
         SIGNOFF_HEADER=$(CURDIR)/$(POPULATION)/$(1)/header.spice \
         SIGNOFF_NETLIST=$(CURDIR)/build/cells.spice \
         SIGNOFF_DIR=$(CURDIR)/$(POPULATION)/$(1) \
         SIGNOFF_TEMP=27 SIGNOFF_VDD=$(2) SIGNOFF_CORNER=$(1)

$(POPULATION)/%/header.spice: build/%/header.spice
	@mkdir -p $(dir $@)
	sed 's/^\.temp .*/.temp 27/' $< > $@

$(POPULATION)/mismatch.txt: $(NETLISTS) $(CORE_GDS) $(CORE_LVS)
	@mkdir -p $(dir $@)
	signoff sim $(CONFIG) trim --corner tt > $(POPULATION)/mismatch_run.log
	{ for run in build/signoff/bootrailwatch.sim.trim/spec/trim/tt_temp_27 \
	      build/signoff/bootrailwatch.sim.trim/spec/trim/tt_temp_27_sample_*; do \
	    name=$$(basename $$run | sed 's/^tt_temp_27$$/nominal/; s/^tt_temp_27_sample_/sample/'); \
	    awk -v name=$$name '$$1 == "code" {code = $$3} $$1 == "trip_v" {trip = $$3} \
	        END {if (code == "" || trip == "") exit 1; print name, code, trip}' $$run/command.log || exit 1; \
	  done; } > $@

$(POPULATION)/tt/result.txt: $(STANDALONE) build/model/bootrailwatch.osdi $(POPULATION)/tt/header.spice $(POPULATION)/mismatch.txt
	$(call POPRUN,tt,$(word 2,$(CORNER_tt))) tclsh characterization/population.tcl $(CURDIR)/$(POPULATION)/spread.txt $(CURDIR)/$(POPULATION)/mismatch.txt

$(POPULATION)/%/result.txt: $(STANDALONE) build/model/bootrailwatch.osdi $(POPULATION)/%/header.spice $(POPULATION)/tt/result.txt
	$(call POPRUN,$*,$(word 2,$(CORNER_$*))) tclsh characterization/population.tcl $(CURDIR)/$(POPULATION)/spread.txt

population: $(POP_CORNERS:%=$(POPULATION)/%/result.txt)
	tclsh characterization/population_report.tcl $(POPULATION) doc/population.rst
