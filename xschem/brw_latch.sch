v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
brw_latch.sch
Latched supply and twenty-unit tap string
--------------------------------------------} -40 -480 0 0 0.3 0.3 {}
C {ipin.sym} -40 -200 0 0 {name=p7 lab=trip}
N -40 -200 20 -200 {lab=trip}
C {lab_pin.sym} 20 -200 0 1 {name=p9 sig_type=std_logic lab=trip}
C {iopin.sym} -40 -160 0 0 {name=p10 lab=vdd}
N -40 -160 20 -160 {lab=vdd}
C {lab_pin.sym} 20 -160 0 1 {name=p12 sig_type=std_logic lab=vdd}
C {iopin.sym} -40 -120 0 0 {name=p13 lab=vss}
N -40 -120 20 -120 {lab=vss}
C {lab_pin.sym} 20 -120 0 1 {name=p15 sig_type=std_logic lab=vss}
C {opin.sym} -40 -80 0 0 {name=p16 lab=vlatch}
N -40 -80 20 -80 {lab=vlatch}
C {lab_pin.sym} 20 -80 0 1 {name=p18 sig_type=std_logic lab=vlatch}
C {opin.sym} -40 -40 0 0 {name=p17 lab=vshift}
N -40 -40 20 -40 {lab=vshift}
C {lab_pin.sym} 20 -40 0 1 {name=p20 sig_type=std_logic lab=vshift}
C {iopin.sym} -40 0 0 0 {name=p19 lab=t3}
N -40 0 20 0 {lab=t3}
C {lab_pin.sym} 20 0 0 1 {name=p21 sig_type=std_logic lab=t3}
C {iopin.sym} -40 40 0 0 {name=p22 lab=t4}
N -40 40 20 40 {lab=t4}
C {lab_pin.sym} 20 40 0 1 {name=p24 sig_type=std_logic lab=t4}
C {iopin.sym} -40 80 0 0 {name=p25 lab=t5}
N -40 80 20 80 {lab=t5}
C {lab_pin.sym} 20 80 0 1 {name=p27 sig_type=std_logic lab=t5}
C {opin.sym} -40 120 0 0 {name=p900 lab=s8}
N -40 120 20 120 {lab=s8}
C {lab_pin.sym} 20 120 0 1 {name=p901 sig_type=std_logic lab=s8}
C {sky130_fd_pr/pfet_01v8.sym} 500 -150 0 0 {name=MPL
W=10
L=0.15
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 480 -150 440 -150 {lab=trip}
C {lab_pin.sym} 440 -150 0 0 {name=p30 sig_type=std_logic lab=trip}
N 520 -180 520 -210 {lab=vdd}
C {lab_pin.sym} 520 -210 0 1 {name=p32 sig_type=std_logic lab=vdd}
N 520 -120 520 -80 {lab=vlatch}
C {lab_pin.sym} 520 -80 0 1 {name=p34 sig_type=std_logic lab=vlatch}
N 520 -150 630 -150 {lab=vdd}
C {lab_pin.sym} 630 -150 0 1 {name=p36 sig_type=std_logic lab=vdd}
T {W=10 L=0.15: holds vlatch stiff for the input load
and the tap string} 730 -170 0 0 0.2 0.2 {}
N 1260 -160 1260 -180 {lab=vdd}
C {lab_pin.sym} 1260 -180 0 1 {name=p40 sig_type=std_logic lab=vdd}
N 1260 -100 1260 -60 {lab=vss}
C {lab_pin.sym} 1260 -60 0 1 {name=p42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 80 0 0 {name=MNL
W=1
L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 480 80 440 80 {lab=trip}
C {lab_pin.sym} 440 80 0 0 {name=p46 sig_type=std_logic lab=trip}
N 520 50 520 20 {lab=vlatch}
C {lab_pin.sym} 520 20 0 1 {name=p48 sig_type=std_logic lab=vlatch}
N 520 110 520 150 {lab=vss}
C {lab_pin.sym} 520 150 0 1 {name=p50 sig_type=std_logic lab=vss}
N 520 80 630 80 {lab=vss}
C {lab_pin.sym} 630 80 0 1 {name=p52 sig_type=std_logic lab=vss}
T {W=1 L=0.5: pulls vlatch and the taps down
within microseconds of a trip} 730 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 480 0 0 {name=MU0
W=20
L=0.35
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 280 480 240 480 {lab=s1}
C {lab_pin.sym} 240 480 0 0 {name=p56 sig_type=std_logic lab=s1}
N 320 450 320 420 {lab=s1}
C {lab_pin.sym} 320 420 0 1 {name=p58 sig_type=std_logic lab=s1}
N 320 510 320 550 {lab=vss}
C {lab_pin.sym} 320 550 0 1 {name=p60 sig_type=std_logic lab=vss}
N 320 480 430 480 {lab=s1}
C {lab_pin.sym} 430 480 0 1 {name=p62 sig_type=std_logic lab=s1}
N 320 660 320 640 {lab=s1}
C {lab_pin.sym} 320 640 0 1 {name=p65 sig_type=std_logic lab=s1}
N 320 720 320 760 {lab=vss}
C {lab_pin.sym} 320 760 0 1 {name=p67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 480 0 0 {name=MU1
W=20
L=0.35
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 620 480 580 480 {lab=s2}
C {lab_pin.sym} 580 480 0 0 {name=p70 sig_type=std_logic lab=s2}
N 660 450 660 420 {lab=s2}
C {lab_pin.sym} 660 420 0 1 {name=p72 sig_type=std_logic lab=s2}
N 660 510 660 550 {lab=s1}
C {lab_pin.sym} 660 550 0 1 {name=p74 sig_type=std_logic lab=s1}
N 660 480 770 480 {lab=s2}
C {lab_pin.sym} 770 480 0 1 {name=p76 sig_type=std_logic lab=s2}
N 660 660 660 640 {lab=s2}
C {lab_pin.sym} 660 640 0 1 {name=p79 sig_type=std_logic lab=s2}
N 660 720 660 760 {lab=vss}
C {lab_pin.sym} 660 760 0 1 {name=p81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 480 0 0 {name=MU2
W=20
L=0.35
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 960 480 920 480 {lab=s3}
C {lab_pin.sym} 920 480 0 0 {name=p84 sig_type=std_logic lab=s3}
N 1000 450 1000 420 {lab=s3}
C {lab_pin.sym} 1000 420 0 1 {name=p86 sig_type=std_logic lab=s3}
N 1000 510 1000 550 {lab=s2}
C {lab_pin.sym} 1000 550 0 1 {name=p88 sig_type=std_logic lab=s2}
N 1000 480 1110 480 {lab=s3}
C {lab_pin.sym} 1110 480 0 1 {name=p90 sig_type=std_logic lab=s3}
N 1000 660 1000 640 {lab=s3}
C {lab_pin.sym} 1000 640 0 1 {name=p93 sig_type=std_logic lab=s3}
N 1000 720 1000 760 {lab=vss}
C {lab_pin.sym} 1000 760 0 1 {name=p95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 480 0 0 {name=MU3
W=20
L=0.35
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1300 480 1260 480 {lab=s4}
C {lab_pin.sym} 1260 480 0 0 {name=p98 sig_type=std_logic lab=s4}
N 1340 450 1340 420 {lab=s4}
C {lab_pin.sym} 1340 420 0 1 {name=p100 sig_type=std_logic lab=s4}
N 1340 510 1340 550 {lab=s3}
C {lab_pin.sym} 1340 550 0 1 {name=p102 sig_type=std_logic lab=s3}
N 1340 480 1450 480 {lab=s4}
C {lab_pin.sym} 1450 480 0 1 {name=p104 sig_type=std_logic lab=s4}
N 1340 660 1340 640 {lab=s4}
C {lab_pin.sym} 1340 640 0 1 {name=p107 sig_type=std_logic lab=s4}
N 1340 720 1340 760 {lab=vss}
C {lab_pin.sym} 1340 760 0 1 {name=p109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 480 0 0 {name=MU4
W=20
L=0.35
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1640 480 1600 480 {lab=s5}
C {lab_pin.sym} 1600 480 0 0 {name=p112 sig_type=std_logic lab=s5}
N 1680 450 1680 420 {lab=s5}
C {lab_pin.sym} 1680 420 0 1 {name=p114 sig_type=std_logic lab=s5}
N 1680 510 1680 550 {lab=s4}
C {lab_pin.sym} 1680 550 0 1 {name=p116 sig_type=std_logic lab=s4}
N 1680 480 1790 480 {lab=s5}
C {lab_pin.sym} 1790 480 0 1 {name=p118 sig_type=std_logic lab=s5}
N 1680 660 1680 640 {lab=s5}
C {lab_pin.sym} 1680 640 0 1 {name=p121 sig_type=std_logic lab=s5}
N 1680 720 1680 760 {lab=vss}
C {lab_pin.sym} 1680 760 0 1 {name=p123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 480 0 0 {name=MU5
W=20
L=0.35
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1980 480 1940 480 {lab=s6}
C {lab_pin.sym} 1940 480 0 0 {name=p126 sig_type=std_logic lab=s6}
N 2020 450 2020 420 {lab=s6}
C {lab_pin.sym} 2020 420 0 1 {name=p128 sig_type=std_logic lab=s6}
N 2020 510 2020 550 {lab=s5}
C {lab_pin.sym} 2020 550 0 1 {name=p130 sig_type=std_logic lab=s5}
N 2020 480 2130 480 {lab=s6}
C {lab_pin.sym} 2130 480 0 1 {name=p132 sig_type=std_logic lab=s6}
N 2020 660 2020 640 {lab=s6}
C {lab_pin.sym} 2020 640 0 1 {name=p135 sig_type=std_logic lab=s6}
N 2020 720 2020 760 {lab=vss}
C {lab_pin.sym} 2020 760 0 1 {name=p137 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 480 0 0 {name=MU6
W=20
L=0.35
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2320 480 2280 480 {lab=s7}
C {lab_pin.sym} 2280 480 0 0 {name=p140 sig_type=std_logic lab=s7}
N 2360 450 2360 420 {lab=s7}
C {lab_pin.sym} 2360 420 0 1 {name=p142 sig_type=std_logic lab=s7}
N 2360 510 2360 550 {lab=s6}
C {lab_pin.sym} 2360 550 0 1 {name=p144 sig_type=std_logic lab=s6}
N 2360 480 2470 480 {lab=s7}
C {lab_pin.sym} 2470 480 0 1 {name=p146 sig_type=std_logic lab=s7}
N 2360 660 2360 640 {lab=s7}
C {lab_pin.sym} 2360 640 0 1 {name=p149 sig_type=std_logic lab=s7}
N 2360 720 2360 760 {lab=vss}
C {lab_pin.sym} 2360 760 0 1 {name=p151 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2680 480 0 0 {name=MU7
W=20
L=0.35
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2660 480 2620 480 {lab=s8}
C {lab_pin.sym} 2620 480 0 0 {name=p154 sig_type=std_logic lab=s8}
N 2700 450 2700 420 {lab=s8}
C {lab_pin.sym} 2700 420 0 1 {name=p156 sig_type=std_logic lab=s8}
N 2700 510 2700 550 {lab=s7}
C {lab_pin.sym} 2700 550 0 1 {name=p158 sig_type=std_logic lab=s7}
N 2700 480 2810 480 {lab=s8}
C {lab_pin.sym} 2810 480 0 1 {name=p160 sig_type=std_logic lab=s8}
N 2700 660 2700 640 {lab=s8}
C {lab_pin.sym} 2700 640 0 1 {name=p163 sig_type=std_logic lab=s8}
N 2700 720 2700 760 {lab=vss}
C {lab_pin.sym} 2700 760 0 1 {name=p165 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3020 480 0 0 {name=MU8
W=20
L=0.35
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 3000 480 2960 480 {lab=s9}
C {lab_pin.sym} 2960 480 0 0 {name=p168 sig_type=std_logic lab=s9}
N 3040 450 3040 420 {lab=s9}
C {lab_pin.sym} 3040 420 0 1 {name=p170 sig_type=std_logic lab=s9}
N 3040 510 3040 550 {lab=s8}
C {lab_pin.sym} 3040 550 0 1 {name=p172 sig_type=std_logic lab=s8}
N 3040 480 3150 480 {lab=s9}
C {lab_pin.sym} 3150 480 0 1 {name=p174 sig_type=std_logic lab=s9}
N 3040 660 3040 640 {lab=s9}
C {lab_pin.sym} 3040 640 0 1 {name=p177 sig_type=std_logic lab=s9}
N 3040 720 3040 760 {lab=vss}
C {lab_pin.sym} 3040 760 0 1 {name=p179 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 480 0 0 {name=MU9
W=20
L=0.35
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 3340 480 3300 480 {lab=s10}
C {lab_pin.sym} 3300 480 0 0 {name=p182 sig_type=std_logic lab=s10}
N 3380 450 3380 420 {lab=s10}
C {lab_pin.sym} 3380 420 0 1 {name=p184 sig_type=std_logic lab=s10}
N 3380 510 3380 550 {lab=s9}
C {lab_pin.sym} 3380 550 0 1 {name=p186 sig_type=std_logic lab=s9}
N 3380 480 3490 480 {lab=s10}
C {lab_pin.sym} 3490 480 0 1 {name=p188 sig_type=std_logic lab=s10}
N 3380 660 3380 640 {lab=s10}
C {lab_pin.sym} 3380 640 0 1 {name=p191 sig_type=std_logic lab=s10}
N 3380 720 3380 760 {lab=vss}
C {lab_pin.sym} 3380 760 0 1 {name=p193 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 900 0 0 {name=MU10
W=20
L=0.35
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 280 900 240 900 {lab=s11}
C {lab_pin.sym} 240 900 0 0 {name=p196 sig_type=std_logic lab=s11}
N 320 870 320 840 {lab=s11}
C {lab_pin.sym} 320 840 0 1 {name=p198 sig_type=std_logic lab=s11}
N 320 930 320 970 {lab=s10}
C {lab_pin.sym} 320 970 0 1 {name=p200 sig_type=std_logic lab=s10}
N 320 900 430 900 {lab=s11}
C {lab_pin.sym} 430 900 0 1 {name=p202 sig_type=std_logic lab=s11}
N 320 1080 320 1060 {lab=s11}
C {lab_pin.sym} 320 1060 0 1 {name=p205 sig_type=std_logic lab=s11}
N 320 1140 320 1180 {lab=vss}
C {lab_pin.sym} 320 1180 0 1 {name=p207 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 900 0 0 {name=MU11
W=20
L=0.35
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 620 900 580 900 {lab=s12}
C {lab_pin.sym} 580 900 0 0 {name=p210 sig_type=std_logic lab=s12}
N 660 870 660 840 {lab=s12}
C {lab_pin.sym} 660 840 0 1 {name=p212 sig_type=std_logic lab=s12}
N 660 930 660 970 {lab=s11}
C {lab_pin.sym} 660 970 0 1 {name=p214 sig_type=std_logic lab=s11}
N 660 900 770 900 {lab=s12}
C {lab_pin.sym} 770 900 0 1 {name=p216 sig_type=std_logic lab=s12}
N 660 1080 660 1060 {lab=s12}
C {lab_pin.sym} 660 1060 0 1 {name=p219 sig_type=std_logic lab=s12}
N 660 1140 660 1180 {lab=vss}
C {lab_pin.sym} 660 1180 0 1 {name=p221 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 900 0 0 {name=MU12
W=20
L=0.35
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 960 900 920 900 {lab=s13}
C {lab_pin.sym} 920 900 0 0 {name=p224 sig_type=std_logic lab=s13}
N 1000 870 1000 840 {lab=s13}
C {lab_pin.sym} 1000 840 0 1 {name=p226 sig_type=std_logic lab=s13}
N 1000 930 1000 970 {lab=s12}
C {lab_pin.sym} 1000 970 0 1 {name=p228 sig_type=std_logic lab=s12}
N 1000 900 1110 900 {lab=s13}
C {lab_pin.sym} 1110 900 0 1 {name=p230 sig_type=std_logic lab=s13}
N 1000 1080 1000 1060 {lab=s13}
C {lab_pin.sym} 1000 1060 0 1 {name=p233 sig_type=std_logic lab=s13}
N 1000 1140 1000 1180 {lab=vss}
C {lab_pin.sym} 1000 1180 0 1 {name=p235 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 900 0 0 {name=MU13
W=20
L=0.35
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1300 900 1260 900 {lab=s14}
C {lab_pin.sym} 1260 900 0 0 {name=p238 sig_type=std_logic lab=s14}
N 1340 870 1340 840 {lab=s14}
C {lab_pin.sym} 1340 840 0 1 {name=p240 sig_type=std_logic lab=s14}
N 1340 930 1340 970 {lab=s13}
C {lab_pin.sym} 1340 970 0 1 {name=p242 sig_type=std_logic lab=s13}
N 1340 900 1450 900 {lab=s14}
C {lab_pin.sym} 1450 900 0 1 {name=p244 sig_type=std_logic lab=s14}
N 1340 1080 1340 1060 {lab=s14}
C {lab_pin.sym} 1340 1060 0 1 {name=p247 sig_type=std_logic lab=s14}
N 1340 1140 1340 1180 {lab=vss}
C {lab_pin.sym} 1340 1180 0 1 {name=p249 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 900 0 0 {name=MU14
W=20
L=0.35
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1640 900 1600 900 {lab=t3}
C {lab_pin.sym} 1600 900 0 0 {name=p252 sig_type=std_logic lab=t3}
N 1680 870 1680 840 {lab=t3}
C {lab_pin.sym} 1680 840 0 1 {name=p254 sig_type=std_logic lab=t3}
N 1680 930 1680 970 {lab=s14}
C {lab_pin.sym} 1680 970 0 1 {name=p256 sig_type=std_logic lab=s14}
N 1680 900 1790 900 {lab=t3}
C {lab_pin.sym} 1790 900 0 1 {name=p258 sig_type=std_logic lab=t3}
N 1680 1080 1680 1060 {lab=t3}
C {lab_pin.sym} 1680 1060 0 1 {name=p261 sig_type=std_logic lab=t3}
N 1680 1140 1680 1180 {lab=vss}
C {lab_pin.sym} 1680 1180 0 1 {name=p263 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 900 0 0 {name=MU15
W=20
L=0.35
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1980 900 1940 900 {lab=s16}
C {lab_pin.sym} 1940 900 0 0 {name=p266 sig_type=std_logic lab=s16}
N 2020 870 2020 840 {lab=s16}
C {lab_pin.sym} 2020 840 0 1 {name=p268 sig_type=std_logic lab=s16}
N 2020 930 2020 970 {lab=t3}
C {lab_pin.sym} 2020 970 0 1 {name=p270 sig_type=std_logic lab=t3}
N 2020 900 2130 900 {lab=s16}
C {lab_pin.sym} 2130 900 0 1 {name=p272 sig_type=std_logic lab=s16}
N 2020 1080 2020 1060 {lab=s16}
C {lab_pin.sym} 2020 1060 0 1 {name=p275 sig_type=std_logic lab=s16}
N 2020 1140 2020 1180 {lab=vss}
C {lab_pin.sym} 2020 1180 0 1 {name=p277 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 900 0 0 {name=MU16
W=20
L=0.35
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2320 900 2280 900 {lab=t4}
C {lab_pin.sym} 2280 900 0 0 {name=p280 sig_type=std_logic lab=t4}
N 2360 870 2360 840 {lab=t4}
C {lab_pin.sym} 2360 840 0 1 {name=p282 sig_type=std_logic lab=t4}
N 2360 930 2360 970 {lab=s16}
C {lab_pin.sym} 2360 970 0 1 {name=p284 sig_type=std_logic lab=s16}
N 2360 900 2470 900 {lab=t4}
C {lab_pin.sym} 2470 900 0 1 {name=p286 sig_type=std_logic lab=t4}
N 2360 1080 2360 1060 {lab=t4}
C {lab_pin.sym} 2360 1060 0 1 {name=p289 sig_type=std_logic lab=t4}
N 2360 1140 2360 1180 {lab=vss}
C {lab_pin.sym} 2360 1180 0 1 {name=p291 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2680 900 0 0 {name=MU17
W=20
L=0.35
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2660 900 2620 900 {lab=s18}
C {lab_pin.sym} 2620 900 0 0 {name=p294 sig_type=std_logic lab=s18}
N 2700 870 2700 840 {lab=s18}
C {lab_pin.sym} 2700 840 0 1 {name=p296 sig_type=std_logic lab=s18}
N 2700 930 2700 970 {lab=t4}
C {lab_pin.sym} 2700 970 0 1 {name=p298 sig_type=std_logic lab=t4}
N 2700 900 2810 900 {lab=s18}
C {lab_pin.sym} 2810 900 0 1 {name=p300 sig_type=std_logic lab=s18}
N 2700 1080 2700 1060 {lab=s18}
C {lab_pin.sym} 2700 1060 0 1 {name=p303 sig_type=std_logic lab=s18}
N 2700 1140 2700 1180 {lab=vss}
C {lab_pin.sym} 2700 1180 0 1 {name=p305 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3020 900 0 0 {name=MU18
W=20
L=0.35
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 3000 900 2960 900 {lab=t5}
C {lab_pin.sym} 2960 900 0 0 {name=p308 sig_type=std_logic lab=t5}
N 3040 870 3040 840 {lab=t5}
C {lab_pin.sym} 3040 840 0 1 {name=p310 sig_type=std_logic lab=t5}
N 3040 930 3040 970 {lab=s18}
C {lab_pin.sym} 3040 970 0 1 {name=p312 sig_type=std_logic lab=s18}
N 3040 900 3150 900 {lab=t5}
C {lab_pin.sym} 3150 900 0 1 {name=p314 sig_type=std_logic lab=t5}
N 3040 1080 3040 1060 {lab=t5}
C {lab_pin.sym} 3040 1060 0 1 {name=p317 sig_type=std_logic lab=t5}
N 3040 1140 3040 1180 {lab=vss}
C {lab_pin.sym} 3040 1180 0 1 {name=p319 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 900 0 0 {name=MU19
W=20
L=0.35
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 3340 900 3300 900 {lab=vlatch}
C {lab_pin.sym} 3300 900 0 0 {name=p322 sig_type=std_logic lab=vlatch}
N 3380 870 3380 840 {lab=vlatch}
C {lab_pin.sym} 3380 840 0 1 {name=p324 sig_type=std_logic lab=vlatch}
N 3380 930 3380 970 {lab=t5}
C {lab_pin.sym} 3380 970 0 1 {name=p326 sig_type=std_logic lab=t5}
N 3380 900 3490 900 {lab=vlatch}
C {lab_pin.sym} 3490 900 0 1 {name=p328 sig_type=std_logic lab=vlatch}
N 3380 1080 3380 1060 {lab=vlatch}
C {lab_pin.sym} 3380 1060 0 1 {name=p331 sig_type=std_logic lab=vlatch}
N 3380 1140 3380 1180 {lab=vss}
C {lab_pin.sym} 3380 1180 0 1 {name=p333 sig_type=std_logic lab=vss}
T {s8, eight units up, biases the input stage's cascode at 0.4 of vlatch.
MU0..MU19 W=20 L=0.35: twenty equal units. Taps t3 to t5 supply the
shifting inverters only, so their load does not move the trip.
lvt at its minimum L gives 2.5 nA at tt.
Taps t3, t4, t5 at units 15, 17, 19 from vss.} 240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4040 520 0 0 {name=CA8 model=cap_mim_m3_1 W=2.17 L=2.17 MF=1 spiceprefix=X}
N 4040 490 4040 460 {lab=s8}
C {lab_pin.sym} 4040 460 0 1 {name=p343 sig_type=std_logic lab=s8}
N 4040 550 4040 590 {lab=vlatch}
C {lab_pin.sym} 4040 590 0 1 {name=p345 sig_type=std_logic lab=vlatch}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4280 520 0 0 {name=CA9 model=cap_mim_m3_1 W=1.21 L=1.21 MF=1 spiceprefix=X}
N 4280 490 4280 460 {lab=s9}
C {lab_pin.sym} 4280 460 0 1 {name=p348 sig_type=std_logic lab=s9}
N 4280 550 4280 590 {lab=vlatch}
C {lab_pin.sym} 4280 590 0 1 {name=p350 sig_type=std_logic lab=vlatch}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4520 520 0 0 {name=CA10 model=cap_mim_m3_1 W=1.36 L=1.36 MF=1 spiceprefix=X}
N 4520 490 4520 460 {lab=s10}
C {lab_pin.sym} 4520 460 0 1 {name=p353 sig_type=std_logic lab=s10}
N 4520 550 4520 590 {lab=vlatch}
C {lab_pin.sym} 4520 590 0 1 {name=p355 sig_type=std_logic lab=vlatch}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4760 520 0 0 {name=CA11 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
N 4760 490 4760 460 {lab=s11}
C {lab_pin.sym} 4760 460 0 1 {name=p358 sig_type=std_logic lab=s11}
N 4760 550 4760 590 {lab=vlatch}
C {lab_pin.sym} 4760 590 0 1 {name=p360 sig_type=std_logic lab=vlatch}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 520 0 0 {name=CA12 model=cap_mim_m3_1 W=1.69 L=1.69 MF=1 spiceprefix=X}
N 5000 490 5000 460 {lab=s12}
C {lab_pin.sym} 5000 460 0 1 {name=p363 sig_type=std_logic lab=s12}
N 5000 550 5000 590 {lab=vlatch}
C {lab_pin.sym} 5000 590 0 1 {name=p365 sig_type=std_logic lab=vlatch}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5240 520 0 0 {name=CA13 model=cap_mim_m3_1 W=1.91 L=1.91 MF=1 spiceprefix=X}
N 5240 490 5240 460 {lab=s13}
C {lab_pin.sym} 5240 460 0 1 {name=p368 sig_type=std_logic lab=s13}
N 5240 550 5240 590 {lab=vlatch}
C {lab_pin.sym} 5240 590 0 1 {name=p370 sig_type=std_logic lab=vlatch}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 900 0 0 {name=CA14 model=cap_mim_m3_1 W=2.14 L=2.14 MF=1 spiceprefix=X}
N 3800 870 3800 840 {lab=s14}
C {lab_pin.sym} 3800 840 0 1 {name=p373 sig_type=std_logic lab=s14}
N 3800 930 3800 970 {lab=vlatch}
C {lab_pin.sym} 3800 970 0 1 {name=p375 sig_type=std_logic lab=vlatch}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4040 900 0 0 {name=CA15 model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
N 4040 870 4040 840 {lab=t3}
C {lab_pin.sym} 4040 840 0 1 {name=p378 sig_type=std_logic lab=t3}
N 4040 930 4040 970 {lab=vlatch}
C {lab_pin.sym} 4040 970 0 1 {name=p380 sig_type=std_logic lab=vlatch}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4280 900 0 0 {name=CA16 model=cap_mim_m3_1 W=2.88 L=2.88 MF=1 spiceprefix=X}
N 4280 870 4280 840 {lab=s16}
C {lab_pin.sym} 4280 840 0 1 {name=p383 sig_type=std_logic lab=s16}
N 4280 930 4280 970 {lab=vlatch}
C {lab_pin.sym} 4280 970 0 1 {name=p385 sig_type=std_logic lab=vlatch}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4520 900 0 0 {name=CA17 model=cap_mim_m3_1 W=4.7 L=4.7 MF=1 spiceprefix=X}
N 4520 870 4520 840 {lab=t4}
C {lab_pin.sym} 4520 840 0 1 {name=p388 sig_type=std_logic lab=t4}
N 4520 930 4520 970 {lab=vlatch}
C {lab_pin.sym} 4520 970 0 1 {name=p390 sig_type=std_logic lab=vlatch}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4760 900 0 0 {name=CA18 model=cap_mim_m3_1 W=4.48 L=4.48 MF=1 spiceprefix=X}
N 4760 870 4760 840 {lab=s18}
C {lab_pin.sym} 4760 840 0 1 {name=p393 sig_type=std_logic lab=s18}
N 4760 930 4760 970 {lab=vlatch}
C {lab_pin.sym} 4760 970 0 1 {name=p395 sig_type=std_logic lab=vlatch}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 900 0 0 {name=CA19 model=cap_mim_m3_1 W=9.74 L=9.74 MF=1 spiceprefix=X}
N 5000 870 5000 840 {lab=t5}
C {lab_pin.sym} 5000 840 0 1 {name=p398 sig_type=std_logic lab=t5}
N 5000 930 5000 970 {lab=vlatch}
C {lab_pin.sym} 5000 970 0 1 {name=p400 sig_type=std_logic lab=vlatch}
T {CA8..CA19: each MIM cap holds its node on its ratio k during a rail step,
with C = C_node k / (1 - k) toward vlatch, C_node the node's extracted
capacitance to vss (4.5 fF at s9..s18, 8.4 to 10.3 fF at t3..t5 with their inverter wells,
16 fF at s8, where the cascode gate adds 8.6 fF at idle at tt).
Nodes that would need under 2.6 fF, the smallest MIM, are left bare.} 3740 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -150 0 0 {name=MPS
W=10
L=0.15
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1880 -150 1840 -150 {lab=trip}
C {lab_pin.sym} 1840 -150 0 0 {name=p500 sig_type=std_logic lab=trip}
N 1920 -180 1920 -210 {lab=vdd}
C {lab_pin.sym} 1920 -210 0 1 {name=p501 sig_type=std_logic lab=vdd}
N 1920 -120 1920 -80 {lab=vshift}
C {lab_pin.sym} 1920 -80 0 1 {name=p502 sig_type=std_logic lab=vshift}
N 1920 -150 2030 -150 {lab=vdd}
C {lab_pin.sym} 2030 -150 0 1 {name=p503 sig_type=std_logic lab=vdd}
T {MPS W=10 L=0.15, MNS W=1 L=0.5, as MPL and MNL: second latch
inverter for the first shifting inverter alone. That inverter conducts through while n0
crosses mid-rail, and on vlatch its current would droop
the load's source and feed back into n0} 2130 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 80 0 0 {name=MNS
W=1
L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1880 80 1840 80 {lab=trip}
C {lab_pin.sym} 1840 80 0 0 {name=p504 sig_type=std_logic lab=trip}
N 1920 50 1920 20 {lab=vshift}
C {lab_pin.sym} 1920 20 0 1 {name=p505 sig_type=std_logic lab=vshift}
N 1920 110 1920 140 {lab=vss}
C {lab_pin.sym} 1920 140 0 1 {name=p506 sig_type=std_logic lab=vss}
N 1920 80 2030 80 {lab=vss}
C {lab_pin.sym} 2030 80 0 1 {name=p507 sig_type=std_logic lab=vss}
N 2660 -160 2660 -180 {lab=vdd}
C {lab_pin.sym} 2660 -180 0 1 {name=p508 sig_type=std_logic lab=vdd}
N 2660 -100 2660 -60 {lab=vss}
C {lab_pin.sym} 2660 -60 0 1 {name=p509 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MC3
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 1300 0 0 {name=p200 sig_type=std_logic lab=vlatch}
C {lab_pin.sym} 320 1270 0 1 {name=p201 sig_type=std_logic lab=t3}
C {lab_pin.sym} 320 1330 0 1 {name=p202 sig_type=std_logic lab=t3}
C {lab_pin.sym} 320 1300 0 1 {name=p203 sig_type=std_logic lab=t3}
C {sky130_fd_pr/pfet_01v8.sym} 640 1300 0 0 {name=MC4
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1300 0 0 {name=p204 sig_type=std_logic lab=vlatch}
C {lab_pin.sym} 660 1270 0 1 {name=p205 sig_type=std_logic lab=t4}
C {lab_pin.sym} 660 1330 0 1 {name=p206 sig_type=std_logic lab=t4}
C {lab_pin.sym} 660 1300 0 1 {name=p207 sig_type=std_logic lab=t4}
C {sky130_fd_pr/pfet_01v8.sym} 980 1300 0 0 {name=MC5
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 960 1300 0 0 {name=p208 sig_type=std_logic lab=vlatch}
C {lab_pin.sym} 1000 1270 0 1 {name=p209 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1000 1330 0 1 {name=p210 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1000 1300 0 1 {name=p211 sig_type=std_logic lab=t5}
T {MC3, MC4, MC5 W=2 L=2: MOS decoupling of the supply taps, gate on vlatch and body on the tap.
In accumulation at t3 and t4, in depletion at t5, so their value moves with bias and corner.
They are small beside the MIM ratio capacitors, which set where a tap lands on a step.} 1300 1270 0 0 0.2 0.2 {}
T {The drawn core has no estimated well capacitors; its extracted wells load the taps.} 240 1250 0 0 0.2 0.2 {}
