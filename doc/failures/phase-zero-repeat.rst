Carry-over in the phase bench's clean cycles
============================================

The phase bench at tt (schematic) gave phase_zero_repeat 0.077 fC, where at most 0.01 fC is allowed. The bench followed every phase error with two zero cycles, took the first as carry-over and the second as the clean zero-phase reference. The pump really carries charge into several following cycles. After +5 ns the following cycles held 0.121, 0.079, 0.040, 0.018 and 0.006 fC above the zero-phase charge, growing with the error, while a DN error left a slow residue of about -0.007 fC. The second zero cycle therefore still held up to 0.08 fC, and the check measured the pump rather than the bench. The same run also wrote the PWL times with seven digits, so beyond 10 us the 2 ps grid collapsed (ngspice warned of 2000 non-increasing PWL times) and the last cycles, those of the 5 ns errors, ran without it.

The schedule now gives each error more zero cycles as it grows (two up to 200 ps, then three, four, five and six for 500 ps, 1, 2 and 5 ns), and only the last zero cycle before the next error is a clean reference. The net charge of an error sums its own cycle and all its carry-over cycles against the line through the clean cycles on either side, so charge_linearity keeps its meaning. The bench prints the carry-over into the first two cycles after +5 ns and -5 ns (carry_up1_fc, carry_up2_fc, carry_dn1_fc, carry_dn2_fc) for the real-number model. PWL times keep 12 digits. With this schedule phase_zero_repeat is 0.0075 fC at tt on the schematic of the same circuit, and halving the step near the edges moves the net charge at +20 ps and -20 ps by 0.00004 fC.
