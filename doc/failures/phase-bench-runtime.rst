Phase bench over its time limit
===============================

With the 8 ns reset pulse and a carry-over and a clean zero cycle after every phase error, the phase bench at tt did not finish within its 20-minute limit. The forced 2 ps grid spanned from the first clock edge to 4 ns after the last one in every cycle, and ngspice restarts its step at every grid point. Without any grid, ngspice took steps of up to 200 ps inside those windows even at reltol 1e-5, so a grid is still needed. The grid now covers 0.2 ns before to 0.8 ns after each REF and DIV edge, where the switches turn on, and the run at tt takes about 10 minutes. On a short schedule the net charge at 20 ps moved by 0.0013 fC between reltol 1e-4 and 1e-5 (both with chgtol 1e-18), and the bench keeps reltol 1e-5.

The 2 ps grid was later found to cost about five time points per 2 ps, because every breakpoint cut ngspice's next step to a tenth, and its PWL times were written with 7 digits, so beyond 10 us the grid collapsed and the 5 ns cycles ran without it.
The grid is now a pacer of two gated sine sources whose error control keeps the step between about 1.3 and 1.75 ps from 0.1 ns before to 0.8 ns after each edge, the largest step elsewhere is 2 ns, times keep 12 digits, and the bench fails if any step near an edge exceeds 2 ps.
The fixed logic pins are held by ideal sources, not kit buffers.
On the schematic of the first circuit a run at tt fell from 23 to about 16 CPU-minutes.
On the extracted core, with its parallel fingers merged, a run takes about 26 CPU-minutes at tt, so the bench's limit is 60 minutes.
