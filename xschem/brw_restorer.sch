v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
brw_restorer.sch
Trip NOR with clear and flag buffer
--------------------------------------------} -40 -680 0 0 0.3 0.3 {}
C {ipin.sym} -40 -200 0 0 {name=p7 lab=b4}
N -40 -200 20 -200 {lab=b4}
C {lab_pin.sym} 20 -200 0 1 {name=p9 sig_type=std_logic lab=b4}
C {ipin.sym} -40 -160 0 0 {name=p10 lab=clear}
N -40 -160 20 -160 {lab=clear}
C {lab_pin.sym} 20 -160 0 1 {name=p12 sig_type=std_logic lab=clear}
C {iopin.sym} -40 -120 0 0 {name=p13 lab=vdd}
N -40 -120 20 -120 {lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=p15 sig_type=std_logic lab=vdd}
C {iopin.sym} -40 -80 0 0 {name=p16 lab=vss}
N -40 -80 20 -80 {lab=vss}
C {lab_pin.sym} 20 -80 0 1 {name=p18 sig_type=std_logic lab=vss}
C {opin.sym} -40 -40 0 0 {name=p19 lab=trip}
N -40 -40 20 -40 {lab=trip}
C {lab_pin.sym} 20 -40 0 1 {name=p21 sig_type=std_logic lab=trip}
C {opin.sym} -40 0 0 0 {name=p22 lab=flag}
N -40 0 20 0 {lab=flag}
C {lab_pin.sym} 20 0 0 1 {name=p24 sig_type=std_logic lab=flag}
C {opin.sym} -40 40 0 0 {name=p900 lab=clearb}
N -40 40 20 40 {lab=clearb}
C {lab_pin.sym} 20 40 0 1 {name=p901 sig_type=std_logic lab=clearb}
C {sky130_fd_pr/pfet_01v8.sym} 300 -380 0 0 {name=MP1
W=1.5
L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 280 -380 240 -380 {lab=clear}
C {lab_pin.sym} 240 -380 0 0 {name=p27 sig_type=std_logic lab=clear}
N 320 -410 320 -440 {lab=vdd}
C {lab_pin.sym} 320 -440 0 1 {name=p29 sig_type=std_logic lab=vdd}
N 320 -350 320 -310 {lab=mid}
C {lab_pin.sym} 320 -310 0 1 {name=p31 sig_type=std_logic lab=mid}
N 320 -380 430 -380 {lab=vdd}
C {lab_pin.sym} 430 -380 0 1 {name=p33 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=MP2
W=1.5
L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 280 -150 240 -150 {lab=b4}
C {lab_pin.sym} 240 -150 0 0 {name=p36 sig_type=std_logic lab=b4}
N 320 -180 320 -210 {lab=mid}
C {lab_pin.sym} 320 -210 0 1 {name=p38 sig_type=std_logic lab=mid}
N 320 -120 320 -80 {lab=trip}
C {lab_pin.sym} 320 -80 0 1 {name=p40 sig_type=std_logic lab=trip}
N 320 -150 430 -150 {lab=vdd}
C {lab_pin.sym} 430 -150 0 1 {name=p42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=MN1
W=0.42
L=8
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MN1B
W=0.42
L=8
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 300 0 0 {name=p100 sig_type=std_logic lab=b4}
C {lab_pin.sym} 320 270 0 1 {name=p101 sig_type=std_logic lab=x1}
C {lab_pin.sym} 320 330 0 1 {name=p102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=p103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -380 0 0 {name=CT model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -410 0 1 {name=p104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -350 0 1 {name=p105 sig_type=std_logic lab=trip}
T {CT W=L=15 (0.46 pF): trip follows the rail on a power-up ramp, so the latch
pull-ups stay off and the flag comes up set after a loss of the rail.} 960 -420 0 0 0.2 0.2 {}
T {MN1, MN1B W=0.42 L=8 in series: b4 can keep 0.6 V after a short outage,
so this pull-down must stay weak against CT at low rail. It only holds trip low.} 360 300 0 0 0.2 0.2 {}
N 280 80 240 80 {lab=b4}
C {lab_pin.sym} 240 80 0 0 {name=p45 sig_type=std_logic lab=b4}
N 320 50 320 20 {lab=trip}
C {lab_pin.sym} 320 20 0 1 {name=p47 sig_type=std_logic lab=trip}
N 320 110 320 150 {lab=x1}
C {lab_pin.sym} 320 150 0 1 {name=p49 sig_type=std_logic lab=x1}
N 320 80 430 80 {lab=vss}
C {lab_pin.sym} 430 80 0 1 {name=p51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 80 0 0 {name=MN2
W=0.42
L=1
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 620 80 580 80 {lab=clear}
C {lab_pin.sym} 580 80 0 0 {name=p54 sig_type=std_logic lab=clear}
N 660 50 660 20 {lab=trip}
C {lab_pin.sym} 660 20 0 1 {name=p56 sig_type=std_logic lab=trip}
N 660 110 660 150 {lab=vss}
C {lab_pin.sym} 660 150 0 1 {name=p58 sig_type=std_logic lab=vss}
N 660 80 770 80 {lab=vss}
C {lab_pin.sym} 770 80 0 1 {name=p60 sig_type=std_logic lab=vss}
T {MP1, MP2 W=1.5 L=0.5: the pull-up sets trip early in a power-up ramp.
MN2 W=0.42 L=1: minimum width, the clear pull-down.} 240 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -150 0 0 {name=MP3
W=0.42
L=1
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1080 -150 1040 -150 {lab=trip}
C {lab_pin.sym} 1040 -150 0 0 {name=p64 sig_type=std_logic lab=trip}
N 1120 -180 1120 -210 {lab=vdd}
C {lab_pin.sym} 1120 -210 0 1 {name=p66 sig_type=std_logic lab=vdd}
N 1120 -120 1120 -80 {lab=tripb}
C {lab_pin.sym} 1120 -80 0 1 {name=p68 sig_type=std_logic lab=tripb}
N 1120 -150 1230 -150 {lab=vdd}
C {lab_pin.sym} 1230 -150 0 1 {name=p70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 80 0 0 {name=MN3
W=0.42
L=1
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1080 80 1040 80 {lab=trip}
C {lab_pin.sym} 1040 80 0 0 {name=p73 sig_type=std_logic lab=trip}
N 1120 50 1120 20 {lab=tripb}
C {lab_pin.sym} 1120 20 0 1 {name=p75 sig_type=std_logic lab=tripb}
N 1120 110 1120 150 {lab=vss}
C {lab_pin.sym} 1120 150 0 1 {name=p77 sig_type=std_logic lab=vss}
N 1120 80 1230 80 {lab=vss}
C {lab_pin.sym} 1230 80 0 1 {name=p79 sig_type=std_logic lab=vss}
T {MP3, MN3 W=0.42 L=1: first buffer stage} 1040 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -150 0 0 {name=MP4
W=1
L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1520 -150 1480 -150 {lab=tripb}
C {lab_pin.sym} 1480 -150 0 0 {name=p83 sig_type=std_logic lab=tripb}
N 1560 -180 1560 -210 {lab=vdd}
C {lab_pin.sym} 1560 -210 0 1 {name=p85 sig_type=std_logic lab=vdd}
N 1560 -120 1560 -80 {lab=flag}
C {lab_pin.sym} 1560 -80 0 1 {name=p87 sig_type=std_logic lab=flag}
N 1560 -150 1670 -150 {lab=vdd}
C {lab_pin.sym} 1670 -150 0 1 {name=p89 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1540 80 0 0 {name=MN4
W=1
L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1520 80 1480 80 {lab=tripb}
C {lab_pin.sym} 1480 80 0 0 {name=p92 sig_type=std_logic lab=tripb}
N 1560 50 1560 20 {lab=flag}
C {lab_pin.sym} 1560 20 0 1 {name=p94 sig_type=std_logic lab=flag}
N 1560 110 1560 150 {lab=vss}
C {lab_pin.sym} 1560 150 0 1 {name=p96 sig_type=std_logic lab=vss}
N 1560 80 1670 80 {lab=vss}
C {lab_pin.sym} 1670 80 0 1 {name=p98 sig_type=std_logic lab=vss}
T {MP4, MN4 W=1 L=0.5: drives flag into a kit inv_2
and 20 fF well within 1 us} 1480 220 0 0 0.2 0.2 {}
N 760 -390 760 -410 {lab=vdd}
C {lab_pin.sym} 760 -410 0 1 {name=p102 sig_type=std_logic lab=vdd}
N 760 -330 760 -290 {lab=vss}
C {lab_pin.sym} 760 -290 0 1 {name=p104 sig_type=std_logic lab=vss}
N 760 -160 760 -180 {lab=vdd}
C {lab_pin.sym} 760 -180 0 1 {name=p107 sig_type=std_logic lab=vdd}
N 760 -100 760 -60 {lab=vss}
C {lab_pin.sym} 760 -60 0 1 {name=p109 sig_type=std_logic lab=vss}
N 1320 -160 1320 -180 {lab=vdd}
C {lab_pin.sym} 1320 -180 0 1 {name=p112 sig_type=std_logic lab=vdd}
N 1320 -100 1320 -60 {lab=vss}
C {lab_pin.sym} 1320 -60 0 1 {name=p114 sig_type=std_logic lab=vss}
N 1760 -160 1760 -180 {lab=vdd}
C {lab_pin.sym} 1760 -180 0 1 {name=p117 sig_type=std_logic lab=vdd}
N 1760 -100 1760 -60 {lab=vss}
C {lab_pin.sym} 1760 -60 0 1 {name=p119 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 600 0 0 {name=MPI
W=0.42
L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1080 600 1040 600 {lab=clear}
C {lab_pin.sym} 1040 600 0 0 {name=l911 sig_type=std_logic lab=clear}
N 1120 570 1120 540 {lab=vdd}
C {lab_pin.sym} 1120 540 0 1 {name=l912 sig_type=std_logic lab=vdd}
N 1120 630 1120 660 {lab=clearb}
C {lab_pin.sym} 1120 660 0 1 {name=l913 sig_type=std_logic lab=clearb}
N 1120 600 1230 600 {lab=vdd}
C {lab_pin.sym} 1230 600 0 1 {name=l914 sig_type=std_logic lab=vdd}
T {MPI, MNI W=0.42 L=0.5: clearb for the input stage, from vdd so it holds
through a trip. Leakage only between clears.} 1330 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 850 0 0 {name=MNI
W=0.42
L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1080 850 1040 850 {lab=clear}
C {lab_pin.sym} 1040 850 0 0 {name=l915 sig_type=std_logic lab=clear}
N 1120 820 1120 790 {lab=clearb}
C {lab_pin.sym} 1120 790 0 1 {name=l916 sig_type=std_logic lab=clearb}
N 1120 880 1120 910 {lab=vss}
C {lab_pin.sym} 1120 910 0 1 {name=l917 sig_type=std_logic lab=vss}
N 1120 850 1230 850 {lab=vss}
C {lab_pin.sym} 1230 850 0 1 {name=l918 sig_type=std_logic lab=vss}
