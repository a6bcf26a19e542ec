v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -100 0 0 {name=p0 lab=VCTRL}
C {iopin.sym} -400 -140 0 0 {name=p1 lab=VSS}
T {R1, 200 kohm in four segments} 0 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -480 0 0 {name=R1
L=49.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -510 0 0 {name=l1 lab=VCTRL}
C {lab_pin.sym} 0 -450 0 0 {name=l2 lab=R1A}
C {lab_pin.sym} -20 -480 0 0 {name=l3 lab=VSS}
T {49.3 um, 50 kohm with heads} 40 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -380 0 0 {name=R2
L=49.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -410 0 0 {name=l4 lab=R1A}
C {lab_pin.sym} 0 -350 0 0 {name=l5 lab=R1B}
C {lab_pin.sym} -20 -380 0 0 {name=l6 lab=VSS}
T {as R1} 40 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -280 0 0 {name=R3
L=49.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -310 0 0 {name=l7 lab=R1B}
C {lab_pin.sym} 0 -250 0 0 {name=l8 lab=R1C}
C {lab_pin.sym} -20 -280 0 0 {name=l9 lab=VSS}
T {as R1} 40 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -180 0 0 {name=R4
L=49.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -210 0 0 {name=l10 lab=R1C}
C {lab_pin.sym} 0 -150 0 0 {name=l11 lab=VC1}
C {lab_pin.sym} -20 -180 0 0 {name=l12 lab=VSS}
T {as R1} 40 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -480 0 0 {name=C1 model=cap_mim_m3_1 W=31.6 L=31.6 MF=10 spiceprefix=X}
C {lab_pin.sym} 500 -510 0 0 {name=l13 lab=VC1}
C {lab_pin.sym} 500 -450 0 0 {name=l14 lab=VSS}
T {20 pF in ten 2 pF units, 150 kHz and 60 deg} 540 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -300 0 0 {name=C2 model=cap_mim_m3_1 W=7.4 L=7.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -330 0 0 {name=l15 lab=VCTRL}
C {lab_pin.sym} 500 -270 0 0 {name=l16 lab=VSS}
T {0.11 pF, with 1.43 pF of varactor, S1 and pump output 1.54 pF at VCTRL} 540 -320 0 0 0.2 0.2 {}
