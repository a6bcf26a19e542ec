v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCN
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=CALB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CAL}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {CAL inverter for the enables, minimum size, static after DONE} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MCP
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
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=CAL}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=CALB}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {CAL inverter pull-up, twice the NMOS for a balanced threshold} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MAS
L=1.2
W=24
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
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=SOA}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {slice A, 4 unit fingers of the DN source (6/1.2 um), about 0.4 of DN, so that REF leads by about 1.6 ns at tt; no cascode, so that no cascode node trails the pulse} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MAE1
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
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=SOA}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=OFFSET0}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=EA}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {OFFSET0 enable to SN, 4/0.15 um} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MAE2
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
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=EA}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=CALB}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=SN}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VSS}
T {CALB enable next to SN, so that only its drain loads SN while CAL is high} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MBS
L=1.2
W=36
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
C {lab_pin.sym} 420 270 0 1 {name=l21 lab=OUT}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 420 330 0 1 {name=l23 lab=SOB}
C {lab_pin.sym} 420 300 0 1 {name=l24 lab=VSS}
T {slice B, 6 unit fingers of the DN source, no cascode} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MBE1
L=0.15
W=6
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
C {lab_pin.sym} 820 270 0 1 {name=l25 lab=SOB}
C {lab_pin.sym} 780 300 0 0 {name=l26 lab=OFFSET1}
C {lab_pin.sym} 820 330 0 1 {name=l27 lab=EB}
C {lab_pin.sym} 820 300 0 1 {name=l28 lab=VSS}
T {OFFSET1 enable to SN, 6/0.15 um} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MBE2
L=0.15
W=6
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
C {lab_pin.sym} 1220 270 0 1 {name=l29 lab=EB}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=CALB}
C {lab_pin.sym} 1220 330 0 1 {name=l31 lab=SN}
C {lab_pin.sym} 1220 300 0 1 {name=l32 lab=VSS}
T {CALB enable next to SN} 1260 240 0 0 0.2 0.2 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=OUT}
C {ipin.sym} -300 -140 0 0 {name=p2 lab=VBN}
C {iopin.sym} -300 -180 0 0 {name=p3 lab=SN}
C {ipin.sym} -300 -220 0 0 {name=p4 lab=CAL}
C {ipin.sym} -300 -260 0 0 {name=p5 lab=OFFSET0}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=OFFSET1}
C {iopin.sym} -300 -340 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -380 0 0 {name=p8 lab=VSS}
