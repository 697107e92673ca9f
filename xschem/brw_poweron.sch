v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
brw_poweron.sch
Power-on set of the latch
--------------------------------------------} -40 -480 0 0 0.3 0.3 {}
C {iopin.sym} -40 -200 0 0 {name=p1 lab=vdd}
N -40 -200 20 -200 {lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {iopin.sym} -40 -160 0 0 {name=p3 lab=vss}
N -40 -160 20 -160 {lab=vss}
C {lab_pin.sym} 20 -160 0 1 {name=l4 sig_type=std_logic lab=vss}
C {iopin.sym} -40 -120 0 0 {name=p5 lab=trip}
N -40 -120 20 -120 {lab=trip}
C {lab_pin.sym} 20 -120 0 1 {name=l6 sig_type=std_logic lab=trip}
C {ipin.sym} -40 -80 0 0 {name=p7 lab=vlatch}
N -40 -80 20 -80 {lab=vlatch}
C {lab_pin.sym} 20 -80 0 1 {name=l8 sig_type=std_logic lab=vlatch}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -150 0 0 {name=MH
W=0.42
L=1
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 280 -150 240 -150 {lab=held}
C {lab_pin.sym} 240 -150 0 0 {name=l9 sig_type=std_logic lab=held}
N 320 -180 320 -210 {lab=vdd}
C {lab_pin.sym} 320 -210 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 320 -120 320 -90 {lab=held}
C {lab_pin.sym} 320 -90 0 1 {name=l11 sig_type=std_logic lab=held}
N 320 -150 430 -150 {lab=held}
C {lab_pin.sym} 430 -150 0 1 {name=l12 sig_type=std_logic lab=held}
T {W=0.42 L=1 lvt diode: held follows a ramp within a few tenths
and blocks when the rail falls.} 530 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 100 0 0 {name=CH model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 300 70 300 40 {lab=held}
C {lab_pin.sym} 300 40 0 1 {name=l13 sig_type=std_logic lab=held}
N 300 130 300 160 {lab=vss}
C {lab_pin.sym} 300 160 0 1 {name=l14 sig_type=std_logic lab=vss}
T {10 x 10 um, 200 fF: powers disarm through the fall
and holds it through the outage.} 530 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -150 0 0 {name=MP
W=0.42
L=8
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 880 -150 840 -150 {lab=vdd}
C {lab_pin.sym} 840 -150 0 0 {name=l15 sig_type=std_logic lab=vdd}
N 920 -180 920 -210 {lab=held}
C {lab_pin.sym} 920 -210 0 1 {name=l16 sig_type=std_logic lab=held}
N 920 -120 920 -90 {lab=disarm}
C {lab_pin.sym} 920 -90 0 1 {name=l17 sig_type=std_logic lab=disarm}
N 920 -150 1030 -150 {lab=held}
C {lab_pin.sym} 1030 -150 0 1 {name=l18 sig_type=std_logic lab=held}
T {W=0.42 L=8 lvt: pulls disarm up from held as the rail falls.
Long, so it stays below the stack while the rail is above the reset level.} 1130 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MN
W=0.42
L=1
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 880 100 840 100 {lab=vdd}
C {lab_pin.sym} 840 100 0 0 {name=l19 sig_type=std_logic lab=vdd}
N 920 70 920 40 {lab=disarm}
C {lab_pin.sym} 920 40 0 1 {name=l20 sig_type=std_logic lab=disarm}
N 920 130 920 160 {lab=mid}
C {lab_pin.sym} 920 160 0 1 {name=l21 sig_type=std_logic lab=mid}
N 920 100 1030 100 {lab=vss}
C {lab_pin.sym} 1030 100 0 1 {name=l22 sig_type=std_logic lab=vss}
T {W=0.42 L=1: rail-gated top of the stack that holds disarm low.} 1130 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 350 0 0 {name=MS
W=0.42
L=1
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 880 350 840 350 {lab=armed}
C {lab_pin.sym} 840 350 0 0 {name=l23 sig_type=std_logic lab=armed}
N 920 320 920 290 {lab=mid}
C {lab_pin.sym} 920 290 0 1 {name=l24 sig_type=std_logic lab=mid}
N 920 380 920 410 {lab=foot}
C {lab_pin.sym} 920 410 0 1 {name=l25 sig_type=std_logic lab=foot}
N 920 350 1030 350 {lab=vss}
C {lab_pin.sym} 1030 350 0 1 {name=l26 sig_type=std_logic lab=vss}
T {W=0.42 L=1: opens the stack once disarmed, so the rising rail cannot rearm it.} 1130 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 600 0 0 {name=MY
W=2
L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 880 600 840 600 {lab=foot}
C {lab_pin.sym} 840 600 0 0 {name=l27 sig_type=std_logic lab=foot}
N 920 570 920 540 {lab=foot}
C {lab_pin.sym} 920 540 0 1 {name=l28 sig_type=std_logic lab=foot}
N 920 630 920 660 {lab=vss}
C {lab_pin.sym} 920 660 0 1 {name=l29 sig_type=std_logic lab=vss}
N 920 600 1030 600 {lab=vss}
C {lab_pin.sym} 1030 600 0 1 {name=l30 sig_type=std_logic lab=vss}
T {W=2 L=0.5 lvt diode: one drop under the stack puts the reset level at 0.7 to 1.1 V.
Wide, so the drop stays small.} 1130 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 850 0 0 {name=CD model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
N 900 820 900 790 {lab=disarm}
C {lab_pin.sym} 900 790 0 1 {name=l31 sig_type=std_logic lab=disarm}
N 900 880 900 910 {lab=vss}
C {lab_pin.sym} 900 910 0 1 {name=l32 sig_type=std_logic lab=vss}
T {3 x 3 um, 18 fF against edges coupled onto disarm.} 1130 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -150 0 0 {name=MQ
W=0.42
L=16
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1480 -150 1440 -150 {lab=armed}
C {lab_pin.sym} 1440 -150 0 0 {name=l33 sig_type=std_logic lab=armed}
N 1520 -180 1520 -210 {lab=held}
C {lab_pin.sym} 1520 -210 0 1 {name=l34 sig_type=std_logic lab=held}
N 1520 -120 1520 -90 {lab=disarm}
C {lab_pin.sym} 1520 -90 0 1 {name=l35 sig_type=std_logic lab=disarm}
N 1520 -150 1630 -150 {lab=held}
C {lab_pin.sym} 1630 -150 0 1 {name=l36 sig_type=std_logic lab=held}
T {W=0.42 L=16 lvt: holds disarm up while armed is low.
Long, so the rearm pair overcomes it at 1.62 V at fs.} 1730 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MK
W=0.42
L=1
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1480 100 1440 100 {lab=disarm}
C {lab_pin.sym} 1440 100 0 0 {name=l37 sig_type=std_logic lab=disarm}
N 1520 70 1520 40 {lab=vdd}
C {lab_pin.sym} 1520 40 0 1 {name=l38 sig_type=std_logic lab=vdd}
N 1520 130 1520 160 {lab=armed}
C {lab_pin.sym} 1520 160 0 1 {name=l39 sig_type=std_logic lab=armed}
N 1520 100 1630 100 {lab=vdd}
C {lab_pin.sym} 1630 100 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {W=0.42 L=1: keeps armed on the rail. Regular threshold,
so it stays off while disarm lags the rail on a ramp.} 1730 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 350 0 0 {name=MD
W=0.42
L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1480 350 1440 350 {lab=disarm}
C {lab_pin.sym} 1440 350 0 0 {name=l41 sig_type=std_logic lab=disarm}
N 1520 320 1520 290 {lab=armed}
C {lab_pin.sym} 1520 290 0 1 {name=l42 sig_type=std_logic lab=armed}
N 1520 380 1520 410 {lab=foot}
C {lab_pin.sym} 1520 410 0 1 {name=l43 sig_type=std_logic lab=foot}
N 1520 350 1630 350 {lab=vss}
C {lab_pin.sym} 1630 350 0 1 {name=l44 sig_type=std_logic lab=vss}
T {W=0.42 L=0.5: pulls armed down once disarmed. Its source on foot,
so the low level that the stack leaves on disarm keeps it off.} 1730 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=CS model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 1500 570 1500 540 {lab=armed}
C {lab_pin.sym} 1500 540 0 1 {name=l45 sig_type=std_logic lab=armed}
N 1500 630 1500 660 {lab=vss}
C {lab_pin.sym} 1500 660 0 1 {name=l46 sig_type=std_logic lab=vss}
T {5 x 5 um, 50 fF: holds armed low on a ramp from 0 V,
so the block also fires at power-up.} 1730 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -150 0 0 {name=MF
W=1
L=2
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2080 -150 2040 -150 {lab=armed}
C {lab_pin.sym} 2040 -150 0 0 {name=l47 sig_type=std_logic lab=armed}
N 2120 -180 2120 -210 {lab=vdd}
C {lab_pin.sym} 2120 -210 0 1 {name=l48 sig_type=std_logic lab=vdd}
N 2120 -120 2120 -90 {lab=trip}
C {lab_pin.sym} 2120 -90 0 1 {name=l49 sig_type=std_logic lab=trip}
N 2120 -150 2230 -150 {lab=vdd}
C {lab_pin.sym} 2230 -150 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {W=1 L=2 lvt: pulls trip up while armed is low, 4 to 13 times the NOR pull-down on b4
from 1 V of rail. Conducts from 0.5 V and leaks 4 pA at tt.} 2330 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=MR
W=1
L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2080 100 2040 100 {lab=trip}
C {lab_pin.sym} 2040 100 0 0 {name=l51 sig_type=std_logic lab=trip}
N 2120 70 2120 40 {lab=disarm}
C {lab_pin.sym} 2120 40 0 1 {name=l52 sig_type=std_logic lab=disarm}
N 2120 130 2120 160 {lab=rearm}
C {lab_pin.sym} 2120 160 0 1 {name=l53 sig_type=std_logic lab=rearm}
N 2120 100 2230 100 {lab=vss}
C {lab_pin.sym} 2230 100 0 1 {name=l54 sig_type=std_logic lab=vss}
T {W=1 L=0.5: pulls disarm down once trip is high, stronger than MQ.} 2330 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 350 0 0 {name=MZ
W=1
L=0.5
nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2080 350 2040 350 {lab=rearm}
C {lab_pin.sym} 2040 350 0 0 {name=l55 sig_type=std_logic lab=rearm}
N 2120 320 2120 290 {lab=rearm}
C {lab_pin.sym} 2120 290 0 1 {name=l56 sig_type=std_logic lab=rearm}
N 2120 380 2120 410 {lab=vlatch}
C {lab_pin.sym} 2120 410 0 1 {name=l57 sig_type=std_logic lab=vlatch}
N 2120 350 2230 350 {lab=vss}
C {lab_pin.sym} 2230 350 0 1 {name=l58 sig_type=std_logic lab=vss}
T {W=1 L=0.5 diode into vlatch: rearm needs trip two thresholds above vlatch,
so it waits for vlatch to fall and the rail to pass 0.9 to 1.4 V.} 2330 320 0 0 0.2 0.2 {}
