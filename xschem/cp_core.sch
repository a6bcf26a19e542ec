v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=4.8
W=12
nf=2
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {10 uA diode, two 6/4.8 fingers, 58 um2, long so that the VBP drain swing moves it under 1.3 %} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2
L=4.8
W=12
nf=2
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
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VBP}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {10 uA into the VBP reference leg, matches M1} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3
L=4.8
W=7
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
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=VCP}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {5.8 uA into the VCP diode, sets the UP source and cascode split, same length as M1} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4
L=0.5
W=2.5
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
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=VCP}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VCP}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
T {diode at the UP cascode finger width, 2.5/0.5 um, sets VCP so that the short cascode keeps 40 mV at 125 C} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5
L=0.15
W=8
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
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=SA}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VDD}
T {replica of the UP switch at 10 uA} 1660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M6
L=1.3
W=36.3
nf=33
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
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=SA}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=QA}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VDD}
T {VBP reference, 33 unit fingers of 1.1 um} 2060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M7
L=0.25
W=9
nf=9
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
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=QA}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=VCP}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=VBP}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VDD}
T {cascode at UP cascode density, 9 fingers of 1/0.25 um for 11 uA} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M8
L=0.15
W=22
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
C {lab_pin.sym} 420 270 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=SB}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=VDD}
T {replica of the UP switch at 25 uA} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M9
L=1.3
W=91.3
nf=83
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
C {lab_pin.sym} 820 270 0 1 {name=l33 lab=SB}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 820 330 0 1 {name=l35 lab=QB}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=VDD}
T {25 uA into the VBN leg, 83 unit fingers, 119 um2 for the DN mismatch} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M10
L=0.25
W=22
nf=22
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
C {lab_pin.sym} 1220 270 0 1 {name=l37 lab=QB}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=VCP}
C {lab_pin.sym} 1220 330 0 1 {name=l39 lab=VBN}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=VDD}
T {cascode at UP cascode density, 22 fingers of 1/0.25 um} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M11
L=0.25
W=8.5
nf=17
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
C {lab_pin.sym} 1620 270 0 1 {name=l41 lab=VBN}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=VCN}
C {lab_pin.sym} 1620 330 0 1 {name=l43 lab=QN}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=VSS}
T {cascode at DN cascode density, 17 fingers of 0.5/0.25 um} 1660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M12
L=1.2
W=48
nf=8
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
C {lab_pin.sym} 2020 270 0 1 {name=l45 lab=QN}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} 2020 330 0 1 {name=l47 lab=SN0}
C {lab_pin.sym} 2020 300 0 1 {name=l48 lab=VSS}
T {VBN reference, same fingers as the DN source} 2060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M13
L=0.15
W=4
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
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=SN0}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
T {replica of the DN switch at 25 uA} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M14
L=1.3
W=25.3
nf=23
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
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=VBP}
C {lab_pin.sym} 420 630 0 1 {name=l55 lab=VCN}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=VDD}
T {about 8 uA into the VCN diode, 23 unit fingers, sets the DN source and cascode split} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M15
L=0.5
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
C {lab_pin.sym} 820 570 0 1 {name=l57 lab=VCN}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=VCN}
C {lab_pin.sym} 820 630 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=VSS}
T {diode at the DN cascode length and finger width, so VCN tracks it over process} 860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M16
L=0.15
W=20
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
C {lab_pin.sym} 1220 570 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=UPB}
C {lab_pin.sym} 1220 630 0 1 {name=l63 lab=SP}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=VDD}
T {UP switch, under 10 mV at 1.62 V 125 C} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M17
L=1.3
W=82.5
nf=75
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
C {lab_pin.sym} 1620 570 0 1 {name=l65 lab=SP}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=VBP}
C {lab_pin.sym} 1620 630 0 1 {name=l67 lab=XP}
C {lab_pin.sym} 1620 600 0 1 {name=l68 lab=VDD}
T {75 unit fingers for 22.75 uA, 107 um2 for 1.2 uA 3-sigma} 1660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=M18
L=0.25
W=20
nf=20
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
C {lab_pin.sym} 2020 570 0 1 {name=l69 lab=XP}
C {lab_pin.sym} 1980 600 0 0 {name=l70 lab=VCP}
C {lab_pin.sym} 2020 630 0 1 {name=l71 lab=OUT}
C {lab_pin.sym} 2020 600 0 1 {name=l72 lab=VDD}
T {cascode, 20 fingers of 1/0.25 um, small gate so that XP refills within 2 ns} 2060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M19
L=0.25
W=7.5
nf=15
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
C {lab_pin.sym} 20 870 0 1 {name=l73 lab=OUT}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=VCN}
C {lab_pin.sym} 20 930 0 1 {name=l75 lab=XN}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=VSS}
T {cascode, 15 fingers of 0.5/0.25 um, small gate so that XN refills within 2 ns} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M20
L=1.2
W=48
nf=8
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
C {lab_pin.sym} 420 870 0 1 {name=l77 lab=XN}
C {lab_pin.sym} 380 900 0 0 {name=l78 lab=VBN}
C {lab_pin.sym} 420 930 0 1 {name=l79 lab=SN}
C {lab_pin.sym} 420 900 0 1 {name=l80 lab=VSS}
T {25 uA, 8 unit fingers of 6 um, 58 um2 for the DN mismatch} 460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M21
L=0.15
W=4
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
C {lab_pin.sym} 820 870 0 1 {name=l81 lab=SN}
C {lab_pin.sym} 780 900 0 0 {name=l82 lab=DN}
C {lab_pin.sym} 820 930 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 820 900 0 1 {name=l84 lab=VSS}
T {DN switch, under 10 mV at 1.62 V 125 C} 860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=M22
L=0.15
W=20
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
C {lab_pin.sym} 1620 870 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1580 900 0 0 {name=l88 lab=UP}
C {lab_pin.sym} 1620 930 0 1 {name=l89 lab=SPD}
C {lab_pin.sym} 1620 900 0 1 {name=l90 lab=VDD}
T {copy of the UP switch, on while UP is off} 1660 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=M23
L=1.3
W=82.5
nf=75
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
C {lab_pin.sym} 2020 870 0 1 {name=l91 lab=SPD}
C {lab_pin.sym} 1980 900 0 0 {name=l92 lab=VBP}
C {lab_pin.sym} 2020 930 0 1 {name=l93 lab=XPD}
C {lab_pin.sym} 2020 900 0 1 {name=l94 lab=VDD}
T {copy of the UP source, returns its gate charge on the same edge} 2060 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M26
L=0.25
W=20
nf=20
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
C {lab_pin.sym} 20 1170 0 1 {name=l95 lab=XPD}
C {lab_pin.sym} -20 1200 0 0 {name=l96 lab=VCP}
C {lab_pin.sym} 20 1230 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l98 lab=VDD}
T {copy of the UP cascode} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M27
L=0.25
W=7.5
nf=15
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
C {lab_pin.sym} 420 1170 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 380 1200 0 0 {name=l100 lab=VCN}
C {lab_pin.sym} 420 1230 0 1 {name=l101 lab=XND}
C {lab_pin.sym} 420 1200 0 1 {name=l102 lab=VSS}
T {copy of the DN cascode} 460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M24
L=1.2
W=48
nf=8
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
C {lab_pin.sym} 820 1170 0 1 {name=l103 lab=XND}
C {lab_pin.sym} 780 1200 0 0 {name=l104 lab=VBN}
C {lab_pin.sym} 820 1230 0 1 {name=l105 lab=SND}
C {lab_pin.sym} 820 1200 0 1 {name=l106 lab=VSS}
T {copy of the DN source, returns its gate charge} 860 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M25
L=0.15
W=4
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
C {lab_pin.sym} 1220 1170 0 1 {name=l107 lab=SND}
C {lab_pin.sym} 1180 1200 0 0 {name=l108 lab=DNB}
C {lab_pin.sym} 1220 1230 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l110 lab=VSS}
T {copy of the DN switch, on while DN is off} 1260 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1200 0 0 {name=C3 model=cap_mim_m3_1 W=31.6 L=31.6 MF=9 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l113 lab=VBP}
C {lab_pin.sym} 2000 1230 0 0 {name=l114 lab=VDD}
T {18 pF in nine units over the arrays, holds the VBP kick of one edge under 2 mV} 2060 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=C4 model=cap_mim_m3_1 W=31.6 L=31.6 MF=9 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l115 lab=VBN}
C {lab_pin.sym} 0 1530 0 0 {name=l116 lab=VSS}
T {18 pF in nine units over the arrays, holds the VBN kick of one edge under 2 mV} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1500 0 0 {name=C5 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l117 lab=VCP}
C {lab_pin.sym} 400 1530 0 0 {name=l118 lab=VDD}
T {1 pF, holds VCP against cascode channel charge} 460 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1500 0 0 {name=C6 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l119 lab=VCN}
C {lab_pin.sym} 800 1530 0 0 {name=l120 lab=VSS}
T {1 pF, holds VCN against cascode channel charge} 860 1440 0 0 0.2 0.2 {}
C {capa.sym} 3000 1440 0 0 {name=CWSP m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 1410 0 0 {name=l121 lab=SP}
C {lab_pin.sym} 3000 1470 0 0 {name=l122 lab=VSS}
T {wire load of the SP strap beside its finger group, estimate, dropped for LVS} 3060 1380 0 0 0.2 0.2 {}
C {capa.sym} 3400 1440 0 0 {name=CWSN m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3400 1410 0 0 {name=l123 lab=SN}
C {lab_pin.sym} 3400 1470 0 0 {name=l124 lab=VSS}
T {wire load of the SN strap beside its finger group, estimate, dropped for LVS} 3460 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M30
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
C {lab_pin.sym} 20 1770 0 1 {name=l300 lab=SP}
C {lab_pin.sym} -20 1800 0 0 {name=l301 lab=UP}
C {lab_pin.sym} 20 1830 0 1 {name=l302 lab=VSPOFF}
C {lab_pin.sym} 20 1800 0 1 {name=l303 lab=VDD}
T {UP clamp, pulls SP to VSPOFF as the switch opens, so SP falls as fast as it rises} 60 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=M31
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
C {lab_pin.sym} 420 1770 0 1 {name=l304 lab=SPD}
C {lab_pin.sym} 380 1800 0 0 {name=l305 lab=UPB}
C {lab_pin.sym} 420 1830 0 1 {name=l306 lab=VSPOFF}
C {lab_pin.sym} 420 1800 0 1 {name=l307 lab=VDD}
T {copy clamp} 460 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=M32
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
C {lab_pin.sym} 820 1770 0 1 {name=l308 lab=VSNOFF}
C {lab_pin.sym} 780 1800 0 0 {name=l309 lab=DNB}
C {lab_pin.sym} 820 1830 0 1 {name=l310 lab=SN}
C {lab_pin.sym} 820 1800 0 1 {name=l311 lab=VSS}
T {DN clamp, pulls SN to VSNOFF as the switch opens} 860 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=M33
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
C {lab_pin.sym} 1220 1770 0 1 {name=l312 lab=VSNOFF}
C {lab_pin.sym} 1180 1800 0 0 {name=l313 lab=DN}
C {lab_pin.sym} 1220 1830 0 1 {name=l314 lab=SND}
C {lab_pin.sym} 1220 1800 0 1 {name=l315 lab=VSS}
T {copy clamp} 1260 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1800 0 0 {name=M34
L=0.5
W=4
nf=1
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
C {lab_pin.sym} 1620 1770 0 1 {name=l316 lab=VSPOFF}
C {lab_pin.sym} 1580 1800 0 0 {name=l317 lab=VBP}
C {lab_pin.sym} 1620 1830 0 1 {name=l318 lab=VSS}
C {lab_pin.sym} 1620 1800 0 1 {name=l319 lab=VDD}
T {follower, VSPOFF about 0.4 V above VBP, below the source threshold; low threshold so that the source leaks under 1 nA when clamped} 1660 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1800 0 0 {name=M35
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
C {lab_pin.sym} 2020 1770 0 1 {name=l320 lab=VDD}
C {lab_pin.sym} 1980 1800 0 0 {name=l321 lab=VBP}
C {lab_pin.sym} 2020 1830 0 1 {name=l322 lab=VSPOFF}
C {lab_pin.sym} 2020 1800 0 1 {name=l323 lab=VDD}
T {one unit finger, keeps the follower biased while UP idles} 2060 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2100 0 0 {name=M36
L=0.5
W=40
nf=8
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
C {lab_pin.sym} 20 2070 0 1 {name=l324 lab=VDD}
C {lab_pin.sym} -20 2100 0 0 {name=l325 lab=VBN}
C {lab_pin.sym} 20 2130 0 1 {name=l326 lab=VSNOFF}
C {lab_pin.sym} 20 2100 0 1 {name=l327 lab=VSS}
T {follower, VSNOFF about 0.3 V below VBN; wide, so that the DN source leaks under 10 nA when clamped} 60 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=M37
L=4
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
C {lab_pin.sym} 420 2070 0 1 {name=l328 lab=VSNOFF}
C {lab_pin.sym} 380 2100 0 0 {name=l329 lab=VBN}
C {lab_pin.sym} 420 2130 0 1 {name=l330 lab=VSS}
C {lab_pin.sym} 420 2100 0 1 {name=l331 lab=VSS}
T {bias sink of the follower} 460 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2100 0 0 {name=C7 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 2070 0 0 {name=l332 lab=VSPOFF}
C {lab_pin.sym} 800 2130 0 0 {name=l333 lab=VDD}
T {1 pF, takes the SP charge of each clamp} 860 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2100 0 0 {name=C8 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 2070 0 0 {name=l334 lab=VSNOFF}
C {lab_pin.sym} 1200 2130 0 0 {name=l335 lab=VSS}
T {1 pF, gives the SN charge of each clamp} 1260 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2100 0 0 {name=C9 model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 2070 0 0 {name=l336 lab=XP}
C {lab_pin.sym} 1600 2130 0 0 {name=l337 lab=UP}
T {about 28 fF from UP, returns part of the charge that XP takes at each UP edge; more unbalances the forced calibration pulses at fast} 1660 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2100 0 0 {name=C10 model=cap_mim_m3_1 W=2.8 L=2.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 2070 0 0 {name=l338 lab=XN}
C {lab_pin.sym} 2000 2130 0 0 {name=l339 lab=DNB}
T {about 18 fF from DNB, the same for XN at each DN edge, sized against the UP boost for the smallest 5 MHz residue in lock} 2060 2040 0 0 0.2 0.2 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=IREF}
C {ipin.sym} -300 -140 0 0 {name=p2 lab=UPB}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=DN}
C {ipin.sym} -300 -220 0 0 {name=p4 lab=UP}
C {ipin.sym} -300 -260 0 0 {name=p5 lab=DNB}
C {opin.sym} -300 -300 0 0 {name=p6 lab=VBP}
C {opin.sym} -300 -340 0 0 {name=p7 lab=VCP}
C {opin.sym} -300 -380 0 0 {name=p8 lab=VBN}
C {opin.sym} -300 -420 0 0 {name=p9 lab=VCN}
C {iopin.sym} -300 -460 0 0 {name=p10 lab=XP}
C {iopin.sym} -300 -500 0 0 {name=p11 lab=XN}
C {iopin.sym} -300 -660 0 0 {name=p15 lab=XPD}
C {iopin.sym} -300 -700 0 0 {name=p16 lab=SN}
C {iopin.sym} -300 -540 0 0 {name=p12 lab=OUT}
C {iopin.sym} -300 -580 0 0 {name=p13 lab=VDD}
C {iopin.sym} -300 -620 0 0 {name=p14 lab=VSS}
