v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 -100 0 0 {name=p0 lab=VHALF}
C {iopin.sym} -400 -140 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
T {Upper leg, 180 kohm in four segments} 0 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -480 0 0 {name=R1
L=44.25
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -510 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -450 0 0 {name=l2 lab=U1}
C {lab_pin.sym} -20 -480 0 0 {name=l3 lab=VSS}
T {44.25 um, 45 kohm with heads} 40 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -380 0 0 {name=R2
L=44.25
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -410 0 0 {name=l4 lab=U1}
C {lab_pin.sym} 0 -350 0 0 {name=l5 lab=U2}
C {lab_pin.sym} -20 -380 0 0 {name=l6 lab=VSS}
T {as R1, own instance} 40 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -280 0 0 {name=R3
L=44.25
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -310 0 0 {name=l7 lab=U2}
C {lab_pin.sym} 0 -250 0 0 {name=l8 lab=U3}
C {lab_pin.sym} -20 -280 0 0 {name=l9 lab=VSS}
T {as R1, own instance} 40 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -180 0 0 {name=R4
L=44.25
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -210 0 0 {name=l10 lab=U3}
C {lab_pin.sym} 0 -150 0 0 {name=l11 lab=VHALF}
C {lab_pin.sym} -20 -180 0 0 {name=l12 lab=VSS}
T {as R1, own instance} 40 -200 0 0 0.2 0.2 {}
T {Lower leg, drawn as the upper} 500 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -480 0 0 {name=R5
L=44.25
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -510 0 0 {name=l13 lab=VHALF}
C {lab_pin.sym} 500 -450 0 0 {name=l14 lab=D1}
C {lab_pin.sym} 480 -480 0 0 {name=l15 lab=VSS}
T {as R1, 5 uA through 360 kohm at 1.8 V} 540 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -380 0 0 {name=R6
L=44.25
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -410 0 0 {name=l16 lab=D1}
C {lab_pin.sym} 500 -350 0 0 {name=l17 lab=D2}
C {lab_pin.sym} 480 -380 0 0 {name=l18 lab=VSS}
T {as R1, 5 uA through 360 kohm at 1.8 V} 540 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -280 0 0 {name=R7
L=44.25
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -310 0 0 {name=l19 lab=D2}
C {lab_pin.sym} 500 -250 0 0 {name=l20 lab=D3}
C {lab_pin.sym} 480 -280 0 0 {name=l21 lab=VSS}
T {as R1, 5 uA through 360 kohm at 1.8 V} 540 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -180 0 0 {name=R8
L=44.25
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -210 0 0 {name=l22 lab=D3}
C {lab_pin.sym} 500 -150 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 480 -180 0 0 {name=l24 lab=VSS}
T {as R1, 5 uA through 360 kohm at 1.8 V} 540 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -480 0 0 {name=C1 model=cap_mim_m3_1 W=31.6 L=31.6 MF=2 spiceprefix=X}
C {lab_pin.sym} 1000 -510 0 0 {name=l25 lab=VHALF}
C {lab_pin.sym} 1000 -450 0 0 {name=l26 lab=VSS}
T {4 pF, holds VHALF while Ccal and Cref share charge} 1040 -500 0 0 0.2 0.2 {}
