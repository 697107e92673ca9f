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
C {ipin.sym} -40 -200 0 0 {name=p1 lab=n0}
N -40 -200 20 -200 {lab=n0}
C {lab_pin.sym} 20 -200 0 1 {name=l2 sig_type=std_logic lab=n0}
C {iopin.sym} -40 -160 0 0 {name=p3 lab=vshift}
N -40 -160 20 -160 {lab=vshift}
C {lab_pin.sym} 20 -160 0 1 {name=l4 sig_type=std_logic lab=vshift}
C {iopin.sym} -40 -120 0 0 {name=p5 lab=t3}
N -40 -120 20 -120 {lab=t3}
C {lab_pin.sym} 20 -120 0 1 {name=l6 sig_type=std_logic lab=t3}
C {iopin.sym} -40 -80 0 0 {name=p7 lab=t4}
N -40 -80 20 -80 {lab=t4}
C {lab_pin.sym} 20 -80 0 1 {name=l8 sig_type=std_logic lab=t4}
C {iopin.sym} -40 -40 0 0 {name=p9 lab=t5}
N -40 -40 20 -40 {lab=t5}
C {lab_pin.sym} 20 -40 0 1 {name=l10 sig_type=std_logic lab=t5}
C {iopin.sym} -40 0 0 0 {name=p11 lab=vss}
N -40 0 20 0 {lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {opin.sym} -40 40 0 0 {name=p13 lab=b4}
N -40 40 20 40 {lab=b4}
C {lab_pin.sym} 20 40 0 1 {name=l14 sig_type=std_logic lab=b4}
C {opin.sym} -40 80 0 0 {name=p15 lab=b1}
N -40 80 20 80 {lab=b1}
C {lab_pin.sym} 20 80 0 1 {name=l16 sig_type=std_logic lab=b1}
C {ipin.sym} -40 120 0 0 {name=p17 lab=clear}
N -40 120 20 120 {lab=clear}
C {lab_pin.sym} 20 120 0 1 {name=l18 sig_type=std_logic lab=clear}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -150 0 0 {name=MP1
W=0.5
L=1
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 280 -150 240 -150 {lab=n0}
C {lab_pin.sym} 240 -150 0 0 {name=l19 sig_type=std_logic lab=n0}
N 320 -180 320 -210 {lab=vshift}
C {lab_pin.sym} 320 -210 0 1 {name=l20 sig_type=std_logic lab=vshift}
N 320 -120 320 -90 {lab=b1}
C {lab_pin.sym} 320 -90 0 1 {name=l21 sig_type=std_logic lab=b1}
N 320 -150 430 -150 {lab=vshift}
C {lab_pin.sym} 430 -150 0 1 {name=l22 sig_type=std_logic lab=vshift}
T {W=0.5 L=1 lvt: raises b1 once its current passes the leakage of MPB,
which happens where n0 is about 0.12 V below vshift at every corner,
because both are the same kind of device. It runs from vshift, a latch output of its own.} 530 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=MPB
W=50
L=1
nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 280 100 240 100 {lab=b1}
C {lab_pin.sym} 240 100 0 0 {name=l23 sig_type=std_logic lab=b1}
N 320 70 320 40 {lab=b1}
C {lab_pin.sym} 320 40 0 1 {name=l24 sig_type=std_logic lab=b1}
N 320 130 320 160 {lab=vss}
C {lab_pin.sym} 320 160 0 1 {name=l25 sig_type=std_logic lab=vss}
N 320 100 430 100 {lab=b1}
C {lab_pin.sym} 430 100 0 1 {name=l26 sig_type=std_logic lab=b1}
T {W=50 L=1 nf=10 lvt: off-state pull-down, gate, source and well on b1, one hundred times MP1.
It only leaks, so inverter 1 never carries more than this leakage while n0 moves,
and b1 rises without delay when n0 falls. Its own well, not shared with MP1.} 530 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 350 0 0 {name=MNR
W=0.42
L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 280 350 240 350 {lab=clear}
C {lab_pin.sym} 240 350 0 0 {name=l27 sig_type=std_logic lab=clear}
N 320 320 320 290 {lab=b1}
C {lab_pin.sym} 320 290 0 1 {name=l28 sig_type=std_logic lab=b1}
N 320 380 320 410 {lab=vss}
C {lab_pin.sym} 320 410 0 1 {name=l29 sig_type=std_logic lab=vss}
N 320 350 430 350 {lab=vss}
C {lab_pin.sym} 430 350 0 1 {name=l30 sig_type=std_logic lab=vss}
T {W=0.42 L=0.5: clears b1 while clear is high, so the feedback of the input stage
is open when the clear ends. MPB alone would take milliseconds at 0 C.} 530 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=MP2
W=0.5
L=1
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 880 -150 840 -150 {lab=b1}
C {lab_pin.sym} 840 -150 0 0 {name=l31 sig_type=std_logic lab=b1}
N 920 -180 920 -210 {lab=t3}
C {lab_pin.sym} 920 -210 0 1 {name=l32 sig_type=std_logic lab=t3}
N 920 -120 920 -90 {lab=b2}
C {lab_pin.sym} 920 -90 0 1 {name=l33 sig_type=std_logic lab=b2}
N 920 -150 1030 -150 {lab=t3}
C {lab_pin.sym} 1030 -150 0 1 {name=l34 sig_type=std_logic lab=t3}
T {W=0.5 L=1: idles one tap step off,
far below 1% of the tap string current.} 1130 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MN2
W=0.5
L=1
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 880 100 840 100 {lab=b1}
C {lab_pin.sym} 840 100 0 0 {name=l35 sig_type=std_logic lab=b1}
N 920 70 920 40 {lab=b2}
C {lab_pin.sym} 920 40 0 1 {name=l36 sig_type=std_logic lab=b2}
N 920 130 920 160 {lab=vss}
C {lab_pin.sym} 920 160 0 1 {name=l37 sig_type=std_logic lab=vss}
N 920 100 1030 100 {lab=vss}
C {lab_pin.sym} 1030 100 0 1 {name=l38 sig_type=std_logic lab=vss}
T {W=0.5 L=1: long to keep idle leakage in fA.
The tap current sets the speed.} 1130 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -150 0 0 {name=MP3
W=0.5
L=1
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1480 -150 1440 -150 {lab=b2}
C {lab_pin.sym} 1440 -150 0 0 {name=l39 sig_type=std_logic lab=b2}
N 1520 -180 1520 -210 {lab=t4}
C {lab_pin.sym} 1520 -210 0 1 {name=l40 sig_type=std_logic lab=t4}
N 1520 -120 1520 -90 {lab=b3}
C {lab_pin.sym} 1520 -90 0 1 {name=l41 sig_type=std_logic lab=b3}
N 1520 -150 1630 -150 {lab=t4}
C {lab_pin.sym} 1630 -150 0 1 {name=l42 sig_type=std_logic lab=t4}
T {W=0.5 L=1, as MP2.} 1730 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MN3
W=0.5
L=1
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1480 100 1440 100 {lab=b2}
C {lab_pin.sym} 1440 100 0 0 {name=l43 sig_type=std_logic lab=b2}
N 1520 70 1520 40 {lab=b3}
C {lab_pin.sym} 1520 40 0 1 {name=l44 sig_type=std_logic lab=b3}
N 1520 130 1520 160 {lab=vss}
C {lab_pin.sym} 1520 160 0 1 {name=l45 sig_type=std_logic lab=vss}
N 1520 100 1630 100 {lab=vss}
C {lab_pin.sym} 1630 100 0 1 {name=l46 sig_type=std_logic lab=vss}
T {W=0.5 L=1, as MN2.} 1730 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -150 0 0 {name=MP4
W=0.5
L=1
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2080 -150 2040 -150 {lab=b3}
C {lab_pin.sym} 2040 -150 0 0 {name=l47 sig_type=std_logic lab=b3}
N 2120 -180 2120 -210 {lab=t5}
C {lab_pin.sym} 2120 -210 0 1 {name=l48 sig_type=std_logic lab=t5}
N 2120 -120 2120 -90 {lab=b4}
C {lab_pin.sym} 2120 -90 0 1 {name=l49 sig_type=std_logic lab=b4}
N 2120 -150 2230 -150 {lab=t5}
C {lab_pin.sym} 2230 -150 0 1 {name=l50 sig_type=std_logic lab=t5}
T {W=0.5 L=1, as MP2.} 2330 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=MN4
W=0.5
L=1
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2080 100 2040 100 {lab=b3}
C {lab_pin.sym} 2040 100 0 0 {name=l51 sig_type=std_logic lab=b3}
N 2120 70 2120 40 {lab=b4}
C {lab_pin.sym} 2120 40 0 1 {name=l52 sig_type=std_logic lab=b4}
N 2120 130 2120 160 {lab=vss}
C {lab_pin.sym} 2120 160 0 1 {name=l53 sig_type=std_logic lab=vss}
N 2120 100 2230 100 {lab=vss}
C {lab_pin.sym} 2230 100 0 1 {name=l54 sig_type=std_logic lab=vss}
T {W=0.5 L=1, as MN2.} 2330 70 0 0 0.2 0.2 {}
