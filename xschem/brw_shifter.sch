v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
brw_shifter.sch
Four-stage level shifter along the taps
--------------------------------------------} -40 -480 0 0 0.3 0.3 {}
C {ipin.sym} -40 -200 0 0 {name=p7 lab=n0}
N -40 -200 20 -200 {lab=n0}
C {lab_pin.sym} 20 -200 0 1 {name=p9 sig_type=std_logic lab=n0}
C {iopin.sym} -40 -160 0 0 {name=p10 lab=vshift}
N -40 -160 20 -160 {lab=vshift}
C {lab_pin.sym} 20 -160 0 1 {name=p12 sig_type=std_logic lab=vshift}
C {iopin.sym} -40 -120 0 0 {name=p13 lab=t3}
N -40 -120 20 -120 {lab=t3}
C {lab_pin.sym} 20 -120 0 1 {name=p15 sig_type=std_logic lab=t3}
C {iopin.sym} -40 -80 0 0 {name=p16 lab=t4}
N -40 -80 20 -80 {lab=t4}
C {lab_pin.sym} 20 -80 0 1 {name=p18 sig_type=std_logic lab=t4}
C {iopin.sym} -40 -40 0 0 {name=p19 lab=t5}
N -40 -40 20 -40 {lab=t5}
C {lab_pin.sym} 20 -40 0 1 {name=p21 sig_type=std_logic lab=t5}
C {iopin.sym} -40 0 0 0 {name=p22 lab=vss}
N -40 0 20 0 {lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p24 sig_type=std_logic lab=vss}
C {opin.sym} -40 40 0 0 {name=p25 lab=b4}
N -40 40 20 40 {lab=b4}
C {lab_pin.sym} 20 40 0 1 {name=p27 sig_type=std_logic lab=b4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -150 0 0 {name=MP1
W=0.5
L=1
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 280 -150 240 -150 {lab=n0}
C {lab_pin.sym} 240 -150 0 0 {name=p30 sig_type=std_logic lab=n0}
N 320 -180 320 -210 {lab=vshift}
C {lab_pin.sym} 320 -210 0 1 {name=p32 sig_type=std_logic lab=vshift}
N 320 -120 320 -80 {lab=b1}
C {lab_pin.sym} 320 -80 0 1 {name=p34 sig_type=std_logic lab=b1}
N 320 -150 430 -150 {lab=vshift}
C {lab_pin.sym} 430 -150 0 1 {name=p36 sig_type=std_logic lab=vshift}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=MN1
W=0.5
L=1
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 280 80 240 80 {lab=n0}
C {lab_pin.sym} 240 80 0 0 {name=p39 sig_type=std_logic lab=n0}
N 320 50 320 20 {lab=b1}
C {lab_pin.sym} 320 20 0 1 {name=p41 sig_type=std_logic lab=b1}
N 320 110 320 150 {lab=vss}
C {lab_pin.sym} 320 150 0 1 {name=p43 sig_type=std_logic lab=vss}
N 320 80 430 80 {lab=vss}
C {lab_pin.sym} 430 80 0 1 {name=p45 sig_type=std_logic lab=vss}
N 320 280 320 260 {lab=vshift}
C {lab_pin.sym} 320 260 0 1 {name=p48 sig_type=std_logic lab=vshift}
N 320 340 320 380 {lab=vss}
C {lab_pin.sym} 320 380 0 1 {name=p50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 -150 0 0 {name=MP2
W=0.5
L=1
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 620 -150 580 -150 {lab=b1}
C {lab_pin.sym} 580 -150 0 0 {name=p53 sig_type=std_logic lab=b1}
N 660 -180 660 -210 {lab=t3}
C {lab_pin.sym} 660 -210 0 1 {name=p55 sig_type=std_logic lab=t3}
N 660 -120 660 -80 {lab=b2}
C {lab_pin.sym} 660 -80 0 1 {name=p57 sig_type=std_logic lab=b2}
N 660 -150 770 -150 {lab=t3}
C {lab_pin.sym} 770 -150 0 1 {name=p59 sig_type=std_logic lab=t3}
C {sky130_fd_pr/nfet_01v8.sym} 640 80 0 0 {name=MN2
W=0.5
L=1
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 620 80 580 80 {lab=b1}
C {lab_pin.sym} 580 80 0 0 {name=p62 sig_type=std_logic lab=b1}
N 660 50 660 20 {lab=b2}
C {lab_pin.sym} 660 20 0 1 {name=p64 sig_type=std_logic lab=b2}
N 660 110 660 150 {lab=vss}
C {lab_pin.sym} 660 150 0 1 {name=p66 sig_type=std_logic lab=vss}
N 660 80 770 80 {lab=vss}
C {lab_pin.sym} 770 80 0 1 {name=p68 sig_type=std_logic lab=vss}
N 660 280 660 260 {lab=t3}
C {lab_pin.sym} 660 260 0 1 {name=p71 sig_type=std_logic lab=t3}
N 660 340 660 380 {lab=vss}
C {lab_pin.sym} 660 380 0 1 {name=p73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 -150 0 0 {name=MP3
W=0.5
L=1
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 960 -150 920 -150 {lab=b2}
C {lab_pin.sym} 920 -150 0 0 {name=p76 sig_type=std_logic lab=b2}
N 1000 -180 1000 -210 {lab=t4}
C {lab_pin.sym} 1000 -210 0 1 {name=p78 sig_type=std_logic lab=t4}
N 1000 -120 1000 -80 {lab=b3}
C {lab_pin.sym} 1000 -80 0 1 {name=p80 sig_type=std_logic lab=b3}
N 1000 -150 1110 -150 {lab=t4}
C {lab_pin.sym} 1110 -150 0 1 {name=p82 sig_type=std_logic lab=t4}
C {sky130_fd_pr/nfet_01v8.sym} 980 80 0 0 {name=MN3
W=0.5
L=1
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 960 80 920 80 {lab=b2}
C {lab_pin.sym} 920 80 0 0 {name=p85 sig_type=std_logic lab=b2}
N 1000 50 1000 20 {lab=b3}
C {lab_pin.sym} 1000 20 0 1 {name=p87 sig_type=std_logic lab=b3}
N 1000 110 1000 150 {lab=vss}
C {lab_pin.sym} 1000 150 0 1 {name=p89 sig_type=std_logic lab=vss}
N 1000 80 1110 80 {lab=vss}
C {lab_pin.sym} 1110 80 0 1 {name=p91 sig_type=std_logic lab=vss}
N 1000 280 1000 260 {lab=t4}
C {lab_pin.sym} 1000 260 0 1 {name=p94 sig_type=std_logic lab=t4}
N 1000 340 1000 380 {lab=vss}
C {lab_pin.sym} 1000 380 0 1 {name=p96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -150 0 0 {name=MP4
W=0.5
L=1
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1300 -150 1260 -150 {lab=b3}
C {lab_pin.sym} 1260 -150 0 0 {name=p99 sig_type=std_logic lab=b3}
N 1340 -180 1340 -210 {lab=t5}
C {lab_pin.sym} 1340 -210 0 1 {name=p101 sig_type=std_logic lab=t5}
N 1340 -120 1340 -80 {lab=b4}
C {lab_pin.sym} 1340 -80 0 1 {name=p103 sig_type=std_logic lab=b4}
N 1340 -150 1450 -150 {lab=t5}
C {lab_pin.sym} 1450 -150 0 1 {name=p105 sig_type=std_logic lab=t5}
C {sky130_fd_pr/nfet_01v8.sym} 1320 80 0 0 {name=MN4
W=0.5
L=1
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1300 80 1260 80 {lab=b3}
C {lab_pin.sym} 1260 80 0 0 {name=p108 sig_type=std_logic lab=b3}
N 1340 50 1340 20 {lab=b4}
C {lab_pin.sym} 1340 20 0 1 {name=p110 sig_type=std_logic lab=b4}
N 1340 110 1340 150 {lab=vss}
C {lab_pin.sym} 1340 150 0 1 {name=p112 sig_type=std_logic lab=vss}
N 1340 80 1450 80 {lab=vss}
C {lab_pin.sym} 1450 80 0 1 {name=p114 sig_type=std_logic lab=vss}
N 1340 280 1340 260 {lab=t5}
C {lab_pin.sym} 1340 260 0 1 {name=p117 sig_type=std_logic lab=t5}
N 1340 340 1340 380 {lab=vss}
C {lab_pin.sym} 1340 380 0 1 {name=p119 sig_type=std_logic lab=vss}
T {MP1..MP4 W=0.5 L=1: idles one tap step off,
far below 1% of the tap string current} 1660 -170 0 0 0.2 0.2 {}
T {MN1..MN4 W=0.5 L=1: long to keep idle leakage in fA.
The tap current sets the speed.} 1660 60 0 0 0.2 0.2 {}
T {MP1 is pfet_01v8_lvt: b1 rises while n0 is still well above ground at a low rail and cold,
so a dip is seen sooner. MP1 runs from vshift, a latch output of its own held stiff.
It sees the slow edge of n0 and conducts through for milliseconds,
which would drain a tap at the slow corner.} 1660 -340 0 0 0.2 0.2 {}
