Precharge ending on the first forced pulse
==========================================

The first ledtrim_cal cleared PRE on the rising REF edge after the precharge cycle.
PUMP rises on the falling REF edge inside the precharge cycle, so the first forced pulse of every bit started on the very edge on which S3 and S3R opened.
The channel charge of S3 and S3R was then released into VCAL and VREF while the pump sources turned on, and the first pulse was taken with a capacitor that was still joined to VHALF through a switch in its turn-off.
The forced_pulse deck could not show it, because it drops PRE 50 ns before its first pulse.

PRE is now the AND of two registers: one set on the rising REF edge that starts the precharge and cleared on the rising edge of the first pulse, and one that is set on the falling edge inside the precharge cycle, the same edge that raises PUMP.
PRE therefore falls half a cycle (100 ns at 5 MHz) before the first forced pulse and stays high for at least half a cycle.
Only one of the two registers changes on any REF edge, so PRE has no runt pulse, and CAL, PRE and PFD_EN still change together on the edge that raises DONE.
The search still takes 27 REF cycles.

The logic testbench checks every bit for a PRE fall on a falling REF edge, on the edge that raises PUMP, exactly half a cycle before the first forced pulse and after at least half a cycle of precharge, and counts four falls and four rises of PRE in each search.
The previous logic fails these checks on every bit.
The cosim_smoke deck prints the PRE to PUMP skew over the four bits and the least time from PRE falling to the next REF rise at the macro pins.
At tt through d_cosim and the kit buffers, PRE falls 0.53 ns after the falling REF edge and within 0.06 ns of PUMP, 99.6 ns before the next REF rise in each of the four bits, and the search still ends on code 12 after 27 cycles.
