* slow trip stub: the flag crosses half the rail where the rail is stubtrip
* ----------------------------------------------------------------------------
* slow_trip_cells.spice  cells with a known falling trip
* ----------------------------------------------------------------------------

.subckt brw_divider vdd vss trim4 trim3 trim2 trim1 trim0 sense bias
rsense sense vss 1meg
rbias  bias  vss 1meg
.ends brw_divider

.subckt brw_core sense bias clear vdd vss flag
bflag flag vss v = v(vdd) * 0.5 * (1 + tanh(({stubtrip} - v(vdd)) / 0.001))
.ends brw_core

.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
ra A VGND 1meg
ry Y VGND 1meg
.ends sky130_fd_sc_hd__inv_2
