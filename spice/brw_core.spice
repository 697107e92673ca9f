* ----------------------------------------------------------------------------
* brw_core.spice  comparator-latch core, input stage to restorer
* ----------------------------------------------------------------------------

.subckt brw_core sense bias clear vdd vss flag
xinput    sense vlatch trip bias vss n0 s8 b1 clearb  brw_input
xshifter  n0 vshift t3 t4 t5 vss b4 b1 clear        brw_shifter
xlatch    trip vdd vss vlatch vshift t3 t4 t5 s8    brw_latch
xrestorer b4 clear vdd vss trip flag clearb         brw_restorer
xpoweron  vdd vss trip vlatch                       brw_poweron
.ends brw_core
