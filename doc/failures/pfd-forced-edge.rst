Forced pulses skewed against normal pulses
==========================================

After the UPB and DN edges had been aligned for normal pulses, the forced pulses (PFD_EN low, PUMP high) still showed 38 ps of skew and 11 ps of width mismatch at tt (schematic).
In normal operation the AOI21 output falls through its single Q transistor, but when forced it falls through the series PUMP and REF pair, which was weaker, so the pass gate and inverter branches saw different input slopes.
The series pair was widened to 2 um and the Q transistor to 1 um so that both paths give the same edge, and the pass gate was then resized to 2/4 um.
The forced-pulse mismatch is now 0.4 ps and the forced skew 4 ps at tt.
