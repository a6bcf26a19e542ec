Model and loop
==============

The macro has a real-number model of the PFD and pump (``model/ledtrim_pump.sv``) and a behavioural fractional-N loop around it (``model/ledtrim_loop.sv``). The model predicts what the transistors can't show in CI time: the loop's fractional spurs and the in-band noise that the pump's nonlinearity folds down from the modulator. It also stands in for the analog blocks in the calibration logic's testbench.

Pump model
----------

The model has the ports of the PFD and the pump (REF, DIV, PFD_EN, PUMP, CAL, TRIM) and a real input for the voltage on OUT. Its PFD turns a branch on ``t_clk`` after the branch's clock edge. Once both are on, both reset from the later edge, after each branch's zero-phase on-time ``W0``. PUMP with PFD_EN low forces both branches on while REF is high, as in calibration.

A phase error d (positive when REF leads) makes the leading branch's on-time ``W0 + |d| + s_lead(d)`` and the lagging branch's ``W0 + s_lag(d)``, where

    s(d) = -S (1 - exp(-|d| / tau_s)) + k |d|

is the shift of the PFD's reset with phase error. When the two clock edges coincide, both flip-flops switch together and the reset comes about 15 ps later than when they are apart, so a small phase error reaches the pump about 3 % larger than it is.

A branch on for W at the output voltage V delivers

    Q(W, V) = (I(V) / I(VDD/2)) * (F0 + I_W (W - W0) + A tau (1 - exp(-(W - W0) / tau)))

where I(V) is its DC current against OUT at the table's code, F0 its charge at W0 with the turn-off tail, I_W its charge per unit of on-time beyond W0 and A the part of it that decays with tau. The DAC moves I(V) of UP by one LSB a code from the table's code, and CAL high turns off UP's half-LSB slice. The next cycle takes a carry-over of ``c (W - W0)`` from each branch. The net charge of a cycle is Q_UP - Q_DN, with the carry of the last cycle, and with one static term that makes the zero-phase charge at VDD/2 equal the measured offset.

The model keeps the net charge of the last finished cycle in a real output and counts finished cycles, so that a loop or a testbench takes each cycle's charge as it comes.

Parameters
----------

Every parameter is read from a text file (``pump.par``) that ``ledtrim.pump_model.extract`` writes from runs of the same extracted core, PFD, clock buffers and trim code as the phase bench, at the same corner:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run
   * - I_UP(V), I_DN(V) from 0.4 V to VDD - 0.4 V in 20 mV
     - DC sweep of the core with UP alone and DN alone on
   * - LSB of the DAC, the CAL slice
     - DC points at the code, the next code and with CAL high
   * - t_clk, W0 and the zero-phase offset
     - ten zero-phase cycles of the PFD and core
   * - S, tau_s and k of each branch as leader and as lagger
     - on-times at the core's pins in normal use at 30 ps, 300 ps and 3 ns of either sign (pin timing only)
   * - F0, I_W, A, tau and c of each branch
     - forced pulses of one branch through the PFD, the other held off at the core's pins, W0 plus 0.1 to 20 ns, each followed by a W0 pulse for the carry-over

The model takes nothing from the charges at nonzero phase error that it is judged against, and none of its phase errors is one of the phase bench's. The phase bench runs the model in Icarus through its own schedule and prints ``model_error_pct``, the largest difference of the net charge per cycle, model against transistors, from 20 ps to 5 ns of either sign, in percent of the transistors' charge.

Loop
----

The loop model drives the loop filter with the pump model. R1, C1 and C2 are equations (the exact step response of R1 in series with C1, with all the capacitance at VCTRL across) whose values the loop bench measures at the corner with ngspice. The VCO is

    f = f_band + K_VCO (VCTRL - VDD/2),   K_VCO = 100 MHz/V

and its band is chosen before lock, as the nearest of 2.40, 2.42, ... 2.50 GHz to N times 5 MHz, so that every channel from N = 480 to 500 settles within 0.1 V of VDD/2. The divider's modulus is N_int plus the output of a 20-bit MASH 1-1-1 whose first accumulator starts at 1. The loop steps once per reference edge. It integrates the VCO phase over VCTRL's exact waveform between charges and solves for the instant at which the divider count is reached, so no VCO edge is simulated.

The filter is sized for 25 uA, N = 490, K_VCO = 100 MHz/V, 150 kHz and 60 degrees. That crossing needs a zero-to-pole ratio of 13.9, so a total capacitance of 21.4 pF, with C1 = 19.9 pF, 1.54 pF at VCTRL and R1 = 199 kohm. The varactor, S1 and the pump output put 1.43 pF on VCTRL on the extracted core at tt, so C2 is 0.12 pF (7.4 um square of MIM), and R1 and C1 keep their 200 kohm and 20 pF. The loop bench prints the crossing and the phase margin at each corner from the measured values.

The loop bench runs six fractional words, three of them within 0.01 of an integer, where the first fractional spur lies inside the loop bandwidth. Every word is a multiple of 16 in 2^20, so its fractional harmonics fall on bins of the 65,536-point record. Each run settles for 4,096 reference cycles and then records the VCO phase error at every reference edge. The spur level is 20 log(beta/2) for a phase tone of peak beta radians, summed over the Hann window's main lobe. The worst spur is the larger of any tone that stands 10 dB clear of the noise around it and the level at the word's first three fractional harmonics. The folded noise is the phase noise from 1 kHz to 20 kHz of the worst word against the same loop with an ideal linear pump of the same gain and the same modulator sequence, in dB. The worst word also runs with an ideal pump, with the pump's mismatch doubled, and with its band moved so that VCTRL settles 0.25 V off VDD/2 on either side.

The loop samples the phase once per reference cycle, so it can't show the reference spur. The loop bench estimates it from the 5 MHz part of the zero-phase transistor current through the filter's impedance (``reference_spur_dbc``).

Pump noise
----------

Bench pump_noise runs .noise on the extracted core with UP and DN on and OUT held at VDD/2, and gives the output current noise from 1 kHz to 10 MHz. The same run checks that a lone res_high_po makes its 4kTR of noise. In lock the pump conducts only for the reset pulse and the static phase offset, so the noise power is scaled by that fraction of the period, about 14 % at tt. ngspice has no periodic noise analysis, so this is an estimate from .noise.

Planted faults
--------------

Two planted faults guard the model and the logic. Each is a patch that sign-off applies to a copy of the project, and its first lines say that it is a deliberate test bug.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
     - Effect on the model
   * - up_source_fingers
     - The UP source of cp_core has 60 fingers instead of 75, in the schematic and the layout alike, so LVS still matches.
     - row mismatch_window (2.06 uA at tt, 125 C)
     - In a parameter run of the patched core at tt the best code went from 7 to 15, the model's zero-phase offset from -12.93 to -72.78 fC, and its net charge at +5 ns from 125.8 to 118.6 fC (-5.8 %).
   * - cmp_polarity_inverted
     - ledtrim_cal keeps a bit when VCAL rose instead of when it fell.
     - row logic_bench (every known-answer case ends on the wrong code)
     - none; the fault is in the logic
