Calibration pulse error at the corners
======================================

Four forced pulses must deliver (I_UP - I_DN) times 400 ns within 0.05 uA (project row calibration_pulse_error, and pulse_error_code0, 8 and 15).
The error is the difference of the UP and DN tails (the charge a switched source node pushes out after its switch opens) and of the gate kicks.
Both tails are large, because the matched sources are large, and their ratio moves with process and temperature.

Four attempts are recorded.

1. Tails balanced at tt with a 360 fF MIM capacitor on the DN switched node (first circuit, schematic): 0.039 uA at tt, 0.133 uA at sf, 0.074 uA at slow, 0.071 uA at fast.
2. DAC slices steered instead of source-switched, so the code no longer moves the error, and the DN capacitor set to 318 fF to centre the five corners (schematic with 50 fF and 15 fF estimated on SP and SN): at code 8 +0.020 (tt), -0.013 (slow), +0.045 (fast), -0.081 (sf) and -0.022 uA (fs).
3. The same on the extracted core, whose SP carries 337 fF and SN 151 fF of wiring, with the DN capacitor raised to 600 fF: -0.015 (tt), -0.155 (slow), +0.241 (fast), +0.008 (sf) and +0.173 uA (fs) at the best code (forced_pulse, extracted).

The drawn common-centroid array spreads the 75 UP fingers over six rows, so SP and SN are long nets, and the tails grow with them.
With the wiring the error follows temperature, positive at 125 C and negative at -40 C, which one capacitor cannot balance.
After this attempt the row stood open at 0.241 uA at fast on the extracted core.
A switch placed beside each group of source fingers would shorten SP and SN.

The crossed corners show where the spread comes from.
At ss, 1.62 V and -40 C the error is 0.072 uA with typical passives but 0.007 uA with the capacitors low, and at ff and 125 C it is 0.171 uA at 1.62 V with typical passives but 0.048 uA at 1.98 V with the capacitors high (``make crossed``, extracted core).
The 600 fF MIM that balances the DN tail moves 11 % with the capacitor corner, while the UP tail is transistor capacitance that does not.
A balancing capacitance made of transistor gate or junction, or a shorter SP, would track.

4. The switched tracks were moved away from the bias nodes for charge_linearity (``extracted-up-turn-on.rst``), which removed an interaction between the branches (0.65 uA while both were on, at tt) that the 600 fF MIM had been balancing.
   The same MIM then gave +0.138 uA at tt and +0.293 uA at fast (``signoff sim``, extracted).
   The MIM on SN and SND was replaced by PMOS gate capacitors in inversion (gate on SN, source, drain and well on VDD), whose oxide follows the transistor corner and not the 11 % of the MIM corner: 0.75 to 0.81 pF at tt as SN goes from 0.5 to 0 V (an AC run of the device alone), W = 104.8 um in sixteen 6.55 um fingers of L = 1 um, in the lower row of prow.
   The CI run gives at the best code +0.000 (tt), -0.012 (slow), +0.037 (fast), -0.032 (sf) and +0.073 uA (fs), and at codes 8 and 15 at most 0.059 and 0.071 uA, both at fs.

The width was set with a development copy of the forced_pulse deck at the five corners, and that copy kept a line that set VDD to 1.8 V after each corner's own supply.
Its slow, fast, sf and fs figures are therefore at the corner's process and temperature but at 1.8 V, and are not kept here; they put the five corners within 0.061 uA, and the CI run at the corners' own supplies puts fs at 0.073 uA.
The same copy was used for three side checks at 1.8 V, which are kept only as pointers: passives at their typical values at the fast and slow process moved the spread by about 0.18 uA, an NMOS gate capacitor on SN shifted the corners alike, and turning the compensators' outputs off left the spread as it was.

What remains follows the NMOS corner: fs sits 0.105 uA above sf and fast 0.049 uA above slow in the CI run.
The tail balance can move all five corners together, so at best fs and sf would sit at +0.052 and -0.053 uA, still outside 0.05 uA.
The rows stay open with their best figures, from the CI run in the README.

Fifth attempt: clamped branches
-------------------------------

The rebuilt branches clamp their switched nodes to fixed off levels, so the source tails no longer reach OUT, and the straps of SP and SN are 64 and 26 fF instead of 337 and 151 fF.
With a 62 fF boost from UP to XP the forced pulses met at tt, slow, sf and fs (at most 0.020 uA at the best code) but gave 0.096 uA at fast, and code 0, which had been met, rose to 0.084 uA there.
The boost's charge scales with VDD, and at fast (1.98 V and 125 C) XP leaks back up between the 100 ns pulses, so each pulse returned about 10 fC more UP charge than the DC mismatch predicts.
Without any boost fast gave -0.046 uA at the best code but 0.063 uA at code 0.
A 37 fF part of the boost switched off by CAL through a NOR gate left its capacitor as a load on XP during calibration, and code 0 then missed at tt (0.066 uA) and slow (0.075 uA).
The boost is now a single 28 fF capacitor: code 0 is met at every corner (0.050 uA at fast, 0.002 to 0.032 uA elsewhere, development runs), and the best code and codes 8 and 15 miss at fast alone (0.066, 0.065 and 0.084 uA).
