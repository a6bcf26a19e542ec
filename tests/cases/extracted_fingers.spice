* three PMOS fingers of one source, drain and source alternating, a dummy and a gate-different finger
.subckt core A B G VDD
X0 A G B VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.319 ps=2.78 w=1.1 l=1.3
X1 B G A VDD sky130_fd_pr__pfet_01v8 ad=0.319 pd=2.78 as=0.29 ps=2.58 w=1.1 l=1.3
X2 A G B VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.319 ps=2.78 w=1.1 l=1.3
X3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1.1 l=1.3
X4 A B B VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1.1 l=1.3
X5 A G B VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2
+ as=0.2 ps=2 w=0.5 l=1.3
C0 A B 1.5e-15
.ends
