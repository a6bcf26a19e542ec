Cascode bias that does not track the cascodes
=============================================

The UP source kept 0.16 mV above Vdsat at fs, -40 C, VDD - 0.4 V, while its cascode kept 205 mV, and the DN source kept 26 mV at fast, 125 C.
A plain shift of VCP could not fix both: fs at -40 C needed at least 40 mV more source margin, sf at 125 C could give at most 21 mV.
Vdsat of the sources and cascodes barely moves with process (97 to 137 mV, almost all of it with temperature), so the spread came from the bias diodes.
The VCP diode was 0.42/0.8 um and the VCN diode 0.42/1.5 um, while the cascodes were 0.5 um long with 10 um and 7.5 um fingers.
Length and the narrow-width effect move the diode thresholds differently from the cascode thresholds at each process corner.

Each diode now has the length and finger width of its cascodes: the VCP diode is 1/0.5 um and the UP cascodes are drawn in 1 um fingers, and the VCN diode is 0.5/0.5 um with the DN cascodes in 0.5 um fingers.
Their currents were raised to 5.8 uA (VCP) and 7 uA (VCN) to set the split.
Every source and cascode now keeps at least 48.6 mV at both window edges over the five corners at -40, 27 and 125 C (margins bench, worst the UP source at fs, -40 C), which the project row stack_margin holds at 40 mV.
