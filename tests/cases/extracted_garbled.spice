.subckt core A B G VDD
X0 A G B VDD sky130_fd_pr__pfet_01v8 ad=0.29um2 pd=2.58 as=0.319 ps=2.78 w=1.1 l=1.3
.ends
