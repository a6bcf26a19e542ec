Flow of ledtrim_cal stopped at synthesis
========================================

The constraints first set the derate as ``set_timing_derate -early 0.95 -late 1.05`` on one line.
OpenSTA accepts only one of -early and -late in a command, and the flow stopped at 1_synth with STA-0110.
The derate is now two commands.

The slack of each corner is added to the flow's final report by ``flow/ledtrim_cal/final_report.tcl``.
This OpenROAD calls its corners scenes and has no ``sta::find_corner``, so the script asks ``worst_slack`` with ``-corner NAME`` instead.
The flow bench then takes the worse corner and fails unless it equals the flow's own overall figure.
