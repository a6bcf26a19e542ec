UP turn-on slowed by the drawn XP wiring
========================================

On the extracted core the phase bench read a linearity of 14.2 % at tt, against 4.6 % for the same circuit on its schematic leaves, with UP and DN gains of 23.5 and 25.7 uA.
While UP is off, the cascode keeps conducting until its source XP has fallen to about 1.13 V.
At the next turn-on the UP source must first recharge XP by 0.49 V before current reaches OUT.
On the drawn core XP carries 575 fF of array wiring besides its devices, so with UP switched on alone after 100 ns off the current into OUT reached 21 uA only after 20 ns and 24 uA after 30 ns (extracted, tt).
The 8 ns reset pulse ended long before that, so the charge of the leading branch depended on how far XP had recovered.

Two attempts are recorded, each a phase run on the extracted core with a shortened schedule (five magnitudes, six settling cycles).

1. Reset delay inverters of 4 um in place of 2 um (reset pulse 28 ns at tt, 24 to 39 ns over the corners): UP and DN gains 25.9 and 26.2 uA, linearity 12.9 % at tt and 14.6 % at fast, worst at -100 ps.
2. Inverters of 5 um: 12.6 % at tt and 14.4 % at fast.

The longer pulse evens out the UP and DN gains, and the design keeps the 4 um inverters, with the pfd bench reading its states late enough for the longer pulse.
What remains is extra charge at small phase errors: -2.94 fC at -100 ps against about -2.6 fC from the large-signal gain, and about 1.2 fC more than the gain predicts for DN leading by 0.5 to 5 ns.
The extraction couples 19 fF from the DN gate line into the mirror node of comp_discharge, which carries nanoamperes at mid-window and recovers over microseconds, and 17 fF from DNB into IREF.
A decoupling capacitor on that mirror node and a track order that keeps the switch lines away from bias nodes are the next attempt, and a shorter XP, with the UP switches and cascodes beside their source fingers, would allow a shorter pulse.
The row stands in signoff/pending.
