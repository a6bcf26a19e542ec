Phase bench over its time limit
===============================

With the 8 ns reset pulse and a carry-over and a clean zero cycle after every phase error, the phase bench at tt did not finish within its 20-minute limit. The forced 2 ps grid spanned from the first clock edge to 4 ns after the last one in every cycle, and ngspice restarts its step at every grid point. Without any grid, ngspice took steps of up to 200 ps inside those windows even at reltol 1e-5, so a grid is still needed. The grid now covers 0.2 ns before to 0.8 ns after each REF and DIV edge, where the switches turn on, and the run at tt takes about 10 minutes. On a short schedule the net charge at 20 ps moved by 0.0013 fC between reltol 1e-4 and 1e-5 (both with chgtol 1e-18), and the bench keeps reltol 1e-5.

The 2 ps grid was later found to cost about five time points per 2 ps, because every breakpoint cut ngspice's next step to a tenth, and its PWL times were written with 7 digits, so beyond 10 us the grid collapsed and the 5 ns cycles ran without it.
The grid is now a pacer of two gated sine sources whose error control keeps the step between about 1.3 and 1.75 ps from 0.1 ns before to 0.8 ns after each edge, the largest step elsewhere is 2 ns, times keep 12 digits, and the bench fails if any step near an edge exceeds 2 ps.
The fixed logic pins are held by ideal sources, not kit buffers.
On the schematic of the first circuit a run at tt fell from 23 to about 16 CPU-minutes.
On the extracted core, with its parallel fingers merged, a run takes about 26 CPU-minutes at tt, so the bench's limit is 60 minutes.

CPU budget of the whole CI run
------------------------------

The CI run of commit 0689c62 took 318.7 CPU-minutes against the 200 that a 2-core machine allows.
The phase bench took about 30 CPU-minutes a corner, 19 of them in its main transient at reltol 1e-5 and 11 in the model's parameter runs, and the loop bench ran the same parameter runs again at each corner.
A rerun of the main transient at tt with 4 ps steps instead of 2 ps saved only 4 %, because the truncation-error control at reltol 1e-5 set the step nearly everywhere.

The bench now works as follows (development runs at tt, extracted core):

- The main transient runs at reltol 5e-5 with steps of at most 4 ps near the edges, 8 minutes at tt. Every net charge stayed within 0.001 fC of the run at 1e-5 and 2 ps, the zero-phase repeat is 0.0007 fC and model_agreement 3.9 % (4.0 % before), and `make phase-halved` (4 ps against 2 ps, both at 5e-5) moved the 20 ps charges by 0.0010 and 0.0003 fC, within the 0.01 fC of that check.
- reltol 1e-4 would have saved another 2 minutes a corner, but its charges scattered by up to 0.006 fC at 20 ps, the zero-phase repeat rose to 0.0037 fC, and model_agreement moved between 3.3 and 4.4 % at tt in four runs that differed only in the pacer's frequency or the step. Gear integration at 1e-4 moved the zero-phase offset by 0.04 fC.
- The pacer's frequency follows the cube root of reltol, as the trapezoidal rule's error grows with the cube of the step, so that the step near the edges stays at about 0.65 to 0.9 of its limit.
- The forced-pulse parameter runs take reltol 3e-5: their cycle charges stayed within 0.002 fC of 1e-5 in half the time, while at 1e-4 the carry after the 0.1 ns pulse moved by 0.04 fC and the fit's error grew fivefold. The zero-phase and transfer runs read times and take the main transient's reltol (on-times within 0.07 ps of 1e-5 even at 1e-4).
- The phase and loop benches share the parameter runs of a corner. The first to arrive runs them under a lock and leaves them in build/pump_model under a digest of the corner, the code, the cells and the sources that write the decks. The other copies the decks, logs and waveforms into its own folder and says so in its log.
- The pfd bench's lead runs stop 10 ns after their last edge instead of at 130 ns, and the comparator's offset bisection takes ten steps of at most 0.2 ns to a resolution of 39 uV. Their figures at tt are unchanged (the comparator's 3 sigma offset is 6.1003 mV either way).

The CI run of commit e484a79 took 167.3 CPU-minutes and 29.6 minutes on 8 cores, with every phase row met at every corner (model_agreement at most 3.9 %, phase_zero_repeat at most 0.0012 fC).

The offset mode put the budget over again. The CI run of commit 56124ea took 205.0 CPU-minutes and 37.2 minutes: the lock bench grew from about 11 to 24 minutes of folder time with the default's search, its loaded ripple and the charge of CAL's edge, the loop bench runs twelve words instead of six, and bench offset_dc and its planted fault came in. The lock bench's transients were then cut (development runs at tt against the runs of that commit):

- The offset-off search takes its second run one step along the nominal 25 uA slope from the first, instead of at a fixed 0.5 ns, so it usually ends after two runs.
- Search runs take steps of at most 1 ns instead of 0.2 ns and ripple runs 0.5 ns, and both run at reltol 3e-4 instead of 1e-4. A search run's charge moved by at most 0.034 fC against a tolerance of 1 fC, the ripple with the offset off by 0.13 %, and the ripple with the default offset, at -63 dBc, by 0.3 dB.
- The pfd bench's lead runs take steps of at most 10 ps instead of 5 ps, which moved the printed widths at tt by at most 0.4 ps and saved an eighth of the bench.

A grid of 5 ps instead of 4 ps in the phase bench's main transient saved nothing (157,372 time points against 159,610 and the same transient time at tt), because the pacer and reltol set the step, so the grid stays at 4 ps.
