v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
brw_input.sch
Sense comparator input stage
--------------------------------------------} -40 -480 0 0 0.3 0.3 {}
C {ipin.sym} -40 -200 0 0 {name=p1 lab=sense}
N -40 -200 20 -200 {lab=sense}
C {lab_pin.sym} 20 -200 0 1 {name=l2 sig_type=std_logic lab=sense}
C {iopin.sym} -40 -160 0 0 {name=p3 lab=vlatch}
N -40 -160 20 -160 {lab=vlatch}
C {lab_pin.sym} 20 -160 0 1 {name=l4 sig_type=std_logic lab=vlatch}
C {ipin.sym} -40 -120 0 0 {name=p5 lab=trip}
N -40 -120 20 -120 {lab=trip}
C {lab_pin.sym} 20 -120 0 1 {name=l6 sig_type=std_logic lab=trip}
C {iopin.sym} -40 -80 0 0 {name=p7 lab=bias}
N -40 -80 20 -80 {lab=bias}
C {lab_pin.sym} 20 -80 0 1 {name=l8 sig_type=std_logic lab=bias}
C {iopin.sym} -40 -40 0 0 {name=p9 lab=vss}
N -40 -40 20 -40 {lab=vss}
C {lab_pin.sym} 20 -40 0 1 {name=l10 sig_type=std_logic lab=vss}
C {opin.sym} -40 0 0 0 {name=p11 lab=n0}
N -40 0 20 0 {lab=n0}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=n0}
C {ipin.sym} -40 40 0 0 {name=p13 lab=casc}
N -40 40 20 40 {lab=casc}
C {lab_pin.sym} 20 40 0 1 {name=l14 sig_type=std_logic lab=casc}
C {ipin.sym} -40 80 0 0 {name=p15 lab=b1}
N -40 80 20 80 {lab=b1}
C {lab_pin.sym} 20 80 0 1 {name=l16 sig_type=std_logic lab=b1}
C {ipin.sym} -40 120 0 0 {name=p17 lab=clearb}
N -40 120 20 120 {lab=clearb}
C {lab_pin.sym} 20 120 0 1 {name=l18 sig_type=std_logic lab=clearb}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=MP1
W=4
L=8
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 280 -150 240 -150 {lab=bias}
C {lab_pin.sym} 240 -150 0 0 {name=l19 sig_type=std_logic lab=bias}
N 320 -180 320 -210 {lab=vlatch}
C {lab_pin.sym} 320 -210 0 1 {name=l20 sig_type=std_logic lab=vlatch}
N 320 -120 320 -90 {lab=n0}
C {lab_pin.sym} 320 -90 0 1 {name=l21 sig_type=std_logic lab=n0}
N 320 -150 430 -150 {lab=vlatch}
C {lab_pin.sym} 430 -150 0 1 {name=l22 sig_type=std_logic lab=vlatch}
T {W=4 L=8: off-state load, its gate half the rail below its source.
Long and wide so that the sf and fs corners move it least: the trip spread
between them fits 30 codes of at most 25 mV.} 530 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MN1
W=48
L=1
nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 280 100 240 100 {lab=sense}
C {lab_pin.sym} 240 100 0 0 {name=l23 sig_type=std_logic lab=sense}
N 320 70 320 40 {lab=nc}
C {lab_pin.sym} 320 40 0 1 {name=l24 sig_type=std_logic lab=nc}
N 320 130 320 160 {lab=vss}
C {lab_pin.sym} 320 160 0 1 {name=l25 sig_type=std_logic lab=vss}
N 320 100 430 100 {lab=vss}
C {lab_pin.sym} 430 100 0 1 {name=l26 sig_type=std_logic lab=vss}
T {W=48 L=1 nf=4: a strong nfet keeps the sense ratio low, which narrows the sf to fs spread.
L=1 halves the gate load on sense against L=2 at the same spread.
The four fingers share two drain stripes, so nc carries two thirds of the source junction.} 530 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 350 0 0 {name=MC
W=4
L=1
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 280 350 240 350 {lab=casc}
C {lab_pin.sym} 240 350 0 0 {name=l27 sig_type=std_logic lab=casc}
N 320 320 320 290 {lab=n0}
C {lab_pin.sym} 320 290 0 1 {name=l28 sig_type=std_logic lab=n0}
N 320 380 320 410 {lab=nc}
C {lab_pin.sym} 320 410 0 1 {name=l29 sig_type=std_logic lab=nc}
N 320 350 430 350 {lab=vss}
C {lab_pin.sym} 430 350 0 1 {name=l30 sig_type=std_logic lab=vss}
T {W=4 L=1: cascode, gate on the latch tap s8 at 0.4 of vlatch, so nc sits 0.2 to 0.3 V.
The stage gains about thirteen times more, so n0 crosses its band in 0.4 mV of sense,
and the 48 um drain edge of MN1 moves 0.26 V where n0 moves the rail.} 530 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -150 0 0 {name=MP2
W=4
L=8
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1280 -150 1240 -150 {lab=bias}
C {lab_pin.sym} 1240 -150 0 0 {name=l31 sig_type=std_logic lab=bias}
N 1320 -180 1320 -210 {lab=trip}
C {lab_pin.sym} 1320 -210 0 1 {name=l32 sig_type=std_logic lab=trip}
N 1320 -120 1320 -90 {lab=trip}
C {lab_pin.sym} 1320 -90 0 1 {name=l33 sig_type=std_logic lab=trip}
N 1320 -150 1430 -150 {lab=trip}
C {lab_pin.sym} 1430 -150 0 1 {name=l34 sig_type=std_logic lab=trip}
T {W=4 L=8: dummy of MP1 with drain, source and body on trip.
trip steps opposite to vlatch when the latch switches.
Its gate charge cancels the kick that vlatch gives bias through MP1.} 1530 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MM
W=4
L=0.15
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1280 100 1240 100 {lab=sense}
C {lab_pin.sym} 1240 100 0 0 {name=l35 sig_type=std_logic lab=sense}
N 1320 70 1320 40 {lab=trip}
C {lab_pin.sym} 1320 40 0 1 {name=l36 sig_type=std_logic lab=trip}
N 1320 130 1320 160 {lab=trip}
C {lab_pin.sym} 1320 160 0 1 {name=l37 sig_type=std_logic lab=trip}
N 1320 100 1430 100 {lab=vss}
C {lab_pin.sym} 1430 100 0 1 {name=l38 sig_type=std_logic lab=vss}
T {W=4 L=0.15: source and drain on trip, 8 um of gate edge. When a clear ends a trip,
nc rises 0.26 V under MN1 48 um drain edge while trip falls the rail under MM,
so the two charges on sense cancel.} 1530 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 350 0 0 {name=MPP
W=1
L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1280 350 1240 350 {lab=clearb}
C {lab_pin.sym} 1240 350 0 0 {name=l39 sig_type=std_logic lab=clearb}
N 1320 320 1320 290 {lab=vlatch}
C {lab_pin.sym} 1320 290 0 1 {name=l40 sig_type=std_logic lab=vlatch}
N 1320 380 1320 410 {lab=n0}
C {lab_pin.sym} 1320 410 0 1 {name=l41 sig_type=std_logic lab=n0}
N 1320 350 1430 350 {lab=vlatch}
C {lab_pin.sym} 1430 350 0 1 {name=l42 sig_type=std_logic lab=vlatch}
T {W=1 L=0.5: holds n0 at vlatch while clear is high, so every clear ends with the stage
at its armed end and each read is a falling decision, whatever came before.
Standard threshold, so its leakage with clearb at the rail is lost beside MP1.} 1530 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MNF
W=2
L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1280 600 1240 600 {lab=b1}
C {lab_pin.sym} 1240 600 0 0 {name=l43 sig_type=std_logic lab=b1}
N 1320 570 1320 540 {lab=n0}
C {lab_pin.sym} 1320 540 0 1 {name=l44 sig_type=std_logic lab=n0}
N 1320 630 1320 660 {lab=y}
C {lab_pin.sym} 1320 660 0 1 {name=l45 sig_type=std_logic lab=y}
N 1320 600 1430 600 {lab=vss}
C {lab_pin.sym} 1430 600 0 1 {name=l46 sig_type=std_logic lab=vss}
T {W=2 L=0.5: positive feedback. b1 rises once n0 is about 0.1 V below vshift,
and MNF then takes n0 down, so n0 cannot rest below 0.92 of vlatch.
Its leakage with b1 at a few mV is the feedback that starts the snap.} 1530 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 850 0 0 {name=MNE
W=0.42
L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1280 850 1240 850 {lab=clearb}
C {lab_pin.sym} 1240 850 0 0 {name=l47 sig_type=std_logic lab=clearb}
N 1320 820 1320 790 {lab=y}
C {lab_pin.sym} 1320 790 0 1 {name=l48 sig_type=std_logic lab=y}
N 1320 880 1320 910 {lab=vss}
C {lab_pin.sym} 1320 910 0 1 {name=l49 sig_type=std_logic lab=vss}
N 1320 850 1430 850 {lab=vss}
C {lab_pin.sym} 1430 850 0 1 {name=l50 sig_type=std_logic lab=vss}
T {W=0.42 L=0.5: opens the feedback while clear is high, so MPP can lift n0.} 1530 820 0 0 0.2 0.2 {}
