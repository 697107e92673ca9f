* ----------------------------------------------------------------------------
* bootrailwatch.spice  macro top level, divider and core
* ----------------------------------------------------------------------------

.subckt bootrailwatch vdd vss trim4 trim3 trim2 trim1 trim0 clear flag
xdivider vdd vss trim4 trim3 trim2 trim1 trim0 sense bias brw_divider
xcore    sense bias clear vdd vss flag                    brw_core
.ends bootrailwatch
