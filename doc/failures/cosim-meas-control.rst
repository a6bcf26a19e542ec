Measures in a control block with d_cosim
========================================

benches/cosim_smoke.sp first ran its transient from a .control block and computed its figures with .meas param lines.
ngspice printed "insertnumber: fails" and reported every param measure as failed, although the values were computed.
Adding a .tran line and a run command instead loaded the Icarus model twice ("This VVP simulation has already run and can not be reused").
The deck now has no control block, so the .tran line and the .meas lines run in batch mode, and the start-up file of signoff sets num_threads=1.
