# ----------------------------------------------------------------------------
# review.mk  design-review runs: threshold form, gmin and crossings
# ----------------------------------------------------------------------------

.PHONY: form gmin crossings near-trip-hold

form: $(SPICEINIT)
	tclsh characterization/threshold_form.tcl

gmin: $(STANDALONE) build/ss_cold/header.spice build/ss_cold_gmin19/header.spice
	$(call CORNER_RUN,ss_cold,gmin17,0,1.62) tclsh benches/trim.tcl
	$(call CORNER_RUN,ss_cold_gmin19,gmin19,0,1.62) tclsh benches/trim.tcl

# Crossings of the specification's ranges: each bench runs once at slow and
# cold, fast and hot at the lowest rail, and passives against devices. Slow
# and cold is the ss_cold corner's own header. The outage bench is the
# power-on set's own. Each run prints its figures into its own file, so
# make -j runs them side by side.
CROSSINGS       := ss_cold cross_ff_hot_low cross_ss_low_rc cross_ff_high_rc
CROSS_BENCHES   := function events outage
CROSS_ss_cold          := 0  1.62
CROSS_cross_ff_hot_low := 70 1.62
CROSS_cross_ss_low_rc  := 0  1.62
CROSS_cross_ff_high_rc := 70 1.98
CROSS_RUNS := $(foreach crossing,$(CROSSINGS),$(CROSS_BENCHES:%=build/$(crossing)/cross_%.txt))

crossings: $(CROSS_RUNS)
	@for run in $(CROSS_RUNS); do echo "== $$run"; cat $$run; done

crossing_of = $(firstword $(subst /, ,$(1)))

$(CROSS_RUNS): build/%.txt: $(STANDALONE) $(CROSSINGS:%=build/%/header.spice)
	@mkdir -p $(dir $@)
	$(call CORNER_RUN,$(call crossing_of,$*),$(notdir $*),$(word 1,$(CROSS_$(call crossing_of,$*))),$(word 2,$(CROSS_$(call crossing_of,$*)))) \
	    tclsh benches/$(subst cross_,,$(notdir $*)).tcl > $@.part 2>&1 || { cat $@.part; exit 1; }
	@mv $@.part $@

# The near-trip DC sweep against transients held 25 and 40 mV above the slow
# trip, at the corners where leakage and the first stage differ most.
near-trip-hold: $(STANDALONE) build/tt/header.spice build/fs/header.spice build/ss_cold/header.spice
	$(call CORNER_RUN,tt,near_trip_hold,27,1.8) tclsh characterization/near_trip_hold.tcl
	$(call CORNER_RUN,fs,near_trip_hold,27,1.8) tclsh characterization/near_trip_hold.tcl
	$(call CORNER_RUN,ss_cold,near_trip_hold,0,1.62) tclsh characterization/near_trip_hold.tcl
