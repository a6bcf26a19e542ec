v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=2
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=OUT}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=G}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {sense, 3.3 uA at 0.4 V, off above 0.8 V} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2
L=2
W=31
nf=62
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
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=G}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=G}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=R}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {mirror reference, 62 unit fingers of 0.5/2 um against the output finger} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3
L=0.15
W=26.04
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
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=R}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {replica of the output switch, 62 times} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4
L=2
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
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=XN}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=G}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=S}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {output, one unit finger, 1/62 by fingers, about 1/74 at OUT = 0.4 V because its drain sits on XN (bench margins)} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5
L=0.15
W=0.42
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
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=S}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=DN}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {output switch, minimum size} 1660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C1 model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l21 lab=G}
C {lab_pin.sym} 2000 30 0 0 {name=l22 lab=VSS}
T {2 pF, holds the kicks of the DN gate and the drawn switch lines on G to a few mV} 2060 -60 0 0 0.2 0.2 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=OUT}
C {ipin.sym} -300 -140 0 0 {name=p2 lab=DN}
C {iopin.sym} -300 -180 0 0 {name=p3 lab=XN}
C {iopin.sym} -300 -220 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -260 0 0 {name=p5 lab=VSS}
