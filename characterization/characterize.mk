# ----------------------------------------------------------------------------
# characterize.mk  datasheet characterisation at the five corners
# ----------------------------------------------------------------------------

CHARACTERIZE := $(CORNERS)

CHARACTERIZE_SOURCES := characterization/characterize.tcl characterization/energy.tcl \
                        characterization/common.tcl sim/bench.tcl trim/trim.tcl sim/tester.tcl \
                        spice/bootrailwatch.spice

.PHONY: characterize energy

characterize: $(CHARACTERIZE:%=build/%/characterize/figures.txt)

# The trip and clear energies alone, the part of characterize that the
# 20 pJ budget of each event is held to.
energy: $(CHARACTERIZE:%=build/%/energy/figures.txt)

# Each corner prints its figures once it ends, so parallel runs do not
# interleave. A failed run keeps its output in figures.part and leaves no
# figures.txt, so the next make runs it again.
# corner_figures RUN: build/CORNER/RUN/figures.txt from characterization/RUN.tcl
define corner_figures
$$(CHARACTERIZE:%=build/%/$(1)/figures.txt): build/%/$(1)/figures.txt: \
        $$(STANDALONE) build/%/header.spice $$(CHARACTERIZE_SOURCES)
	@mkdir -p $$(dir $$@)
	@rm -f $$@
	$$(call CORNER_RUN,$$*,$(1),$$(word 1,$$(CORNER_$$*)),$$(word 2,$$(CORNER_$$*))) \
	    tclsh characterization/$(1).tcl > $$(@:.txt=.part) 2>&1; \
	    status=$$$$?; echo "== $$*"; cat $$(@:.txt=.part); \
	    if [ $$$$status -ne 0 ]; then echo "$$*: $(1) failed, see $$(@:.txt=.part)"; exit 1; fi; \
	    mv $$(@:.txt=.part) $$@
endef
$(eval $(call corner_figures,characterize))
$(eval $(call corner_figures,energy))
