* the unit from a to bias is missing, so the string breaks off
.subckt brw_divider vdd vss trim4 trim3 trim2 trim1 trim0 sense bias
XU0 vss a a a sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1
XU2 bias vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1
.ends
