Charge linearity lost on the drawn core
=======================================

On the extracted core the phase bench read a linearity of 14.2 % at tt, against 4.6 % for the same circuit on its schematic leaves, with UP and DN gains of 23.5 and 25.7 uA.
While UP is off, the cascode keeps conducting until its source XP has fallen to about 1.13 V.
At the next turn-on the UP source must first recharge XP by 0.49 V before current reaches OUT.
On the drawn core XP carries 575 fF of array wiring besides its devices, so with UP switched on alone after 100 ns off the current into OUT reached 21 uA only after 20 ns and 24 uA after 30 ns (extracted, tt).
The 8 ns reset pulse ended long before that, so the charge of the leading branch depended on how far XP had recovered.

Three attempts are recorded, each a phase run on the extracted core.

1. Reset delay inverters of 4 um in place of 2 um (reset pulse 28 ns at tt, 24 to 39 ns over the corners), shortened schedule (five magnitudes, six settling cycles): UP and DN gains 25.9 and 26.2 uA, linearity 12.9 % at tt and 14.6 % at fast, worst at -100 ps.
2. Inverters of 5 um, same schedule: 12.6 % at tt and 14.4 % at fast.
3. Switch lines kept away from bias nodes, and a 2 pF capacitor on comp_discharge's mirror node: 4.71 % at tt and 3.50 % at fast (full schedule, ``signoff sim signoff/ledtrim.toml phase --corner tt`` and ``--corner fast``).

The longer pulse of the first attempt evens out the UP and DN gains, and the design keeps the 4 um inverters, with the pfd bench reading its states late enough for the longer pulse.
After it the phase run at tt still gave -2.94 fC at -100 ps against -2.61 fC from the large-signal gain, and about 1.2 fC more than the gain predicts whenever DN led by 0.5 to 5 ns.

What the third attempt found
----------------------------

The extracted core was then driven without the PFD, by ideal UP and DN pulses 28 ns long, at tt and code 7 (a development deck, not kept).
The core alone gave the same excess: the charge per picosecond of phase error was 26.4 uA at +100 ps, 26.0 uA at +2 ns, 27.5 uA at -100 ps and 28.0 uA at -500 ps.
With both branches on, the net current was 0.65 uA more negative than the sum of each branch alone, so one branch's edges were moving the other's current.
The coupling table of the extraction showed why: the track and spine order was alphabetical, so the switched nets ran beside the bias nodes.
DNB coupled 17 fF into IREF, XPD 91 fF into VBP, and DN and comp_charge's switched source 19 fF and 28 fF into comp_discharge's mirror node G.
That node carries nanoamperes at mid-window, so a kick of 0.11 V on each DN edge stays for microseconds and sets comp_discharge's output while DN is on.
With 5 pF on G (and on comp_charge's mirror node) in the same deck, the gains fell within 25.9 to 26.3 uA for every error from -2 ns to +500 ps, and 1 pF on G alone already gave 26.1 to 26.5 uA.

The fix has two parts.
The layout script orders the channel tracks and the spines by net class, so that supply tracks stand between switched nets and bias nodes (``doc/layout.rst``).
The coupling from switched nets into bias nodes fell from 292 fF to 82 fF, and the XP wiring from 575 fF to 439 fF (extraction of the final layout).
comp_discharge has a 2 pF MIM capacitor from G to VSS, which holds the remaining kicks to a few millivolts.
It slows comp_discharge only where it carries little current: at 3.3 uA near the window's low edge its time constant is about 22 ns (an estimate from the weak-inversion transconductance of the 24/2 um mirror device, not a run).

The row was met at tt and fast after the third attempt.

The UP side against the DN side
-------------------------------

The balancing MIM on SN then gave way to PMOS gate capacitors (``calibration-pulse-error.rst``), drawn in prow's lower row beside the UP switches.
Their gate tracks ran next to the UP gate track, which coupled 6.5 fF from UP into SND, and the linearity rose to 7.4 % at tt and 7.8 % at fast (full schedule).
With only that coupling capacitor deleted from the extracted netlist the same run gave 4.6 % at tt (schedule of 20, 100 and 200 ps and 5 ns), so an UP edge reaching a DN-side node is enough.
The track order therefore also keeps the UP side's switched nets apart from the DN side's, with three free tracks between them where both share a channel.
The largest coupling from an UP-side net into a DN-side net is now 2.2 fF (UPB into SN, where the UPB gate stubs cross the SN track), and the run gave 5.6 % at tt with the same short schedule.
The figures of the row at the five corners come from the CI run in the README.
