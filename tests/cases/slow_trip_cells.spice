* slow trip stub: the flag crosses half the rail where the rail is stubtrip
* ----------------------------------------------------------------------------
* slow_trip_cells.spice  leaf cells with a known falling trip
* ----------------------------------------------------------------------------

.subckt brw_divider vdd vss trim4 trim3 trim2 trim1 trim0 sense bias
rsense sense vss 1meg
rbias  bias  vss 1meg
.ends brw_divider

.subckt brw_input sense vlatch trip bias vss n0
rn0 n0 vss 1meg
.ends brw_input

.subckt brw_shifter n0 vshift t3 t4 t5 vss b4
rb4 b4 vss 1meg
.ends brw_shifter

.subckt brw_latch trip vdd vss vlatch vshift t3 t4 t5
rvlatch vlatch vss 1meg
rvshift vshift vss 1meg
rt3     t3     vss 1meg
rt4     t4     vss 1meg
rt5     t5     vss 1meg
.ends brw_latch

.subckt brw_restorer b4 clear vdd vss trip flag
rtrip trip vss 1meg
bflag flag vss v = v(vdd) * 0.5 * (1 + tanh(({stubtrip} - v(vdd)) / 0.001))
.ends brw_restorer

.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
ra A VGND 1meg
ry Y VGND 1meg
.ends sky130_fd_sc_hd__inv_2
