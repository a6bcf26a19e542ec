Reference spur in lock
======================

The lock bench finds the DIV delay at which the net charge per cycle is zero and reads the 5 MHz ripple on VCTRL with the loop filter and the varactor.
Before the rebuild it gave -17.1 dBc at tt, from a dipole of UP's slow turn-on during the reset pulse and its tail over the next 30 ns.
After the clamps, the short cascodes and the local straps the dipole moved to the cascode tails: both cascode nodes decay towards their cut-off as a logarithm of time after the pulse, so their currents fall as 1/t and spread over the whole period, and what is left of them after UP and DN cancel is a 5 MHz current.
A boost capacitor on each cascode node pulls the node past its cut-off at turn-off and so cuts its tail, and the spur follows the balance of the two boosts.

Three attempts are recorded, each a lock run on the extracted core at tt unless stated.

1. Clamps and a 62 fF UP boost with a 22 fF DN boost: -30.6 dBc. The UP tail was cut more than the DN tail, and the current stayed negative for 150 ns after the pulse.
2. The same with the DN boost at 30 fF and 42 fF: -39.3 and -54.0 dBc. With 42 fF the five corners gave -60.7 (tt), -53.1 (slow), -49.1 (fast), -34.3 (sf) and -45.0 dB (fs), met at four.
3. The UP boost then had to come down to 28 fF for the forced calibration pulses at fast (``calibration-pulse-error.rst``). With the DN boost at 27 fF and 17 fF the corners gave -24 to -36 dBc and -30 to -42 dBc. The DN boost is 18 fF.

A boost that scales with VDD can't serve the fast corner's calibration and the lock at once. A boost driven from a swing that does not follow VDD, or one switched off in calibration without loading XP (a transmission gate rather than a gate that holds its plate), is the next step.
