S1 resistance at the slow corner
================================

S1 is a transmission gate of standard devices (nfet_01v8 40/0.15 um, pfet_01v8 80/0.15 um).
It reads at most 322 ohm over OUT from 0.4 V to VDD - 0.4 V at ss, 1.62 V and 125 C, but 7.5 kohm at 1.02 V at the slow corner (ss, 1.62 V, -40 C), where neither device is on.
A gate of low-threshold devices of the same width at L 0.35 um reads 270 ohm there, but its PMOS leaks 2 to 3 nA into OUT at VCTRL = VDD - 0.4 V at ff, 1.98 V and 125 C, over the 1 nA limit.
S1 therefore keeps the standard devices, and the drop at -40 C is not yet resolved.
You must check the pump_dc window at the slow corner with this S1 before relying on it.
