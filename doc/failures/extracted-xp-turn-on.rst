UP turn-on on the drawn core
============================

With clamps and local straps, the turn-on bench gave UP 3.4 to 4.2 ns on the schematic leaves but 5.6 to 7.1 ns on the extracted core, against 4 ns, while DN stayed at 2.4 to 3.1 ns.
The UP current was only 10 to 30 % of its settled value 3 ns after the edge.
XP, the cascode node, must rise by about 0.57 V at every turn-on, from the cascode's cut-off to its on level, and the source refills it with its own 23 uA.
On the drawn core XP carries about 177 fF in all (59 fF of it wiring), so the refill took about 4 ns, twice the schematic's.
Halving the source length at equal area (L = 0.65 um) changed nothing, and a PMOS gate capacitor driven by UP boosted too little at tt and too much at fast.

Three attempts are recorded, each a turn-on run of the extracted core at the five corners.

1. Clamps and local straps alone: UP 5.6 to 7.1 ns, DN 2.4 to 3.1 ns.
2. A 5.4 um MIM (about 62 fF) from UP to XP and one of 4.4 um from DNB to XN: UP 1.4 to 3.7 ns and DN 0.3 to 1.3 ns, met at every corner. UP rises by VDD as the branch turns on and lifts XP, and falls as it turns off and pulls XP below the cascode's cut-off, which also shortens the UP tail. The boost charge scales with VDD, though, and at fast the forced calibration pulses then missed by 0.084 uA at code 0, a row that had been met (``calibration-pulse-error.rst``).
3. A 3.4 um part that stays and a 4.2 um part switched off by CAL through a NOR gate: the switched part held its plate low in calibration and so loaded XP, and code 0 missed at tt and slow.

The boost is now one 3.6 um MIM (about 28 fF) from UP to XP, the most that keeps code 0 met at fast, with a 2.8 um MIM (about 18 fF) from DNB to XN. UP turns on in 4.2 to 5.2 ns and DN in 1.6 to 2.4 ns (development runs), so row up_turn_on stays open. A boost whose swing does not follow VDD, or a switched part that floats in calibration, would let the full boost return.
