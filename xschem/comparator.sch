v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {L 0.5, decides 1 mV in 2.5 ns at tt} 60 -80 0 0 0.2 0.2 {}
T {8 um2 each, 1.7 mV sigma of pair offset} 460 -80 0 0 0.2 0.2 {}
T {8 um2 each, 1.7 mV sigma of pair offset} 860 -80 0 0 0.2 0.2 {}
T {min size, light STROBE load} 1260 -80 0 0 0.2 0.2 {}
T {min size, light STROBE load} 1660 -80 0 0 0.2 0.2 {}
T {min size, delays the dummy edge about 0.3 ns} 2060 -80 0 0 0.2 0.2 {}
T {min size, delays the dummy edge about 0.3 ns} 2460 -80 0 0 0.2 0.2 {}
T {dummy, gives back the pair channel charge} 2860 -80 0 0 0.2 0.2 {}
T {dummy, gives back the pair channel charge} 60 220 0 0 0.2 0.2 {}
T {2 um2, offset divided by the pair gain} 460 220 0 0 0.2 0.2 {}
T {2 um2, offset divided by the pair gain} 860 220 0 0 0.2 0.2 {}
T {2 um2, acts late in the decision} 1260 220 0 0 0.2 0.2 {}
T {2 um2, acts late in the decision} 1660 220 0 0 0.2 0.2 {}
T {reset of outputs, min length} 2060 220 0 0 0.2 0.2 {}
T {reset of outputs, min length} 2460 220 0 0 0.2 0.2 {}
T {reset of pair drains, removes memory} 2860 220 0 0 0.2 0.2 {}
T {reset of pair drains, removes memory} 60 520 0 0 0.2 0.2 {}
T {reset of tail, pair off with no channel} 460 520 0 0 0.2 0.2 {}
T {small, equal load on both latch outputs} 860 520 0 0 0.2 0.2 {}
T {small, equal load on both latch outputs} 1260 520 0 0 0.2 0.2 {}
T {small, equal load on both latch outputs} 1660 520 0 0 0.2 0.2 {}
T {small, equal load on both latch outputs} 2060 520 0 0 0.2 0.2 {}
T {NOR, series PMOS doubled} 2460 520 0 0 0.2 0.2 {}
T {NOR, series PMOS doubled} 2860 520 0 0 0.2 0.2 {}
T {NOR} 60 820 0 0 0.2 0.2 {}
T {NOR} 460 820 0 0 0.2 0.2 {}
T {NOR, series PMOS doubled} 860 820 0 0 0.2 0.2 {}
T {NOR, series PMOS doubled} 1260 820 0 0 0.2 0.2 {}
T {NOR} 1660 820 0 0 0.2 0.2 {}
T {NOR} 2060 820 0 0 0.2 0.2 {}
T {drives one logic input} 2460 820 0 0 0.2 0.2 {}
T {drives one logic input} 2860 820 0 0 0.2 0.2 {}
T {twin of the output inverter, balances Q and QB} 60 1120 0 0 0.2 0.2 {}
T {twin of the output inverter, balances Q and QB} 460 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MTAIL
L=0.5
W=1.0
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=STROBE}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MIN1
L=2.0
W=4.0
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
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=xm}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MIN2
L=2.0
W=4.0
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
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=xp}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MDP1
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
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=STROBE}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=stb_b}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MDN1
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
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=stb_b}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=STROBE}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MDP2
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
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=stb_b}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=dmy}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MDN2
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
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=dmy}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=stb_b}
C {lab_pin.sym} 2420 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MDM1
L=2.0
W=4.0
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
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=dmy}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=INP}
C {lab_pin.sym} 2820 30 0 0 {name=l31 lab=dmy}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MDM2
L=2.0
W=4.0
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
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=dmy}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=dmy}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MLN1
L=1.0
W=2.0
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
C {lab_pin.sym} 420 270 0 0 {name=l37 lab=outm}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=outp}
C {lab_pin.sym} 420 330 0 0 {name=l39 lab=xm}
C {lab_pin.sym} 420 300 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MLN2
L=1.0
W=2.0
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
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=outm}
C {lab_pin.sym} 820 330 0 0 {name=l43 lab=xp}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MLP1
L=1.0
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
C {lab_pin.sym} 1220 270 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 1220 330 0 0 {name=l47 lab=outm}
C {lab_pin.sym} 1220 300 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MLP2
L=1.0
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
C {lab_pin.sym} 1620 270 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1580 300 0 0 {name=l50 lab=outm}
C {lab_pin.sym} 1620 330 0 0 {name=l51 lab=outp}
C {lab_pin.sym} 1620 300 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MRS1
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
C {lab_pin.sym} 2020 270 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1980 300 0 0 {name=l54 lab=STROBE}
C {lab_pin.sym} 2020 330 0 0 {name=l55 lab=outm}
C {lab_pin.sym} 2020 300 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MRS2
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
C {lab_pin.sym} 2420 270 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 2380 300 0 0 {name=l58 lab=STROBE}
C {lab_pin.sym} 2420 330 0 0 {name=l59 lab=outp}
C {lab_pin.sym} 2420 300 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=MRS3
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
C {lab_pin.sym} 2820 270 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 2780 300 0 0 {name=l62 lab=STROBE}
C {lab_pin.sym} 2820 330 0 0 {name=l63 lab=xm}
C {lab_pin.sym} 2820 300 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MRS4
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
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=STROBE}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=xp}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MRS5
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
C {lab_pin.sym} 420 570 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l70 lab=STROBE}
C {lab_pin.sym} 420 630 0 0 {name=l71 lab=tail}
C {lab_pin.sym} 420 600 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MBP1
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
C {lab_pin.sym} 820 570 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l74 lab=outm}
C {lab_pin.sym} 820 630 0 0 {name=l75 lab=sm}
C {lab_pin.sym} 820 600 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MBN1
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
C {lab_pin.sym} 1220 570 0 0 {name=l77 lab=sm}
C {lab_pin.sym} 1180 600 0 0 {name=l78 lab=outm}
C {lab_pin.sym} 1220 630 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MBP2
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
C {lab_pin.sym} 1620 570 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1580 600 0 0 {name=l82 lab=outp}
C {lab_pin.sym} 1620 630 0 0 {name=l83 lab=sp}
C {lab_pin.sym} 1620 600 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MBN2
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
C {lab_pin.sym} 2020 570 0 0 {name=l85 lab=sp}
C {lab_pin.sym} 1980 600 0 0 {name=l86 lab=outp}
C {lab_pin.sym} 2020 630 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2020 600 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MSP1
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
C {lab_pin.sym} 2420 570 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 2380 600 0 0 {name=l90 lab=sp}
C {lab_pin.sym} 2420 630 0 0 {name=l91 lab=u1}
C {lab_pin.sym} 2420 600 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=MSP2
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
C {lab_pin.sym} 2820 570 0 0 {name=l93 lab=u1}
C {lab_pin.sym} 2780 600 0 0 {name=l94 lab=qb}
C {lab_pin.sym} 2820 630 0 0 {name=l95 lab=q}
C {lab_pin.sym} 2820 600 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MSN1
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
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=q}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=sp}
C {lab_pin.sym} 20 930 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MSN2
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
C {lab_pin.sym} 420 870 0 0 {name=l101 lab=q}
C {lab_pin.sym} 380 900 0 0 {name=l102 lab=qb}
C {lab_pin.sym} 420 930 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 420 900 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MSP3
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
C {lab_pin.sym} 820 870 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l106 lab=sm}
C {lab_pin.sym} 820 930 0 0 {name=l107 lab=u2}
C {lab_pin.sym} 820 900 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MSP4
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
C {lab_pin.sym} 1220 870 0 0 {name=l109 lab=u2}
C {lab_pin.sym} 1180 900 0 0 {name=l110 lab=q}
C {lab_pin.sym} 1220 930 0 0 {name=l111 lab=qb}
C {lab_pin.sym} 1220 900 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MSN3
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
C {lab_pin.sym} 1620 870 0 0 {name=l113 lab=qb}
C {lab_pin.sym} 1580 900 0 0 {name=l114 lab=sm}
C {lab_pin.sym} 1620 930 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1620 900 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MSN4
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
C {lab_pin.sym} 2020 870 0 0 {name=l117 lab=qb}
C {lab_pin.sym} 1980 900 0 0 {name=l118 lab=q}
C {lab_pin.sym} 2020 930 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2020 900 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MOP1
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
C {lab_pin.sym} 2420 870 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 2380 900 0 0 {name=l122 lab=qb}
C {lab_pin.sym} 2420 930 0 0 {name=l123 lab=CMP}
C {lab_pin.sym} 2420 900 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=MON1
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
C {lab_pin.sym} 2820 870 0 0 {name=l125 lab=CMP}
C {lab_pin.sym} 2780 900 0 0 {name=l126 lab=qb}
C {lab_pin.sym} 2820 930 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 2820 900 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MOP2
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
C {lab_pin.sym} 20 1170 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l130 lab=q}
C {lab_pin.sym} 20 1230 0 0 {name=l131 lab=qx}
C {lab_pin.sym} 20 1200 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MON2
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
C {lab_pin.sym} 420 1170 0 0 {name=l133 lab=qx}
C {lab_pin.sym} 380 1200 0 0 {name=l134 lab=q}
C {lab_pin.sym} 420 1230 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l136 lab=VSS}
C {ipin.sym} -600 -440 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -400 0 0 {name=p2 lab=INN}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=STROBE}
C {opin.sym} -600 -320 0 0 {name=p4 lab=CMP}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -240 0 0 {name=p6 lab=VSS}
