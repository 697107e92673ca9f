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
C {ipin.sym} -40 -200 0 0 {name=p7 lab=sense}
N -40 -200 20 -200 {lab=sense}
C {lab_pin.sym} 20 -200 0 1 {name=p9 sig_type=std_logic lab=sense}
C {iopin.sym} -40 -160 0 0 {name=p10 lab=vlatch}
N -40 -160 20 -160 {lab=vlatch}
C {lab_pin.sym} 20 -160 0 1 {name=p12 sig_type=std_logic lab=vlatch}
C {ipin.sym} -40 -120 0 0 {name=p13 lab=trip}
N -40 -120 20 -120 {lab=trip}
C {lab_pin.sym} 20 -120 0 1 {name=p15 sig_type=std_logic lab=trip}
C {iopin.sym} -40 -80 0 0 {name=p16 lab=bias}
N -40 -80 20 -80 {lab=bias}
C {lab_pin.sym} 20 -80 0 1 {name=p18 sig_type=std_logic lab=bias}
C {iopin.sym} -40 -40 0 0 {name=p19 lab=vss}
N -40 -40 20 -40 {lab=vss}
C {lab_pin.sym} 20 -40 0 1 {name=p21 sig_type=std_logic lab=vss}
C {opin.sym} -40 0 0 0 {name=p22 lab=n0}
N -40 0 20 0 {lab=n0}
C {lab_pin.sym} 20 0 0 1 {name=p24 sig_type=std_logic lab=n0}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=MP1
W=4
L=8
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 280 -150 240 -150 {lab=bias}
C {lab_pin.sym} 240 -150 0 0 {name=p27 sig_type=std_logic lab=bias}
N 320 -180 320 -210 {lab=vlatch}
C {lab_pin.sym} 320 -210 0 1 {name=p29 sig_type=std_logic lab=vlatch}
N 320 -120 320 -80 {lab=n0}
C {lab_pin.sym} 320 -80 0 1 {name=p31 sig_type=std_logic lab=n0}
N 320 -150 430 -150 {lab=vlatch}
C {lab_pin.sym} 430 -150 0 1 {name=p33 sig_type=std_logic lab=vlatch}
T {W=4 L=8: off-state load, its gate half the rail below its source.
Long and wide so that the sf and fs corners move it least: the trip spread
between them fits 30 codes of at most 25 mV.} 530 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=MN1
W=48
L=1
nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 280 80 240 80 {lab=sense}
C {lab_pin.sym} 240 80 0 0 {name=p37 sig_type=std_logic lab=sense}
N 320 50 320 20 {lab=n0}
C {lab_pin.sym} 320 20 0 1 {name=p39 sig_type=std_logic lab=n0}
N 320 110 320 150 {lab=vss}
C {lab_pin.sym} 320 150 0 1 {name=p41 sig_type=std_logic lab=vss}
N 320 80 430 80 {lab=vss}
C {lab_pin.sym} 430 80 0 1 {name=p43 sig_type=std_logic lab=vss}
T {W=48 L=1 nf=4: a strong nfet keeps the sense ratio low, which narrows the sf to fs spread.
L=1 halves the gate load on sense against L=2 at the same spread.
The four fingers share two drain stripes, so n0 carries two thirds of the source junction.} 530 60 0 0 0.2 0.2 {}
N 320 280 320 260 {lab=vlatch}
C {lab_pin.sym} 320 260 0 1 {name=p47 sig_type=std_logic lab=vlatch}
N 320 340 320 380 {lab=vss}
C {lab_pin.sym} 320 380 0 1 {name=p49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -150 0 0 {name=MP2
W=4
L=8
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1280 -150 1240 -150 {lab=bias}
C {lab_pin.sym} 1240 -150 0 0 {name=p53 sig_type=std_logic lab=bias}
N 1320 -180 1320 -210 {lab=trip}
C {lab_pin.sym} 1320 -210 0 1 {name=p55 sig_type=std_logic lab=trip}
N 1320 -120 1320 -80 {lab=trip}
C {lab_pin.sym} 1320 -80 0 1 {name=p57 sig_type=std_logic lab=trip}
N 1320 -150 1430 -150 {lab=trip}
C {lab_pin.sym} 1430 -150 0 1 {name=p59 sig_type=std_logic lab=trip}
T {W=4 L=8: dummy of MP1 with drain, source and body on trip.
trip steps opposite to vlatch when the latch switches.
Its gate charge cancels the kick that vlatch gives bias through MP1.} 1530 -170 0 0 0.2 0.2 {}
N 1320 50 1320 30 {lab=trip}
C {lab_pin.sym} 1320 30 0 1 {name=p63 sig_type=std_logic lab=trip}
N 1320 110 1320 150 {lab=vss}
C {lab_pin.sym} 1320 150 0 1 {name=p65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MM
W=24
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 300 0 0 {name=p90 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1320 270 0 1 {name=p91 sig_type=std_logic lab=trip}
C {lab_pin.sym} 1320 330 0 1 {name=p92 sig_type=std_logic lab=trip}
C {lab_pin.sym} 1320 300 0 1 {name=p93 sig_type=std_logic lab=vss}
T {MM W=24 L=0.15: source and drain on trip, so its 48 um of gate edge matches the
drain edge of MN1. trip swings opposite to n0, so the charge that n0 couples onto sense
through MN1 at a trip or a clear is taken back, and sense keeps its ratio after a clear.} 1400 270 0 0 0.2 0.2 {}
