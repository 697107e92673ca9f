* three units and a switch, in the form that xschem writes
.subckt brw_divider vdd vss trim4 trim3 trim2 trim1 trim0 sense bias
XU0 vss a a a sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)'
XU1 a bias bias bias sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1
XU2 bias vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=10 nf=1
XS0 a trim0 sense vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMB bias vdd bias bias sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1
.ends
