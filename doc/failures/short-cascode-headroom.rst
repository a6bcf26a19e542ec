Short cascodes at 125 C
=======================

The UP and DN cascodes were shortened to L = 0.25 um, with the same W/L as before, so that their gate capacitance on XP and XN fell to a quarter.
Bench margins on the schematic leaves then gave -15.8 mV of Vds - Vdsat for the UP cascode at VDD - 0.4 V and 125 C at fast, -14.9 mV at slow and -14.1 mV at sf, against at least 40 mV.
The short PMOS cascode has a lower threshold than the 0.5 um VCP diode it had tracked, so XP sat lower and the cascode lost headroom to the source, which kept 160 to 180 mV.
The VCP diode is now 2.5/0.5 um in place of 1/0.5 um, which raises VCP by about 70 mV and moves that headroom from the source to the cascode.
stack_margin is then at least 53.6 mV at every corner and temperature (margins, schematic leaves, development runs).
