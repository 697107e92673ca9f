* ----------------------------------------------------------------------------
* pending_devices.spice  drawn devices not yet in the leaf schematics
* ----------------------------------------------------------------------------

.subckt brw_latch trip vdd vss vlatch vshift t3 t4 t5
XMC3 t3 vlatch t3 t3 sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMC4 t4 vlatch t4 t4 sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMC5 t5 vlatch t5 t5 sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

.subckt brw_restorer b4 clear vdd vss trip flag
XCT vdd trip sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
