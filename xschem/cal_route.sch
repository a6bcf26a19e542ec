v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -100 0 0 {name=p0 lab=OUT}
C {iopin.sym} -400 -140 0 0 {name=p1 lab=VCTRL}
C {opin.sym} -400 -180 0 0 {name=p2 lab=VCAL}
C {opin.sym} -400 -220 0 0 {name=p3 lab=VREF}
C {iopin.sym} -400 -260 0 0 {name=p4 lab=VHALF}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=CAL}
C {ipin.sym} -400 -340 0 0 {name=p6 lab=PRE}
C {iopin.sym} -400 -380 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -420 0 0 {name=p8 lab=VSS}
T {S1, loop path, closed while CAL is low} 0 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -480 0 0 {name=M1
L=0.15
W=40
nf=4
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
C {lab_pin.sym} 20 -510 0 0 {name=l1 lab=OUT}
C {lab_pin.sym} -20 -480 0 0 {name=l2 lab=CALB}
C {lab_pin.sym} 20 -450 0 0 {name=l3 lab=VCTRL}
C {lab_pin.sym} 20 -480 0 0 {name=l4 lab=VSS}
T {40/0.15, regular threshold, leaks 0.4 nA at ff 1.98 V 125 C with VCTRL at 0 V} 60 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -380 0 0 {name=M2
L=0.35
W=176
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -410 0 0 {name=l5 lab=OUT}
C {lab_pin.sym} -20 -380 0 0 {name=l6 lab=CAL}
C {lab_pin.sym} 20 -350 0 0 {name=l7 lab=VCTRL}
C {lab_pin.sym} 20 -380 0 0 {name=l8 lab=VDD}
T {176/0.35 LVT, keeps S1 under 400 ohm at ss 1.62 V -40 C mid-rail, 4.1 nA off at ff 1.98 V 125 C} 60 -400 0 0 0.2 0.2 {}
T {S2, calibration path, closed while CAL is high} 0 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -220 0 0 {name=M3
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -250 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} -20 -220 0 0 {name=l10 lab=CAL}
C {lab_pin.sym} 20 -190 0 0 {name=l11 lab=VCAL}
C {lab_pin.sym} 20 -220 0 0 {name=l12 lab=VSS}
T {4/0.35 LVT, carries only the UP-DN difference, no dead band at ss -40 C} 60 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 0 0 {name=M4
L=0.35
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -150 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} -20 -120 0 0 {name=l14 lab=CALB}
C {lab_pin.sym} 20 -90 0 0 {name=l15 lab=VCAL}
C {lab_pin.sym} 20 -120 0 0 {name=l16 lab=VDD}
T {8/0.35 LVT, small to keep leakage off OUT} 60 -140 0 0 0.2 0.2 {}
T {S3 and replica S3R, drawn alike so their injection cancels} 600 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -480 0 0 {name=M5
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -510 0 0 {name=l17 lab=VCAL}
C {lab_pin.sym} 580 -480 0 0 {name=l18 lab=PRE}
C {lab_pin.sym} 620 -450 0 0 {name=l19 lab=VHALF}
C {lab_pin.sym} 620 -480 0 0 {name=l20 lab=VSS}
T {4/0.35 LVT, settles 2 pF from 250 mV within 200 ns at ss -40 C} 660 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -380 0 0 {name=M6
L=0.35
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -410 0 0 {name=l21 lab=VCAL}
C {lab_pin.sym} 580 -380 0 0 {name=l22 lab=PREB}
C {lab_pin.sym} 620 -350 0 0 {name=l23 lab=VHALF}
C {lab_pin.sym} 620 -380 0 0 {name=l24 lab=VDD}
T {8/0.35 LVT, cancels part of the M5 charge} 660 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -260 0 0 {name=M7
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -290 0 0 {name=l25 lab=VREF}
C {lab_pin.sym} 580 -260 0 0 {name=l26 lab=PRE}
C {lab_pin.sym} 620 -230 0 0 {name=l27 lab=VHALF}
C {lab_pin.sym} 620 -260 0 0 {name=l28 lab=VSS}
T {copy of M5, own instance for mismatch} 660 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -160 0 0 {name=M8
L=0.35
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -190 0 0 {name=l29 lab=VREF}
C {lab_pin.sym} 580 -160 0 0 {name=l30 lab=PREB}
C {lab_pin.sym} 620 -130 0 0 {name=l31 lab=VHALF}
C {lab_pin.sym} 620 -160 0 0 {name=l32 lab=VDD}
T {copy of M6, own instance for mismatch} 660 -180 0 0 0.2 0.2 {}
T {Ccal and Cref} 1200 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -480 0 0 {name=C1 model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -510 0 0 {name=l33 lab=VCAL}
C {lab_pin.sym} 1200 -450 0 0 {name=l34 lab=VSS}
T {2 pF, 1 LSB is 60 mV over 400 ns} 1240 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -360 0 0 {name=C2 model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -390 0 0 {name=l35 lab=VREF}
C {lab_pin.sym} 1200 -330 0 0 {name=l36 lab=VSS}
T {2 pF, matches C1} 1240 -380 0 0 0.2 0.2 {}
T {Gate complements} 1200 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M9
L=0.15
W=2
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
C {lab_pin.sym} 1220 -230 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l38 lab=CAL}
C {lab_pin.sym} 1220 -170 0 0 {name=l39 lab=CALB}
C {lab_pin.sym} 1220 -200 0 0 {name=l40 lab=VDD}
T {2/0.15, edges of a few ns into about 100 fF of S1 and S2 gates} 1260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M10
L=0.15
W=1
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
C {lab_pin.sym} 1220 -130 0 0 {name=l41 lab=CALB}
C {lab_pin.sym} 1180 -100 0 0 {name=l42 lab=CAL}
C {lab_pin.sym} 1220 -70 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 -100 0 0 {name=l44 lab=VSS}
T {1/0.15, half the PMOS width} 1260 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 20 0 0 {name=M11
L=0.15
W=1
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
C {lab_pin.sym} 1220 -10 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1180 20 0 0 {name=l46 lab=PRE}
C {lab_pin.sym} 1220 50 0 0 {name=l47 lab=PREB}
C {lab_pin.sym} 1220 20 0 0 {name=l48 lab=VDD}
T {1/0.15, two S3 PMOS gates, about 50 fF} 1260 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=M12
L=0.15
W=0.5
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
C {lab_pin.sym} 1220 90 0 0 {name=l49 lab=PREB}
C {lab_pin.sym} 1180 120 0 0 {name=l50 lab=PRE}
C {lab_pin.sym} 1220 150 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 120 0 0 {name=l52 lab=VSS}
T {0.5/0.15, half the PMOS width} 1260 100 0 0 0.2 0.2 {}
