* slow trip stub: the flag sets 100 us after the ramp begins, whatever the rail
* ----------------------------------------------------------------------------
* slow_trip_at_once_cells.spice  cells whose flag sets at the ramp's start
* ----------------------------------------------------------------------------
* The ramp begins at the armed start's end, 5.100002 ms, plus the 300 ms
* hold of the slow trip.

.subckt brw_divider vdd vss trim4 trim3 trim2 trim1 trim0 sense bias
rsense sense vss 1meg
rbias  bias  vss 1meg
.ends brw_divider

.subckt brw_core sense bias clear vdd vss flag
bflag flag vss v = v(vdd) * 0.5 * (1 + tanh((time - 0.305200002) / 1e-6))
.ends brw_core

.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
ra A VGND 1meg
ry Y VGND 1meg
.ends sky130_fd_sc_hd__inv_2
