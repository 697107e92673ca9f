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
# power-on set's own.
CROSSINGS := ss_cold cross_ff_hot_low cross_ss_low_rc cross_ff_high_rc

crossings: $(STANDALONE) $(CROSSINGS:%=build/%/header.spice)
	$(call CORNER_RUN,ss_cold,cross_function,0,1.62) tclsh benches/function.tcl
	$(call CORNER_RUN,ss_cold,cross_events,0,1.62) tclsh benches/events.tcl
	$(call CORNER_RUN,ss_cold,cross_outage,0,1.62) tclsh benches/outage.tcl
	$(call CORNER_RUN,cross_ff_hot_low,function,70,1.62) tclsh benches/function.tcl
	$(call CORNER_RUN,cross_ff_hot_low,events,70,1.62) tclsh benches/events.tcl
	$(call CORNER_RUN,cross_ff_hot_low,outage,70,1.62) tclsh benches/outage.tcl
	$(call CORNER_RUN,cross_ss_low_rc,function,0,1.62) tclsh benches/function.tcl
	$(call CORNER_RUN,cross_ss_low_rc,events,0,1.62) tclsh benches/events.tcl
	$(call CORNER_RUN,cross_ss_low_rc,outage,0,1.62) tclsh benches/outage.tcl
	$(call CORNER_RUN,cross_ff_high_rc,function,70,1.98) tclsh benches/function.tcl
	$(call CORNER_RUN,cross_ff_high_rc,events,70,1.98) tclsh benches/events.tcl
	$(call CORNER_RUN,cross_ff_high_rc,outage,70,1.98) tclsh benches/outage.tcl

# The near-trip DC sweep against transients held 15 and 40 mV above the slow
# trip, at the corners where leakage and the first stage differ most.
near-trip-hold: $(STANDALONE) build/tt/header.spice build/fs/header.spice build/ss_cold/header.spice
	$(call CORNER_RUN,tt,near_trip_hold,27,1.8) tclsh characterization/near_trip_hold.tcl
	$(call CORNER_RUN,fs,near_trip_hold,27,1.8) tclsh characterization/near_trip_hold.tcl
	$(call CORNER_RUN,ss_cold,near_trip_hold,0,1.62) tclsh characterization/near_trip_hold.tcl
