v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MI0N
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
T {code inverter} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MI0P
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
T {code inverter} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MT0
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
T {code switch, static, width scaled to the slice current} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MS0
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
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=T0}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=D0}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
T {LSB slice, 1 unit finger of the UP source} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MA0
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
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=D0}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=UPB}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=XP}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VDD}
T {steers the slice into XP while UP is on} 1660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MB0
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
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=D0}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=UP}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=XPD}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=VDD}
T {steers the slice into the UP copy while UP is off, so its source never switches} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MI1N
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
C {lab_pin.sym} 420 270 0 1 {name=l25 lab=TRIM1B}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=TRIM1}
C {lab_pin.sym} 420 330 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l28 lab=VSS}
T {code inverter} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MI1P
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
C {lab_pin.sym} 820 270 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l30 lab=TRIM1}
C {lab_pin.sym} 820 330 0 1 {name=l31 lab=TRIM1B}
C {lab_pin.sym} 820 300 0 1 {name=l32 lab=VDD}
T {code inverter} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MT1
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
C {lab_pin.sym} 1220 270 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=TRIM1B}
C {lab_pin.sym} 1220 330 0 1 {name=l35 lab=T1}
C {lab_pin.sym} 1220 300 0 1 {name=l36 lab=VDD}
T {code switch, static, width scaled to the slice current} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MS1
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
C {lab_pin.sym} 1620 270 0 1 {name=l37 lab=T1}
C {lab_pin.sym} 1580 300 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 1620 330 0 1 {name=l39 lab=D1}
C {lab_pin.sym} 1620 300 0 1 {name=l40 lab=VDD}
T {2 LSB slice, 2 unit fingers of the UP source} 1660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MA1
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
C {lab_pin.sym} 20 570 0 1 {name=l41 lab=D1}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=UPB}
C {lab_pin.sym} 20 630 0 1 {name=l43 lab=XP}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=VDD}
T {steers the slice into XP while UP is on} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MB1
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
C {lab_pin.sym} 420 570 0 1 {name=l45 lab=D1}
C {lab_pin.sym} 380 600 0 0 {name=l46 lab=UP}
C {lab_pin.sym} 420 630 0 1 {name=l47 lab=XPD}
C {lab_pin.sym} 420 600 0 1 {name=l48 lab=VDD}
T {steers the slice into the UP copy while UP is off, so its source never switches} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MI2N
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
C {lab_pin.sym} 820 570 0 1 {name=l49 lab=TRIM2B}
C {lab_pin.sym} 780 600 0 0 {name=l50 lab=TRIM2}
C {lab_pin.sym} 820 630 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l52 lab=VSS}
T {code inverter} 860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MI2P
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
C {lab_pin.sym} 1220 570 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l54 lab=TRIM2}
C {lab_pin.sym} 1220 630 0 1 {name=l55 lab=TRIM2B}
C {lab_pin.sym} 1220 600 0 1 {name=l56 lab=VDD}
T {code inverter} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MT2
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
C {lab_pin.sym} 1620 570 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1580 600 0 0 {name=l58 lab=TRIM2B}
C {lab_pin.sym} 1620 630 0 1 {name=l59 lab=T2}
C {lab_pin.sym} 1620 600 0 1 {name=l60 lab=VDD}
T {code switch, static, width scaled to the slice current} 1660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MS2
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
C {lab_pin.sym} 20 870 0 1 {name=l61 lab=T2}
C {lab_pin.sym} -20 900 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 20 930 0 1 {name=l63 lab=D2}
C {lab_pin.sym} 20 900 0 1 {name=l64 lab=VDD}
T {4 LSB slice, 4 unit fingers of the UP source} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MA2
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
C {lab_pin.sym} 420 870 0 1 {name=l65 lab=D2}
C {lab_pin.sym} 380 900 0 0 {name=l66 lab=UPB}
C {lab_pin.sym} 420 930 0 1 {name=l67 lab=XP}
C {lab_pin.sym} 420 900 0 1 {name=l68 lab=VDD}
T {steers the slice into XP while UP is on} 460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MB2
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
C {lab_pin.sym} 820 870 0 1 {name=l69 lab=D2}
C {lab_pin.sym} 780 900 0 0 {name=l70 lab=UP}
C {lab_pin.sym} 820 930 0 1 {name=l71 lab=XPD}
C {lab_pin.sym} 820 900 0 1 {name=l72 lab=VDD}
T {steers the slice into the UP copy while UP is off, so its source never switches} 860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MI3N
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
C {lab_pin.sym} 1220 870 0 1 {name=l73 lab=TRIM3B}
C {lab_pin.sym} 1180 900 0 0 {name=l74 lab=TRIM3}
C {lab_pin.sym} 1220 930 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=l76 lab=VSS}
T {code inverter} 1260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MI3P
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
C {lab_pin.sym} 1620 870 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1580 900 0 0 {name=l78 lab=TRIM3}
C {lab_pin.sym} 1620 930 0 1 {name=l79 lab=TRIM3B}
C {lab_pin.sym} 1620 900 0 1 {name=l80 lab=VDD}
T {code inverter} 1660 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MT3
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
C {lab_pin.sym} 20 1170 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l82 lab=TRIM3B}
C {lab_pin.sym} 20 1230 0 1 {name=l83 lab=T3}
C {lab_pin.sym} 20 1200 0 1 {name=l84 lab=VDD}
T {code switch, static, width scaled to the slice current} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MS3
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
C {lab_pin.sym} 420 1170 0 1 {name=l85 lab=T3}
C {lab_pin.sym} 380 1200 0 0 {name=l86 lab=VBP}
C {lab_pin.sym} 420 1230 0 1 {name=l87 lab=D3}
C {lab_pin.sym} 420 1200 0 1 {name=l88 lab=VDD}
T {8 LSB slice, 8 unit fingers of the UP source} 460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MA3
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
C {lab_pin.sym} 820 1170 0 1 {name=l89 lab=D3}
C {lab_pin.sym} 780 1200 0 0 {name=l90 lab=UPB}
C {lab_pin.sym} 820 1230 0 1 {name=l91 lab=XP}
C {lab_pin.sym} 820 1200 0 1 {name=l92 lab=VDD}
T {steers the slice into XP while UP is on} 860 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MB3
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
C {lab_pin.sym} 1220 1170 0 1 {name=l93 lab=D3}
C {lab_pin.sym} 1180 1200 0 0 {name=l94 lab=UP}
C {lab_pin.sym} 1220 1230 0 1 {name=l95 lab=XPD}
C {lab_pin.sym} 1220 1200 0 1 {name=l96 lab=VDD}
T {steers the slice into the UP copy while UP is off, so its source never switches} 1260 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MTH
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
C {lab_pin.sym} 1620 1170 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1580 1200 0 0 {name=l98 lab=CAL}
C {lab_pin.sym} 1620 1230 0 1 {name=l99 lab=TH}
C {lab_pin.sym} 1620 1200 0 1 {name=l100 lab=VDD}
T {half-LSB switch, off while CAL is high} 1660 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MSH1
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
C {lab_pin.sym} 20 1470 0 1 {name=l101 lab=TH}
C {lab_pin.sym} -20 1500 0 0 {name=l102 lab=VBP}
C {lab_pin.sym} 20 1530 0 1 {name=l103 lab=MH}
C {lab_pin.sym} 20 1500 0 1 {name=l104 lab=VDD}
T {half-LSB slice, two unit fingers in series} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MSH2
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
C {lab_pin.sym} 420 1470 0 1 {name=l105 lab=MH}
C {lab_pin.sym} 380 1500 0 0 {name=l106 lab=VBP}
C {lab_pin.sym} 420 1530 0 1 {name=l107 lab=DH}
C {lab_pin.sym} 420 1500 0 1 {name=l108 lab=VDD}
T {half-LSB slice, two unit fingers in series} 460 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MAH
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
C {lab_pin.sym} 820 1470 0 1 {name=l109 lab=DH}
C {lab_pin.sym} 780 1500 0 0 {name=l110 lab=UPB}
C {lab_pin.sym} 820 1530 0 1 {name=l111 lab=XP}
C {lab_pin.sym} 820 1500 0 1 {name=l112 lab=VDD}
T {steers the half slice into XP while UP is on} 860 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MBH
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
C {lab_pin.sym} 1220 1470 0 1 {name=l113 lab=DH}
C {lab_pin.sym} 1180 1500 0 0 {name=l114 lab=UP}
C {lab_pin.sym} 1220 1530 0 1 {name=l115 lab=XPD}
C {lab_pin.sym} 1220 1500 0 1 {name=l116 lab=VDD}
T {steers the half slice into the UP copy while UP is off} 1260 1440 0 0 0.2 0.2 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=UPB}
C {ipin.sym} -300 -140 0 0 {name=p2 lab=UP}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=CAL}
C {ipin.sym} -300 -220 0 0 {name=p4 lab=TRIM0}
C {ipin.sym} -300 -260 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -300 -340 0 0 {name=p7 lab=TRIM3}
C {ipin.sym} -300 -380 0 0 {name=p8 lab=VBP}
C {iopin.sym} -300 -420 0 0 {name=p9 lab=XP}
C {iopin.sym} -300 -460 0 0 {name=p10 lab=XPD}
C {iopin.sym} -300 -500 0 0 {name=p11 lab=VDD}
C {iopin.sym} -300 -540 0 0 {name=p12 lab=VSS}
