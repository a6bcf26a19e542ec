v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=20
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=SD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=OUT}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {sense, in triode above 0.7 V, about 0.9 uA at VDD - 0.4 V} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2
L=0.15
W=5.04
nf=4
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
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=R}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {replica of the output switch, 12 times} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3
L=2
W=6
nf=12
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
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=R}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=G}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=G}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {mirror reference, 12 unit fingers of 0.5/2 um against the output finger} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=UPB}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=S}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
T {output switch, minimum size} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=S}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=G}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=XP}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VDD}
T {output, one unit finger, 1/12 by fingers, 1/12.5 at VDD - 0.4 V (bench margins)} 1660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M6
L=0.5
W=3
nf=6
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
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=G}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=VCN}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=SD}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSS}
T {cascode on VCN, holds the sense drain near 0.15 V} 2060 -60 0 0 0.2 0.2 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=OUT}
C {ipin.sym} -300 -140 0 0 {name=p2 lab=UPB}
C {iopin.sym} -300 -180 0 0 {name=p3 lab=XP}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=VCN}
C {iopin.sym} -300 -220 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -260 0 0 {name=p5 lab=VSS}
