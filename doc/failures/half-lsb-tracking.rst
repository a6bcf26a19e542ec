Calibration threshold that did not track the LSB
================================================

A bit was kept while I_UP - I_DN was below the 0.15 uA DN slice minus the four-pulse error, which should be half an LSB.
It was 0.67 LSB at tt, 0.37 at fast and 1.07 at sf.
The slice was a narrow, long NMOS (0.42/3.8 um) that did not track the PMOS unit finger of the LSB, and the four-pulse error moved with the code (-0.082 uA at code 0, -0.006 at code 15, tt), because each DAC slice delivered charge after its source switch opened.
The top bench already ended on code 8 (+0.196 uA) where code 7 (-0.112 uA) was nearest.

The half LSB is now two PMOS unit fingers of the UP array in series, on the UP side, on in operation and off while CAL is high.
pump_dc reads it against half the measured LSB within 0.016 uA at every corner and temperature on the extracted core (row half_lsb, at most 0.02 uA).

The DAC slices no longer switch at their sources.
Each slice conducts all the time and is steered by two small PMOS switches into XP while UP is on and into the UP copy (XPD) while UP is off, so its source node never moves and it has no tail and no gate kick.
On the schematic at tt the four-pulse error then reads -0.054, -0.044 and -0.052 uA at codes 0, 8 and 15, against -0.098, -0.036 and -0.009 uA with source-switched slices.
