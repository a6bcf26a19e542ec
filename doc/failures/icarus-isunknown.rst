Unknown-output check in the logic testbench
===========================================

The reset check of tests/rtl/ledtrim_cal_tb.sv first used $isunknown on the concatenated outputs.
In Icarus it returned 1 for fully known values, so every edge was reported as an unknown output.
The check now reduces the concatenation with XOR and compares the result with 1'bx, which Icarus evaluates correctly.
The same testbench first counted forced pulses on the rising REF edge and missed the first, because PRE falls on that same edge.
It now counts at the falling edge, at the end of each high phase.
