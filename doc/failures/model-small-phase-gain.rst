Pump model short of the small-phase gain
========================================

The first pump model fitted a turn-on with one overshoot to a single 100 ns forced pulse of each branch, and kept the turn-off tail fixed.
Against the extracted core at tt it gave 25.0 uA of charge per unit of phase error everywhere, where the transistors give 26.7 to 26.9 uA at 20 ps and 25.7 to 25.8 uA at 5 ns, a miss of 7.2 % at -50 ps.
Forced pulses of several widths showed no overshoot at all, since both branches are settled well before the 28 ns reset ends, and their charge grows by 25.1 to 25.2 uA a nanosecond from the first 0.1 ns on.

Most of the small-phase gain is in the PFD.
When REF and DIV arrive together, both flip-flops switch at once and the reset comes about 15 ps later than when the edges are apart, so at 20 ps the pump sees 20.56 ps (UP) and 20.70 ps (DN), 3 % more, and at 5 ns only 0.1 % more.
The model now takes this shift from the on-times at the core's pins in normal use, at 30 ps, 300 ps and 3 ns, and fits it per branch as leader and as lagger.
That brought the model to within 3.9 % at tt.

The remaining 2 to 3 %, nearly the same at every phase error, is an interaction of the branches that no forced pulse shows.
Forced pulses of one branch beside a zero-phase pulse of the other, with the extra width at the end of the pulse, gave the same 25.0 uA for UP and up to 31 uA for DN, so the interaction depends on which edge comes first, and a forced run can only reproduce it by copying the phase error itself.
The model leaves it out rather than take a parameter from the charges that it is judged against.
