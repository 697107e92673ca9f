# ----------------------------------------------------------------------------
# Makefile  netlists, layout, model, main job and tests
# ----------------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
KIT       := $(PDK_ROOT)/sky130A
STDCELLS  := $(KIT)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
XSCHEMRC  := $(KIT)/libs.tech/xschem/xschemrc

LEAVES    := brw_divider brw_input brw_shifter brw_latch brw_restorer brw_poweron
NETLISTS  := $(LEAVES:%=build/xschem/%.spice)
CONFIG    := signoff/bootrailwatch.toml

# corner         temperature  rail
CORNERS        := tt ss_cold ff_hot sf fs
CORNER_tt      := 27           1.8
CORNER_ss_cold := 0            1.62
CORNER_ff_hot  := 70           1.98
CORNER_sf      := 27           1.8
CORNER_fs      := 27           1.8

# xschem needs a .xschem folder in HOME, and runs started in the same
# second need their own undo store.
XSCHEM_HOME := $(CURDIR)/build/xschem-home
XSCHEM      := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
               --tcl 'set top_is_subckt 1; set undo_type memory'

# Standalone runs use their own start-up file and header, with the same
# options as the sign-off configuration; each corner's header takes the
# passives that its corner names, typical where it names none.
SPICEINIT := build/spiceinit/.spiceinit
CORNER_RUN = SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit \
             SIGNOFF_HEADER=$(CURDIR)/build/$(1)/header.spice \
             SIGNOFF_NETLIST=$(CURDIR)/build/cells.spice \
             SIGNOFF_DIR=$(CURDIR)/build/$(1)/$(2) \
             SIGNOFF_TEMP=$(3) SIGNOFF_VDD=$(4) SIGNOFF_CORNER=$(1)

.PHONY: all netlist model main test tcltest signoff pending clean
.SECONDARY:

all: main

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

# The divider schematic is written from its size table; both are committed.
xschem/brw_divider.sch: xschem/brw_divider.tcl xschem/brw_divider.sizes
	tclsh $^ $@

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o $(CURDIR)/build/xschem --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# Standalone runs take the divider's schematic and the core as extracted
# from its layout, as the sign-off configuration does.
build/cells.spice: build/xschem/brw_divider.spice build/extracted/brw_core.spice
	@mkdir -p build
	{ cat $^; awk 'tolower($$0) ~ /^\.subckt sky130_fd_sc_hd__inv_2 / {keep = 1} keep {print} keep && /^\.ends/ {exit}' $(STDCELLS); } > $@

$(SPICEINIT):
	@mkdir -p $(dir $@)
	printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > $@

# header NAME FET RES CAP RESCAP TEMP VDD: the kit's model files one by one,
# as signoff's own runs include them, which loads in well under a second
# where the .lib section takes about ten.
define header
build/$(1)/header.spice:
	@mkdir -p build/$(1)
	{ printf '.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n'; \
	  for part in continuous/parameters_fet_$(2) continuous/parameters_res_$(3) continuous/parameters_cap_$(4) \
	      continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
	      continuous/models_resistors continuous/models_capacitors corners/$(2) corners/$(2)/specialized_cells \
	      rescap/$(5) rescap/$(5)__lin; do \
	    printf '.include $(KIT)/libs.tech/combined/%s.spice\n' $$$$part; done; \
	  printf '.option seed=1 gmin=1e-17 abstol=1e-15 itl1=500 itl2=500 method=gear\n.temp $(6)\n.param vdd=$(7)\n'; } > $$@
endef
$(eval $(call header,tt,tt,nom,nom,res_typical__cap_typical,27,1.8))
$(eval $(call header,sf,sf,nom,nom,res_typical__cap_typical,27,1.8))
$(eval $(call header,fs,fs,nom,nom,res_typical__cap_typical,27,1.8))
$(eval $(call header,ss_cold,ss,high,high,res_high__cap_high,0,1.62))
$(eval $(call header,ff_hot,ff,low,low,res_low__cap_low,70,1.98))
$(eval $(call header,cross_ff_hot_low,ff,low,low,res_low__cap_low,70,1.62))
$(eval $(call header,cross_ss_low_rc,ss,low,low,res_low__cap_low,0,1.62))
$(eval $(call header,cross_ff_high_rc,ff,high,high,res_high__cap_high,70,1.98))

build/ss_cold_gmin19/header.spice: build/ss_cold/header.spice
	@mkdir -p $(dir $@)
	sed 's/gmin=1e-17/gmin=1e-19/' $< > $@

STANDALONE := build/cells.spice $(SPICEINIT)

# ----------------------------------------------------------------------------
# Verilog-A model
# ----------------------------------------------------------------------------

all: model

model: build/model/bootrailwatch.osdi

build/model/bootrailwatch.osdi: model/bootrailwatch.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# ----------------------------------------------------------------------------
# Main job: the whole circuit at tt
# ----------------------------------------------------------------------------

main: $(STANDALONE) build/tt/header.spice
	$(call CORNER_RUN,tt,function,27,1.8) tclsh benches/function.tcl
	$(call CORNER_RUN,tt,trim,27,1.8) tclsh benches/trim.tcl

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: tcltest signoff pending

tcltest:
	tclsh tests/all.tcl

signoff: netlist layout model
	signoff run $(CONFIG)
	signoff run signoff/brw_core.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Core layout
# ----------------------------------------------------------------------------

MAGICRC     := $(KIT)/libs.tech/magic/sky130A.magicrc
PYTHON_EXE  ?= python3
CORE_LEAVES := brw_input brw_shifter brw_latch brw_restorer brw_poweron
CORE_GDS    := build/gds/brw_core.gds
CORE_LVS    := build/lvs/brw_core.spice

.PHONY: layout picture
all: layout

layout: $(CORE_GDS) $(CORE_LVS)

# Magic exits with status 0 after an error in a script, so the GDS is
# removed first and must exist afterwards.
$(CORE_GDS): layout/brw_core.tcl
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/brw_core.tcl < /dev/null
	@test -s $@ || { echo "$@: not written"; exit 1; }

build/extracted/brw_core.spice: $(CORE_GDS) $(CORE_LVS)
	signoff extract signoff/brw_core.toml brw_core

$(CORE_LVS): $(CORE_LEAVES:%=build/xschem/%.spice) spice/brw_core.spice
	@mkdir -p $(dir $@)
	cat $^ > $@

picture: doc/brw_core.png

doc/brw_core.png: $(CORE_GDS) layout/brw_core_png.py
	$(PYTHON_EXE) layout/brw_core_png.py $< $@

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Design runs outside CI, recorded in doc/
# ----------------------------------------------------------------------------

include characterization/review.mk characterization/population.mk
include characterization/characterize.mk characterization/curves.mk

# ----------------------------------------------------------------------------
# Results page of a named sign-off run
# ----------------------------------------------------------------------------

include doc/results.mk
