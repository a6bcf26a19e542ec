IREF mirror moved by its drain voltage
=====================================

The reference legs were enlarged for mismatch, and XM1 and XM2 first became eight 6/1.2 um fingers each.
At that low current density XM2, whose drain sits at VBP (about 1.1 V) while the diode XM1 sits at its own Vgs (about 0.55 V), carried 2.4 % more than IREF at tt and 6.8 % more at fast, 125 C, and the pump current error reached 8.2 % against the 8 % limit.
A cascoded mirror with a stacked diode starved at the slow corner and -40 C, where two thresholds leave too little of 1.62 V for the reference source, even with low-threshold cascodes (-8 %).

XM1 and XM2 are now two fingers of 6/4.8 um each, the same 58 um2 at four times the length.
XM2 is within 1.3 % of IREF at every corner and temperature, and the pump current error is at most 2.5 % on the extracted core (fast, 125 C).
The VCP bias device XM3 was lengthened to 4.8 um with them.
