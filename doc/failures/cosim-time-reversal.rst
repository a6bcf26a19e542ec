d_cosim time reversal at the slow corner
========================================

benches/cosim_smoke.sp first gave the adc_bridge 10 ps of delay and d_cosim 10 ps.
At tt it ran, but at the slow corner ngspice stopped 21 times with "time reversal in Icarus Shim VPI", a few picoseconds back, at REF edges where the logic output changed.
A rejected analog timestep asked Icarus for a time earlier than one it had already reached, which an irreversible model can't give.
Limiting the timestep to 20 ps did not help.
The bridges now take 50 ps and d_cosim 100 ps, and the deck runs at all five corners with the same figures.
