v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TRIM0B}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TRIM0}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {static inverter, minimum size} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2
L=0.15
W=0.84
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
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=TRIM0}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=TRIM0B}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {static inverter, minimum size} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=TRIM0B}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=T0}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {code switch, half the drop of 0.3 uA} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=T0}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=UPB}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=S0}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
T {UP switch, half the drop of 0.3 uA} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5
L=1.3
W=1.1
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
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=S0}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=XP}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VDD}
T {0.3 uA, 1 of the UP source unit fingers} 1660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M6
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
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=TRIM1B}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=TRIM1}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSS}
T {static inverter, minimum size} 2060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M7
L=0.15
W=0.84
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
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=TRIM1}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=TRIM1B}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VDD}
T {static inverter, minimum size} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M8
L=0.15
W=1.0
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
C {lab_pin.sym} 420 270 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=TRIM1B}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=T1}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=VDD}
T {code switch, half the drop of 0.6 uA} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M9
L=0.15
W=1.0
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
C {lab_pin.sym} 820 270 0 1 {name=l33 lab=T1}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=UPB}
C {lab_pin.sym} 820 330 0 1 {name=l35 lab=S1}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=VDD}
T {UP switch, half the drop of 0.6 uA} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M10
L=1.3
W=2.2
nf=2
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
C {lab_pin.sym} 1220 270 0 1 {name=l37 lab=S1}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 1220 330 0 1 {name=l39 lab=XP}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=VDD}
T {0.6 uA, 2 of the UP source unit fingers} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M11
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
C {lab_pin.sym} 1620 270 0 1 {name=l41 lab=TRIM2B}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=TRIM2}
C {lab_pin.sym} 1620 330 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=VSS}
T {static inverter, minimum size} 1660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M12
L=0.15
W=0.84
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
C {lab_pin.sym} 2020 270 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=TRIM2}
C {lab_pin.sym} 2020 330 0 1 {name=l47 lab=TRIM2B}
C {lab_pin.sym} 2020 300 0 1 {name=l48 lab=VDD}
T {static inverter, minimum size} 2060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M13
L=0.15
W=2.0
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
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=TRIM2B}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=T2}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VDD}
T {code switch, half the drop of 1.2 uA} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M14
L=0.15
W=2.0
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
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=T2}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=UPB}
C {lab_pin.sym} 420 630 0 1 {name=l55 lab=S2}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=VDD}
T {UP switch, half the drop of 1.2 uA} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M15
L=1.3
W=4.4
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
C {lab_pin.sym} 820 570 0 1 {name=l57 lab=S2}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=VBP}
C {lab_pin.sym} 820 630 0 1 {name=l59 lab=XP}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=VDD}
T {1.2 uA, 4 of the UP source unit fingers} 860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M16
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
C {lab_pin.sym} 1220 570 0 1 {name=l61 lab=TRIM3B}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=TRIM3}
C {lab_pin.sym} 1220 630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=VSS}
T {static inverter, minimum size} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M17
L=0.15
W=0.84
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
C {lab_pin.sym} 1620 570 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=TRIM3}
C {lab_pin.sym} 1620 630 0 1 {name=l67 lab=TRIM3B}
C {lab_pin.sym} 1620 600 0 1 {name=l68 lab=VDD}
T {static inverter, minimum size} 1660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=M18
L=0.15
W=4.0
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
C {lab_pin.sym} 2020 570 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1980 600 0 0 {name=l70 lab=TRIM3B}
C {lab_pin.sym} 2020 630 0 1 {name=l71 lab=T3}
C {lab_pin.sym} 2020 600 0 1 {name=l72 lab=VDD}
T {code switch, half the drop of 2.4 uA} 2060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M19
L=0.15
W=4.0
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
C {lab_pin.sym} 20 870 0 1 {name=l73 lab=T3}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=UPB}
C {lab_pin.sym} 20 930 0 1 {name=l75 lab=S3}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=VDD}
T {UP switch, half the drop of 2.4 uA} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=M20
L=1.3
W=8.8
nf=8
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
C {lab_pin.sym} 420 870 0 1 {name=l77 lab=S3}
C {lab_pin.sym} 380 900 0 0 {name=l78 lab=VBP}
C {lab_pin.sym} 420 930 0 1 {name=l79 lab=XP}
C {lab_pin.sym} 420 900 0 1 {name=l80 lab=VDD}
T {2.4 uA, 8 of the UP source unit fingers} 460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M21
L=3.8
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
C {lab_pin.sym} 820 870 0 1 {name=l81 lab=XN}
C {lab_pin.sym} 780 900 0 0 {name=l82 lab=VBN}
C {lab_pin.sym} 820 930 0 1 {name=l83 lab=H1}
C {lab_pin.sym} 820 900 0 1 {name=l84 lab=VSS}
T {0.15 uA, half an LSB into DN} 860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M22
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
C {lab_pin.sym} 1220 870 0 1 {name=l85 lab=H1}
C {lab_pin.sym} 1180 900 0 0 {name=l86 lab=DN}
C {lab_pin.sym} 1220 930 0 1 {name=l87 lab=H2}
C {lab_pin.sym} 1220 900 0 1 {name=l88 lab=VSS}
T {DN switch, minimum size} 1260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=M23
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
C {lab_pin.sym} 1620 870 0 1 {name=l89 lab=H2}
C {lab_pin.sym} 1580 900 0 0 {name=l90 lab=CAL}
C {lab_pin.sym} 1620 930 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1620 900 0 1 {name=l92 lab=VSS}
T {calibration switch, minimum size} 1660 840 0 0 0.2 0.2 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=UPB}
C {ipin.sym} -300 -140 0 0 {name=p2 lab=DN}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=CAL}
C {ipin.sym} -300 -220 0 0 {name=p4 lab=TRIM0}
C {ipin.sym} -300 -260 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -300 -340 0 0 {name=p7 lab=TRIM3}
C {ipin.sym} -300 -380 0 0 {name=p8 lab=VBP}
C {ipin.sym} -300 -420 0 0 {name=p9 lab=VBN}
C {iopin.sym} -300 -460 0 0 {name=p10 lab=XP}
C {iopin.sym} -300 -500 0 0 {name=p11 lab=XN}
C {iopin.sym} -300 -540 0 0 {name=p12 lab=VDD}
C {iopin.sym} -300 -580 0 0 {name=p13 lab=VSS}
