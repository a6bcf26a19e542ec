Two Icarus simulations in the top bench
=======================================

The first top bench ran ledtrim_cal and the divider stimulus as two d_cosim instances, each with its own Icarus program. ngspice crashed (exit -11) after printing "This VVP simulation has already run and can not be reused", because libvvp can host only one simulation in a process. Both now run in one Icarus program, benches/top_cosim.sv, with one input and one output vector. The stimulus then produced DIV with its own Verilog delays (2 ns and 10 ns after REF), and ngspice reported "time reversal in Icarus Shim VPI" at each delayed DIV edge and later failed to converge. A rejected analog step asked Icarus to go back to a time that its own delay had already passed. The bench now offers DIV at four fixed phases from pulse sources, and the stimulus only picks one of them at a quiet instant of each cycle, so Icarus never runs ahead of ngspice.
