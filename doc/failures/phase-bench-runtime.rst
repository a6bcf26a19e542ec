Phase bench over its time limit
===============================

With the 8 ns reset pulse and a carry-over and a clean zero cycle after every phase error, the phase bench at tt did not finish within its 20-minute limit. The forced 2 ps grid spanned from the first clock edge to 4 ns after the last one in every cycle, and ngspice restarts its step at every grid point. Without any grid, ngspice took steps of up to 200 ps inside those windows even at reltol 1e-5, so a grid is still needed. The grid now covers 0.2 ns before to 0.8 ns after each REF and DIV edge, where the switches turn on, and the run at tt takes about 10 minutes. On a short schedule the net charge at 20 ps moved by 0.0013 fC between reltol 1e-4 and 1e-5 (both with chgtol 1e-18), and the bench keeps reltol 1e-5.
