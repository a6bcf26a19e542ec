v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge of A, min length} 60 -80 0 0 0.2 0.2 {}
T {precharge of A, min length} 460 -80 0 0 0.2 0.2 {}
T {reset of A, beats keeper MKP2} 860 -80 0 0 0.2 0.2 {}
T {pulls QB up on reset} 1260 -80 0 0 0.2 0.2 {}
T {evaluate on clock edge} 1660 -80 0 0 0.2 0.2 {}
T {evaluate on clock edge} 2060 -80 0 0 0.2 0.2 {}
T {Q inverter, fanout 3} 2460 -80 0 0 0.2 0.2 {}
T {Q inverter, fanout 3} 2860 -80 0 0 0.2 0.2 {}
T {weak keeper, holds QB 200 ns at 125 C} 60 220 0 0 0.2 0.2 {}
T {weak keeper, holds QB 200 ns at 125 C} 460 220 0 0 0.2 0.2 {}
T {weak keeper, holds A high while clock high} 860 220 0 0 0.2 0.2 {}
T {weak keeper, holds A low while clock high} 1260 220 0 0 0.2 0.2 {}
T {keeper off while A precharges} 1660 220 0 0 0.2 0.2 {}
T {precharge of A, min length} 2060 220 0 0 0.2 0.2 {}
T {precharge of A, min length} 2460 220 0 0 0.2 0.2 {}
T {reset of A, beats keeper MKP2} 2860 220 0 0 0.2 0.2 {}
T {pulls QB up on reset} 60 520 0 0 0.2 0.2 {}
T {evaluate on clock edge} 460 520 0 0 0.2 0.2 {}
T {evaluate on clock edge} 860 520 0 0 0.2 0.2 {}
T {Q inverter, fanout 3} 1260 520 0 0 0.2 0.2 {}
T {Q inverter, fanout 3} 1660 520 0 0 0.2 0.2 {}
T {weak keeper, holds QB 200 ns at 125 C} 2060 520 0 0 0.2 0.2 {}
T {weak keeper, holds QB 200 ns at 125 C} 2460 520 0 0 0.2 0.2 {}
T {weak keeper, holds A high while clock high} 2860 520 0 0 0.2 0.2 {}
T {weak keeper, holds A low while clock high} 60 820 0 0 0.2 0.2 {}
T {keeper off while A precharges} 460 820 0 0 0.2 0.2 {}
T {NAND of both Q} 860 820 0 0 0.2 0.2 {}
T {NAND of both Q} 1260 820 0 0 0.2 0.2 {}
T {NAND of both Q, both stacking orders} 1660 820 0 0 0.2 0.2 {}
T {NAND of both Q, both stacking orders} 2060 820 0 0 0.2 0.2 {}
T {NAND of both Q, both stacking orders} 2460 820 0 0 0.2 0.2 {}
T {NAND of both Q, both stacking orders} 2860 820 0 0 0.2 0.2 {}
T {L 1.35 sets a reset pulse of 3.4 ns at fast to 5.8 ns at slow, longer than the branch turn-on} 60 1120 0 0 0.2 0.2 {}
T {L 1.35 sets a reset pulse of 3.4 ns at fast to 5.8 ns at slow, longer than the branch turn-on} 460 1120 0 0 0.2 0.2 {}
T {L 1.35 sets a reset pulse of 3.4 ns at fast to 5.8 ns at slow, longer than the branch turn-on} 860 1120 0 0 0.2 0.2 {}
T {L 1.35 sets a reset pulse of 3.4 ns at fast to 5.8 ns at slow, longer than the branch turn-on} 1260 1120 0 0 0.2 0.2 {}
T {L 1.35 sets a reset pulse of 3.4 ns at fast to 5.8 ns at slow, longer than the branch turn-on} 1660 1120 0 0 0.2 0.2 {}
T {L 1.35 sets a reset pulse of 3.4 ns at fast to 5.8 ns at slow, longer than the branch turn-on} 2060 1120 0 0 0.2 0.2 {}
T {L 1.35 sets a reset pulse of 3.4 ns at fast to 5.8 ns at slow, longer than the branch turn-on} 2460 1120 0 0 0.2 0.2 {}
T {L 1.35 sets a reset pulse of 3.4 ns at fast to 5.8 ns at slow, longer than the branch turn-on} 2860 1120 0 0 0.2 0.2 {}
T {drives four reset gates} 60 1420 0 0 0.2 0.2 {}
T {drives four reset gates} 460 1420 0 0 0.2 0.2 {}
T {drives four reset gates} 860 1420 0 0 0.2 0.2 {}
T {drives four reset gates} 1260 1420 0 0 0.2 0.2 {}
T {small input load, same on REF and DIV} 1660 1420 0 0 0.2 0.2 {}
T {small input load, same on REF and DIV} 2060 1420 0 0 0.2 0.2 {}
T {drives both AOI gates} 2460 1420 0 0 0.2 0.2 {}
T {drives both AOI gates} 2860 1420 0 0 0.2 0.2 {}
T {small input load, same on REF and DIV} 60 1720 0 0 0.2 0.2 {}
T {small input load, same on REF and DIV} 460 1720 0 0 0.2 0.2 {}
T {drives both AOI gates} 860 1720 0 0 0.2 0.2 {}
T {drives both AOI gates} 1260 1720 0 0 0.2 0.2 {}
T {AOI21, same edge in forced and normal use} 1660 1720 0 0 0.2 0.2 {}
T {AOI21, same edge in forced and normal use} 2060 1720 0 0 0.2 0.2 {}
T {AOI21, same edge in forced and normal use} 2460 1720 0 0 0.2 0.2 {}
T {AOI21, same edge in forced and normal use} 2860 1720 0 0 0.2 0.2 {}
T {AOI21, same edge in forced and normal use} 60 2020 0 0 0.2 0.2 {}
T {AOI21, same edge in forced and normal use} 460 2020 0 0 0.2 0.2 {}
T {inverting branch, fanout 3} 860 2020 0 0 0.2 0.2 {}
T {inverting branch, fanout 3} 1260 2020 0 0 0.2 0.2 {}
T {pass gate width aligns UPB and DN within 5 ps} 1660 2020 0 0 0.2 0.2 {}
T {pass gate width aligns UPB and DN within 5 ps} 2060 2020 0 0 0.2 0.2 {}
T {AOI21, same edge in forced and normal use} 2460 2020 0 0 0.2 0.2 {}
T {AOI21, same edge in forced and normal use} 2860 2020 0 0 0.2 0.2 {}
T {AOI21, same edge in forced and normal use} 60 2320 0 0 0.2 0.2 {}
T {AOI21, same edge in forced and normal use} 460 2320 0 0 0.2 0.2 {}
T {AOI21, same edge in forced and normal use} 860 2320 0 0 0.2 0.2 {}
T {AOI21, same edge in forced and normal use} 1260 2320 0 0 0.2 0.2 {}
T {inverting branch, fanout 3} 1660 2320 0 0 0.2 0.2 {}
T {inverting branch, fanout 3} 2060 2320 0 0 0.2 0.2 {}
T {pass gate width aligns UPB and DN within 5 ps} 2460 2320 0 0 0.2 0.2 {}
T {pass gate width aligns UPB and DN within 5 ps} 2860 2320 0 0 0.2 0.2 {}
T {6.5/3 um drives 150 fF of switch gate} 60 2620 0 0 0.2 0.2 {}
T {6.5/3 um drives 150 fF of switch gate} 460 2620 0 0 0.2 0.2 {}
T {same driver on every output for equal delay} 860 2620 0 0 0.2 0.2 {}
T {same driver on every output for equal delay} 1260 2620 0 0 0.2 0.2 {}
T {6.5/3 um drives 150 fF of switch gate} 1660 2620 0 0 0.2 0.2 {}
T {6.5/3 um drives 150 fF of switch gate} 2060 2620 0 0 0.2 0.2 {}
T {same driver on every output for equal delay} 2460 2620 0 0 0.2 0.2 {}
T {same driver on every output for equal delay} 2860 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1UP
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=n1_up}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2UP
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
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=n1_up}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=REF}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=a_up}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN1UP
L=0.15
W=0.65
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
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=a_up}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP3UP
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
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=a_up}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=qb_up}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN2UP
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
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=qb_up}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=REF}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=n2_up}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MN3UP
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
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=n2_up}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=a_up}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MP4UP
L=0.15
W=1.5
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
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=qb_up}
C {lab_pin.sym} 2420 30 0 0 {name=l27 lab=q_up}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MN4UP
L=0.15
W=0.75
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
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=q_up}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=qb_up}
C {lab_pin.sym} 2820 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MKP1UP
L=2.0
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
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=q_up}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=qb_up}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MKN1UP
L=2.0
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
C {lab_pin.sym} 420 270 0 0 {name=l37 lab=qb_up}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=q_up}
C {lab_pin.sym} 420 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MKP2UP
L=2.0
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
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=qb_up}
C {lab_pin.sym} 820 330 0 0 {name=l43 lab=a_up}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MKN2UP
L=2.0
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
C {lab_pin.sym} 1220 270 0 0 {name=l45 lab=a_up}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=qb_up}
C {lab_pin.sym} 1220 330 0 0 {name=l47 lab=k_up}
C {lab_pin.sym} 1220 300 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MKN3UP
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
C {lab_pin.sym} 1620 270 0 0 {name=l49 lab=k_up}
C {lab_pin.sym} 1580 300 0 0 {name=l50 lab=REF}
C {lab_pin.sym} 1620 330 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MP1DN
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
C {lab_pin.sym} 2020 270 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1980 300 0 0 {name=l54 lab=rst}
C {lab_pin.sym} 2020 330 0 0 {name=l55 lab=n1_dn}
C {lab_pin.sym} 2020 300 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MP2DN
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
C {lab_pin.sym} 2420 270 0 0 {name=l57 lab=n1_dn}
C {lab_pin.sym} 2380 300 0 0 {name=l58 lab=DIV}
C {lab_pin.sym} 2420 330 0 0 {name=l59 lab=a_dn}
C {lab_pin.sym} 2420 300 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MN1DN
L=0.15
W=0.65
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
C {lab_pin.sym} 2820 270 0 0 {name=l61 lab=a_dn}
C {lab_pin.sym} 2780 300 0 0 {name=l62 lab=rst}
C {lab_pin.sym} 2820 330 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2820 300 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP3DN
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
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=a_dn}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=qb_dn}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN2DN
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
C {lab_pin.sym} 420 570 0 0 {name=l69 lab=qb_dn}
C {lab_pin.sym} 380 600 0 0 {name=l70 lab=DIV}
C {lab_pin.sym} 420 630 0 0 {name=l71 lab=n2_dn}
C {lab_pin.sym} 420 600 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN3DN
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
C {lab_pin.sym} 820 570 0 0 {name=l73 lab=n2_dn}
C {lab_pin.sym} 780 600 0 0 {name=l74 lab=a_dn}
C {lab_pin.sym} 820 630 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MP4DN
L=0.15
W=1.5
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
C {lab_pin.sym} 1220 570 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l78 lab=qb_dn}
C {lab_pin.sym} 1220 630 0 0 {name=l79 lab=q_dn}
C {lab_pin.sym} 1220 600 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MN4DN
L=0.15
W=0.75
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
C {lab_pin.sym} 1620 570 0 0 {name=l81 lab=q_dn}
C {lab_pin.sym} 1580 600 0 0 {name=l82 lab=qb_dn}
C {lab_pin.sym} 1620 630 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1620 600 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MKP1DN
L=2.0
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
C {lab_pin.sym} 2020 570 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1980 600 0 0 {name=l86 lab=q_dn}
C {lab_pin.sym} 2020 630 0 0 {name=l87 lab=qb_dn}
C {lab_pin.sym} 2020 600 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MKN1DN
L=2.0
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
C {lab_pin.sym} 2420 570 0 0 {name=l89 lab=qb_dn}
C {lab_pin.sym} 2380 600 0 0 {name=l90 lab=q_dn}
C {lab_pin.sym} 2420 630 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2420 600 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=MKP2DN
L=2.0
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
C {lab_pin.sym} 2820 570 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 2780 600 0 0 {name=l94 lab=qb_dn}
C {lab_pin.sym} 2820 630 0 0 {name=l95 lab=a_dn}
C {lab_pin.sym} 2820 600 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MKN2DN
L=2.0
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
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=a_dn}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=qb_dn}
C {lab_pin.sym} 20 930 0 0 {name=l99 lab=k_dn}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MKN3DN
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
C {lab_pin.sym} 420 870 0 0 {name=l101 lab=k_dn}
C {lab_pin.sym} 380 900 0 0 {name=l102 lab=DIV}
C {lab_pin.sym} 420 930 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 420 900 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MP5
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
C {lab_pin.sym} 820 870 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l106 lab=q_up}
C {lab_pin.sym} 820 930 0 0 {name=l107 lab=both_b}
C {lab_pin.sym} 820 900 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MP6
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
C {lab_pin.sym} 1220 870 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1180 900 0 0 {name=l110 lab=q_dn}
C {lab_pin.sym} 1220 930 0 0 {name=l111 lab=both_b}
C {lab_pin.sym} 1220 900 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MN5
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
C {lab_pin.sym} 1620 870 0 0 {name=l113 lab=both_b}
C {lab_pin.sym} 1580 900 0 0 {name=l114 lab=q_up}
C {lab_pin.sym} 1620 930 0 0 {name=l115 lab=m5}
C {lab_pin.sym} 1620 900 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MN6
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
C {lab_pin.sym} 2020 870 0 0 {name=l117 lab=m5}
C {lab_pin.sym} 1980 900 0 0 {name=l118 lab=q_dn}
C {lab_pin.sym} 2020 930 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2020 900 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=MN5B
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
C {lab_pin.sym} 2420 870 0 0 {name=l121 lab=both_b}
C {lab_pin.sym} 2380 900 0 0 {name=l122 lab=q_dn}
C {lab_pin.sym} 2420 930 0 0 {name=l123 lab=m5b}
C {lab_pin.sym} 2420 900 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=MN6B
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
C {lab_pin.sym} 2820 870 0 0 {name=l125 lab=m5b}
C {lab_pin.sym} 2780 900 0 0 {name=l126 lab=q_up}
C {lab_pin.sym} 2820 930 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 2820 900 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPD1
L=1.35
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
C {lab_pin.sym} 20 1170 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l130 lab=both_b}
C {lab_pin.sym} 20 1230 0 0 {name=l131 lab=dly1}
C {lab_pin.sym} 20 1200 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MND1
L=1.35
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
C {lab_pin.sym} 420 1170 0 0 {name=l133 lab=dly1}
C {lab_pin.sym} 380 1200 0 0 {name=l134 lab=both_b}
C {lab_pin.sym} 420 1230 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MPD2
L=1.35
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
C {lab_pin.sym} 820 1170 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 780 1200 0 0 {name=l138 lab=dly1}
C {lab_pin.sym} 820 1230 0 0 {name=l139 lab=dly2}
C {lab_pin.sym} 820 1200 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MND2
L=1.35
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
C {lab_pin.sym} 1220 1170 0 0 {name=l141 lab=dly2}
C {lab_pin.sym} 1180 1200 0 0 {name=l142 lab=dly1}
C {lab_pin.sym} 1220 1230 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1220 1200 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MPD3
L=1.35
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
C {lab_pin.sym} 1620 1170 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 1580 1200 0 0 {name=l146 lab=dly2}
C {lab_pin.sym} 1620 1230 0 0 {name=l147 lab=dly3}
C {lab_pin.sym} 1620 1200 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MND3
L=1.35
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
C {lab_pin.sym} 2020 1170 0 0 {name=l149 lab=dly3}
C {lab_pin.sym} 1980 1200 0 0 {name=l150 lab=dly2}
C {lab_pin.sym} 2020 1230 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 2020 1200 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=MPD4
L=1.35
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
C {lab_pin.sym} 2420 1170 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 2380 1200 0 0 {name=l154 lab=dly3}
C {lab_pin.sym} 2420 1230 0 0 {name=l155 lab=both_d}
C {lab_pin.sym} 2420 1200 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=MND4
L=1.35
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
C {lab_pin.sym} 2820 1170 0 0 {name=l157 lab=both_d}
C {lab_pin.sym} 2780 1200 0 0 {name=l158 lab=dly3}
C {lab_pin.sym} 2820 1230 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 2820 1200 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MP7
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
C {lab_pin.sym} 20 1470 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} -20 1500 0 0 {name=l162 lab=both_d}
C {lab_pin.sym} 20 1530 0 0 {name=l163 lab=rst}
C {lab_pin.sym} 20 1500 0 0 {name=l164 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MP8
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
C {lab_pin.sym} 420 1470 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 380 1500 0 0 {name=l166 lab=PFD_EN}
C {lab_pin.sym} 420 1530 0 0 {name=l167 lab=rst}
C {lab_pin.sym} 420 1500 0 0 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MN7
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 1470 0 0 {name=l169 lab=rst}
C {lab_pin.sym} 780 1500 0 0 {name=l170 lab=both_d}
C {lab_pin.sym} 820 1530 0 0 {name=l171 lab=m7}
C {lab_pin.sym} 820 1500 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MN8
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1470 0 0 {name=l173 lab=m7}
C {lab_pin.sym} 1180 1500 0 0 {name=l174 lab=PFD_EN}
C {lab_pin.sym} 1220 1530 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1220 1500 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=MPB1REF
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
C {lab_pin.sym} 1620 1470 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 1580 1500 0 0 {name=l178 lab=REF}
C {lab_pin.sym} 1620 1530 0 0 {name=l179 lab=ref_b}
C {lab_pin.sym} 1620 1500 0 0 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MNB1REF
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
C {lab_pin.sym} 2020 1470 0 0 {name=l181 lab=ref_b}
C {lab_pin.sym} 1980 1500 0 0 {name=l182 lab=REF}
C {lab_pin.sym} 2020 1530 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 2020 1500 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1500 0 0 {name=MPB2REF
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 1470 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 2380 1500 0 0 {name=l186 lab=ref_b}
C {lab_pin.sym} 2420 1530 0 0 {name=l187 lab=ref_d}
C {lab_pin.sym} 2420 1500 0 0 {name=l188 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1500 0 0 {name=MNB2REF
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 1470 0 0 {name=l189 lab=ref_d}
C {lab_pin.sym} 2780 1500 0 0 {name=l190 lab=ref_b}
C {lab_pin.sym} 2820 1530 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 2820 1500 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPB1DIV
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
C {lab_pin.sym} 20 1770 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l194 lab=DIV}
C {lab_pin.sym} 20 1830 0 0 {name=l195 lab=div_b}
C {lab_pin.sym} 20 1800 0 0 {name=l196 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MNB1DIV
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
C {lab_pin.sym} 420 1770 0 0 {name=l197 lab=div_b}
C {lab_pin.sym} 380 1800 0 0 {name=l198 lab=DIV}
C {lab_pin.sym} 420 1830 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 420 1800 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=MPB2DIV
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 1770 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 780 1800 0 0 {name=l202 lab=div_b}
C {lab_pin.sym} 820 1830 0 0 {name=l203 lab=div_d}
C {lab_pin.sym} 820 1800 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MNB2DIV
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1770 0 0 {name=l205 lab=div_d}
C {lab_pin.sym} 1180 1800 0 0 {name=l206 lab=div_b}
C {lab_pin.sym} 1220 1830 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 1220 1800 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=MPAUP
L=0.15
W=3.0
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
C {lab_pin.sym} 1620 1770 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 1580 1800 0 0 {name=l210 lab=PUMP}
C {lab_pin.sym} 1620 1830 0 0 {name=l211 lab=m_up}
C {lab_pin.sym} 1620 1800 0 0 {name=l212 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1800 0 0 {name=MPBUP
L=0.15
W=3.0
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
C {lab_pin.sym} 2020 1770 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 1980 1800 0 0 {name=l214 lab=ref_d}
C {lab_pin.sym} 2020 1830 0 0 {name=l215 lab=m_up}
C {lab_pin.sym} 2020 1800 0 0 {name=l216 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1800 0 0 {name=MPCUP
L=0.15
W=3.0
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
C {lab_pin.sym} 2420 1770 0 0 {name=l217 lab=m_up}
C {lab_pin.sym} 2380 1800 0 0 {name=l218 lab=q_up}
C {lab_pin.sym} 2420 1830 0 0 {name=l219 lab=n_up}
C {lab_pin.sym} 2420 1800 0 0 {name=l220 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1800 0 0 {name=MNAUP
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 1770 0 0 {name=l221 lab=n_up}
C {lab_pin.sym} 2780 1800 0 0 {name=l222 lab=PUMP}
C {lab_pin.sym} 2820 1830 0 0 {name=l223 lab=f_up}
C {lab_pin.sym} 2820 1800 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MNBUP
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2070 0 0 {name=l225 lab=f_up}
C {lab_pin.sym} -20 2100 0 0 {name=l226 lab=ref_d}
C {lab_pin.sym} 20 2130 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 20 2100 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=MNCUP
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 2070 0 0 {name=l229 lab=n_up}
C {lab_pin.sym} 380 2100 0 0 {name=l230 lab=q_up}
C {lab_pin.sym} 420 2130 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 420 2100 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 2100 0 0 {name=MPIUP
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
C {lab_pin.sym} 820 2070 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 780 2100 0 0 {name=l234 lab=n_up}
C {lab_pin.sym} 820 2130 0 0 {name=l235 lab=p_up}
C {lab_pin.sym} 820 2100 0 0 {name=l236 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=MNIUP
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 2070 0 0 {name=l237 lab=p_up}
C {lab_pin.sym} 1180 2100 0 0 {name=l238 lab=n_up}
C {lab_pin.sym} 1220 2130 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 1220 2100 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=MNTUP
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 2070 0 0 {name=l241 lab=t_up}
C {lab_pin.sym} 1580 2100 0 0 {name=l242 lab=VDD}
C {lab_pin.sym} 1620 2130 0 0 {name=l243 lab=n_up}
C {lab_pin.sym} 1620 2100 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2100 0 0 {name=MPTUP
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
C {lab_pin.sym} 2020 2070 0 0 {name=l245 lab=n_up}
C {lab_pin.sym} 1980 2100 0 0 {name=l246 lab=VSS}
C {lab_pin.sym} 2020 2130 0 0 {name=l247 lab=t_up}
C {lab_pin.sym} 2020 2100 0 0 {name=l248 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2100 0 0 {name=MPADN
L=0.15
W=3.0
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
C {lab_pin.sym} 2420 2070 0 0 {name=l249 lab=VDD}
C {lab_pin.sym} 2380 2100 0 0 {name=l250 lab=PUMP}
C {lab_pin.sym} 2420 2130 0 0 {name=l251 lab=m_dn}
C {lab_pin.sym} 2420 2100 0 0 {name=l252 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2100 0 0 {name=MPBDN
L=0.15
W=3.0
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
C {lab_pin.sym} 2820 2070 0 0 {name=l253 lab=VDD}
C {lab_pin.sym} 2780 2100 0 0 {name=l254 lab=ref_d}
C {lab_pin.sym} 2820 2130 0 0 {name=l255 lab=m_dn}
C {lab_pin.sym} 2820 2100 0 0 {name=l256 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MPCDN
L=0.15
W=3.0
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
C {lab_pin.sym} 20 2370 0 0 {name=l257 lab=m_dn}
C {lab_pin.sym} -20 2400 0 0 {name=l258 lab=q_dn}
C {lab_pin.sym} 20 2430 0 0 {name=l259 lab=n_dn}
C {lab_pin.sym} 20 2400 0 0 {name=l260 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=MNADN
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 2370 0 0 {name=l261 lab=n_dn}
C {lab_pin.sym} 380 2400 0 0 {name=l262 lab=PUMP}
C {lab_pin.sym} 420 2430 0 0 {name=l263 lab=f_dn}
C {lab_pin.sym} 420 2400 0 0 {name=l264 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=MNBDN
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 2370 0 0 {name=l265 lab=f_dn}
C {lab_pin.sym} 780 2400 0 0 {name=l266 lab=ref_d}
C {lab_pin.sym} 820 2430 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} 820 2400 0 0 {name=l268 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=MNCDN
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 2370 0 0 {name=l269 lab=n_dn}
C {lab_pin.sym} 1180 2400 0 0 {name=l270 lab=q_dn}
C {lab_pin.sym} 1220 2430 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 1220 2400 0 0 {name=l272 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2400 0 0 {name=MPIDN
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
C {lab_pin.sym} 1620 2370 0 0 {name=l273 lab=VDD}
C {lab_pin.sym} 1580 2400 0 0 {name=l274 lab=n_dn}
C {lab_pin.sym} 1620 2430 0 0 {name=l275 lab=p_dn}
C {lab_pin.sym} 1620 2400 0 0 {name=l276 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2400 0 0 {name=MNIDN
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 2370 0 0 {name=l277 lab=p_dn}
C {lab_pin.sym} 1980 2400 0 0 {name=l278 lab=n_dn}
C {lab_pin.sym} 2020 2430 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 2020 2400 0 0 {name=l280 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2400 0 0 {name=MNTDN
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 2370 0 0 {name=l281 lab=t_dn}
C {lab_pin.sym} 2380 2400 0 0 {name=l282 lab=VDD}
C {lab_pin.sym} 2420 2430 0 0 {name=l283 lab=n_dn}
C {lab_pin.sym} 2420 2400 0 0 {name=l284 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2400 0 0 {name=MPTDN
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
C {lab_pin.sym} 2820 2370 0 0 {name=l285 lab=n_dn}
C {lab_pin.sym} 2780 2400 0 0 {name=l286 lab=VSS}
C {lab_pin.sym} 2820 2430 0 0 {name=l287 lab=t_dn}
C {lab_pin.sym} 2820 2400 0 0 {name=l288 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=MPOUPB
L=0.15
W=6.5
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
C {lab_pin.sym} 20 2670 0 0 {name=l289 lab=VDD}
C {lab_pin.sym} -20 2700 0 0 {name=l290 lab=p_up}
C {lab_pin.sym} 20 2730 0 0 {name=l291 lab=UPB}
C {lab_pin.sym} 20 2700 0 0 {name=l292 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 2700 0 0 {name=MNOUPB
L=0.15
W=3.0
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
C {lab_pin.sym} 420 2670 0 0 {name=l293 lab=UPB}
C {lab_pin.sym} 380 2700 0 0 {name=l294 lab=p_up}
C {lab_pin.sym} 420 2730 0 0 {name=l295 lab=VSS}
C {lab_pin.sym} 420 2700 0 0 {name=l296 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 2700 0 0 {name=MPOUP
L=0.15
W=6.5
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
C {lab_pin.sym} 820 2670 0 0 {name=l297 lab=VDD}
C {lab_pin.sym} 780 2700 0 0 {name=l298 lab=t_up}
C {lab_pin.sym} 820 2730 0 0 {name=l299 lab=UP}
C {lab_pin.sym} 820 2700 0 0 {name=l300 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2700 0 0 {name=MNOUP
L=0.15
W=3.0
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
C {lab_pin.sym} 1220 2670 0 0 {name=l301 lab=UP}
C {lab_pin.sym} 1180 2700 0 0 {name=l302 lab=t_up}
C {lab_pin.sym} 1220 2730 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} 1220 2700 0 0 {name=l304 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2700 0 0 {name=MPODNB
L=0.15
W=6.5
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
C {lab_pin.sym} 1620 2670 0 0 {name=l305 lab=VDD}
C {lab_pin.sym} 1580 2700 0 0 {name=l306 lab=p_dn}
C {lab_pin.sym} 1620 2730 0 0 {name=l307 lab=DNB}
C {lab_pin.sym} 1620 2700 0 0 {name=l308 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2700 0 0 {name=MNODNB
L=0.15
W=3.0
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
C {lab_pin.sym} 2020 2670 0 0 {name=l309 lab=DNB}
C {lab_pin.sym} 1980 2700 0 0 {name=l310 lab=p_dn}
C {lab_pin.sym} 2020 2730 0 0 {name=l311 lab=VSS}
C {lab_pin.sym} 2020 2700 0 0 {name=l312 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2700 0 0 {name=MPODN
L=0.15
W=6.5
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
C {lab_pin.sym} 2420 2670 0 0 {name=l313 lab=VDD}
C {lab_pin.sym} 2380 2700 0 0 {name=l314 lab=t_dn}
C {lab_pin.sym} 2420 2730 0 0 {name=l315 lab=DN}
C {lab_pin.sym} 2420 2700 0 0 {name=l316 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2700 0 0 {name=MNODN
L=0.15
W=3.0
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
C {lab_pin.sym} 2820 2670 0 0 {name=l317 lab=DN}
C {lab_pin.sym} 2780 2700 0 0 {name=l318 lab=t_dn}
C {lab_pin.sym} 2820 2730 0 0 {name=l319 lab=VSS}
C {lab_pin.sym} 2820 2700 0 0 {name=l320 lab=VSS}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=REF}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=DIV}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=PFD_EN}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=PUMP}
C {opin.sym} -600 -440 0 0 {name=p5 lab=UP}
C {opin.sym} -600 -400 0 0 {name=p6 lab=UPB}
C {opin.sym} -600 -360 0 0 {name=p7 lab=DN}
C {opin.sym} -600 -320 0 0 {name=p8 lab=DNB}
C {iopin.sym} -600 -280 0 0 {name=p9 lab=VDD}
C {iopin.sym} -600 -240 0 0 {name=p10 lab=VSS}
