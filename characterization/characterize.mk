# ----------------------------------------------------------------------------
# characterize.mk  datasheet characterisation at the five corners
# ----------------------------------------------------------------------------

CHARACTERIZE := $(CORNERS)

CHARACTERIZE_SOURCES := characterization/characterize.tcl sim/bench.tcl trim/trim.tcl sim/tester.tcl \
                        spice/bootrailwatch.spice

.PHONY: characterize

characterize: $(CHARACTERIZE:%=build/%/characterize/figures.txt)

# Each corner prints its figures once it ends, so parallel runs do not
# interleave. A failed run keeps its output in figures.part and leaves no
# figures.txt, so the next make runs it again.
$(CHARACTERIZE:%=build/%/characterize/figures.txt): build/%/characterize/figures.txt: \
        $(STANDALONE) build/%/header.spice $(CHARACTERIZE_SOURCES)
	@mkdir -p $(dir $@)
	@rm -f $@
	$(call CORNER_RUN,$*,characterize,$(word 1,$(CORNER_$*)),$(word 2,$(CORNER_$*))) \
	    tclsh characterization/characterize.tcl > $(@:.txt=.part) 2>&1; \
	    status=$$?; echo "== $*"; cat $(@:.txt=.part); \
	    if [ $$status -ne 0 ]; then echo "$*: characterize failed, see $(@:.txt=.part)"; exit 1; fi; \
	    mv $(@:.txt=.part) $@
