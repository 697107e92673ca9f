* ----------------------------------------------------------------------------
* brw_core.spice  comparator-latch core, input stage to restorer
* ----------------------------------------------------------------------------

.subckt brw_core sense bias clear vdd vss flag
xinput    sense vlatch trip bias vss n0        brw_input
xshifter  n0 vshift t3 t4 t5 vss b4            brw_shifter
xlatch    trip vdd vss vlatch vshift t3 t4 t5  brw_latch
xrestorer b4 clear vdd vss trip flag           brw_restorer
.ends brw_core
