S3 precharge stalls at the slow corner
======================================

The first cal_route drew S3, S3R and S2 as transmission gates of standard nfet_01v8 and pfet_01v8 (4 and 8 um, L 0.15 um).
In benches/cref.sp at the slow corner (ss, 1.62 V, -40 C) a Ccal preset 250 mV above VHALF still read 115 mV above Cref one REF period after the precharge, against a limit of 1 mV.
At 1.62 V and -40 C the two standard thresholds add up to nearly the supply, so a gate between 0.9 and 1.1 V has a dead band in which neither device conducts (7.5 kohm for a 40/80 um gate at 1.02 V).
S2, S3 and S3R now use nfet_01v8_lvt and pfet_01v8_lvt of 4 and 8 um at L 0.35 um, and the same run reads 0.037 mV.
Their off leakage stays below 1 nA in the window because both gates of an open switch are reverse biased there.
