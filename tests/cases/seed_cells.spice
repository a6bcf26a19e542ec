* The cells of bench top_sample
.subckt pfd A B
.ends pfd
.subckt ledtrim_core A B
.ends ledtrim_core
.subckt comparator A B
.ends comparator
.subckt cal_route A B
.ends cal_route
.subckt vhalf A B
.ends vhalf
.subckt loop_filter A B
.ends loop_filter
.subckt sky130_fd_sc_hd__buf_2 A B
.ends sky130_fd_sc_hd__buf_2
.subckt sky130_fd_sc_hd__clkbuf_2 A B
.ends sky130_fd_sc_hd__clkbuf_2
