Calibration pulse error at the corners
======================================

Four forced pulses must deliver (I_UP - I_DN) times 400 ns within 0.05 uA (project row calibration_pulse_error, and pulse_error_code0, 8 and 15).
The error is the difference of the UP and DN tails (the charge a switched source node pushes out after its switch opens) and of the gate kicks.
Both tails are large, because the matched sources are large, and their ratio moves with process and temperature.

Three attempts are recorded.

1. Tails balanced at tt with a 360 fF MIM capacitor on the DN switched node (first circuit, schematic): 0.039 uA at tt, 0.133 uA at sf, 0.074 uA at slow, 0.071 uA at fast.
2. DAC slices steered instead of source-switched, so the code no longer moves the error, and the DN capacitor set to 318 fF to centre the five corners (schematic with 50 fF and 15 fF estimated on SP and SN): at code 8 +0.020 (tt), -0.013 (slow), +0.045 (fast), -0.081 (sf) and -0.022 uA (fs).
3. The same on the extracted core, whose SP carries 337 fF and SN 151 fF of wiring, with the DN capacitor raised to 600 fF: -0.015 (tt), -0.155 (slow), +0.241 (fast), +0.008 (sf) and +0.173 uA (fs) at the best code (forced_pulse, extracted).

The drawn common-centroid array spreads the 75 UP fingers over six rows, so SP and SN are long nets, and the tails grow with them.
With the wiring the error follows temperature, positive at 125 C and negative at -40 C, which one capacitor cannot balance.
The row stays open with its best figure, 0.241 uA at fast on the extracted core.
A switch placed beside each group of source fingers would shorten SP and SN, and is the next step.

The crossed corners show where the spread comes from.
At ss, 1.62 V and -40 C the error is 0.072 uA with typical passives but 0.007 uA with the capacitors low, and at ff and 125 C it is 0.171 uA at 1.62 V with typical passives but 0.048 uA at 1.98 V with the capacitors high (``make crossed``, extracted core).
The 600 fF MIM that balances the DN tail moves 11 % with the capacitor corner, while the UP tail is transistor capacitance that does not.
A balancing capacitance made of transistor gate or junction, or a shorter SP, would track.
