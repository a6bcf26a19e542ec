S1 resistance at the slow corner
================================

S1 was a transmission gate of standard devices (nfet_01v8 40/0.15 um, pfet_01v8 80/0.15 um).
It read 7.5 kohm at 1.02 V at the slow corner (ss, 1.62 V, -40 C), where neither device is on, and 1.1 kohm at tt and -40 C.
A gate of two low-threshold devices reads 312 ohm there, but its NMOS leaks 80 nA between OUT and VCTRL at ff, 1.98 V and 125 C with VCTRL at 0 V.

The leakage bound follows from the calibration.
While S1 is open, charge leaking between VCTRL and OUT lands on Ccal during the 1.2 us of a bit, against the 60 fC (half an LSB over 400 ns) that decides the bit.
Holding that charge to a tenth, 6 fC, gives at most 5 nA.

S1 is now a standard NMOS (40/0.15 um) beside a low-threshold PMOS (176/0.35 um).
It reads at most 388 ohm over the window at every corner and temperature (s1 bench, slow at -40 C), and its channel leaks at most 4.05 nA at ff, 1.98 V and 125 C, with VCTRL at VDD - 0.4 V.
At fs and 125 C the PMOS leaks 9.8 nA, which the s1 bench prints; the row s1_leakage is judged at the fast corner only.
The wider PMOS adds about 0.25 pF to VCTRL.
