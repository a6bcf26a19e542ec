Model and loop
==============

The macro has a real-number model of the PFD and pump (``model/ledtrim_pump.sv``) and a behavioural fractional-N loop around it (``model/ledtrim_loop.sv``). The model predicts what the transistors can't show in CI time: the loop's fractional spurs and the in-band noise that the pump's nonlinearity folds down from the modulator. It also stands in for the analog blocks in the calibration logic's testbench.

Pump model
----------

The model has the ports of the PFD and the pump and a real input for the voltage on OUT:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref_clk, div_clk
     - in
     - REF and DIV
   * - pfd_en, pump
     - in
     - PFD_EN, and PUMP, which with PFD_EN low forces both branches on while REF is high, as in calibration
   * - cal
     - in
     - CAL, which turns off UP's half-LSB slice and the offset slices
   * - trim[3:0]
     - in
     - TRIM3 to TRIM0
   * - offset[1:0]
     - in
     - OFFSET1 and OFFSET0 (00 off, 01, 10 and 11 add DN slices)
   * - vout
     - in (real)
     - voltage on OUT
   * - up, dn
     - out
     - branch switches
   * - charge
     - out (real)
     - net charge of the last finished cycle, positive into OUT
   * - cycles
     - out
     - count of finished cycles

Its PFD turns a branch on ``t_clk`` after the branch's clock edge. Once both are on, both reset from the later edge, after each branch's zero-phase on-time ``W0``.

A phase error d (positive when REF leads) makes the leading branch's on-time ``W0 + |d| + s_lead(d)`` and the lagging branch's ``W0 + s_lag(d)``, where

    s(d) = -S (1 - exp(-|d| / tau_s)) + k |d|

is the shift of the PFD's reset with phase error. When the two clock edges coincide, both flip-flops switch together and the reset comes about 15 ps later than when they are apart, so a small phase error reaches the pump about 3 % larger than it is.

A branch on for W at the output voltage V delivers

    Q(W, V) = (I(V) / I(VDD/2)) * (F0 + I_W (W - W0) + A tau (1 - exp(-(W - W0) / tau)))

inside its own cycle, where I(V) is its DC current against OUT at the table's code, F0 its charge at W0 with the turn-off tail, I_W its charge per unit of on-time beyond W0 and A the part of it that decays with tau. The DAC moves I(V) of UP by one LSB a code from the table's code, and CAL high turns off UP's half-LSB slice. A branch's on-time beyond W0 leaves a carry-over of ``c (W - W0)`` that lands in the next cycle only, because Q already leaves it out. The net charge of a cycle is Q_UP - Q_DN plus the carry of the cycle before and one static term that makes the zero-phase charge at VDD/2 equal the measured offset.

With CAL low and a nonzero OFFSET setting k, the DN slices conduct exactly while the DN switch does, so DN's charge and its carry are scaled by ``1 + r_k``. CAL and OFFSET are taken as they stand when a cycle finishes. A parameter file must hold all three ratios or none of them, and the model stops at the first cycle that needs a ratio which the file lacks.

The model keeps the net charge of the last finished cycle in a real output and counts finished cycles, so that a loop or a testbench takes each cycle's charge as it comes.

Parameters
----------

Every parameter is read from a text file (``pump.par``) that ``ledtrim.pump_model.extract`` writes from runs of the same extracted core, PFD, clock buffers and trim code as the phase bench, at the same corner. OUT is held at VDD/2 in every run except the DC sweep.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run
     - Points
   * - ``code``
     - the phase bench's code search
     - the code with the smallest UP-DN mismatch at VDD/2
   * - ``dc`` rows (I_UP, I_DN)
     - model_dc, DC sweep of OUT with UP alone and DN alone on, CAL low
     - 0.4 V to VDD - 0.4 V in 20 mV
   * - ``level_up``, ``level_dn``
     - model_dc
     - the ``dc`` rows at VDD/2
   * - ``lsb``
     - model_dc, UP alone on
     - the code and the next code (the one below at 15)
   * - ``cal_step``
     - model_dc, UP alone on
     - CAL high against CAL low at the code
   * - ``t_clk_up``, ``t_clk_dn``, ``offset``
     - model_zero, six zero-phase cycles of the PFD and core
     - delay from REF to the UPB and DN switch edges in the fifth cycle, and the charge of the sixth
   * - ``shift_{up,dn}_{lead,lag}_{size,tau,slope}`` (S, tau_s, k)
     - model_transfer, the PFD and core in normal use after four zero-phase cycles, each error followed by a zero-phase cycle
     - on-times at the UPB and DN pins at 30 ps, 300 ps and 3 ns against the cycle before. The errors of one sign give a branch's curve as leader and those of the other sign as lagger, three points for three parameters.
   * - ``width``, ``charge`` (W0, F0) of each branch
     - model_up and model_dn, forced pulses through the PFD with the other branch held off at the core's pins
     - on-time and cycle charge of the third settled pulse of the zero-phase reset width
   * - ``gain``, ``excess``, ``tau`` (I_W, A, tau) of each branch
     - model_up and model_dn
     - cycle charges of pulses 0.1, 0.5, 2, 5 and 20 ns wider than W0, five points for three parameters
   * - ``carry`` (c) of each branch
     - model_up and model_dn
     - charge of the W0 pulse after each wider pulse, above F0, a slope through zero over five points
   * - ``offset_ratio_1`` to ``offset_ratio_3`` (r_k)
     - model_dc, DN alone on, CAL low
     - DN's current at VDD/2 at each OFFSET setting over its current with the offset off, less one

The model takes no charge from a run at a nonzero phase error, and none of its phase errors is one of the phase bench's. Its timing is another matter. The shift curves pass through the on-times at 30 ps, 300 ps and 3 ns, so the phase bench's errors from 50 ps to 2 ns test an interpolation of the timing between those points, and 20 ps and 5 ns test an extrapolation. The phase bench runs the model in Icarus through its own schedule and prints ``model_error_pct``, the largest difference of the net charge per cycle, model against transistors, from 20 ps to 5 ns of either sign, in percent of the transistors' charge.

Three points fix the three parameters of a shift curve, so the fit itself can't show how well the curve's form holds. The phase bench therefore leaves each point out in turn, solves S and k from the other two and predicts the one left out. tau_s can't come from two points, and the value from all three would let the left-out point choose it, so tau_s is taken from the other branch's curve in the same role. The bench logs the predicted and the measured shift of every point with the miss in ps and, times the branch's I_W, in fC, and prints the largest as ``timing_leave_one_out_ps`` and ``timing_leave_one_out_fc``. These figures have no limit. Left out, the 3 ns point is a long extrapolation of k from 30 and 300 ps, so it gives the largest misses.

Loop
----

The loop model drives the loop filter with the pump model. R1, C1 and C2 are equations (the exact step response of R1 in series with C1, with all the capacitance at VCTRL across) whose values the loop bench measures at the corner with ngspice. The VCO is

    f = f_band + K_VCO (VCTRL - VDD/2),   K_VCO = 100 MHz/V

and its band is chosen before lock, as the nearest of 2.40, 2.42, ... 2.50 GHz to N times 5 MHz, so that every channel from N = 480 to 500 settles within 0.1 V of VDD/2. The divider's modulus is N_int plus the output of a 20-bit MASH 1-1-1 whose first accumulator starts at 1. The loop steps once per reference edge. It integrates the VCO phase over VCTRL's exact waveform between charges and solves for the instant at which the divider count is reached, so no VCO edge is simulated.

The filter is sized for 25 uA, N = 490, K_VCO = 100 MHz/V, 150 kHz and 60 degrees. That crossing needs a zero-to-pole ratio of 13.9, so a total capacitance of 21.4 pF, with C1 = 19.9 pF, 1.54 pF at VCTRL and R1 = 199 kohm. The varactor, S1 and the pump output put 1.43 pF on VCTRL on the extracted core at tt, so C2 is 0.12 pF (7.4 um square of MIM), and R1 and C1 keep their 200 kohm and 20 pF. The loop bench prints the crossing and the phase margin at each corner from the measured values.

The loop bench runs six fractional words, three of them within 0.01 of an integer, where the first fractional spur lies inside the loop bandwidth. It runs every word with the offset off and at the default setting (01). Every word is a multiple of 16 in 2^20, so its fractional harmonics fall on bins of the 65,536-point record. Each run settles for 4,096 reference cycles and then records the VCO phase error at every reference edge. The spur level is 20 log(beta/2) for a phase tone of peak beta radians, summed over the Hann window's main lobe.

A tone is reported only where its lobe clears the local median floor by a margin set from the statistics of noise alone (a false alarm in 1 % of records over all the lobes searched, 11.7 dB for the whole record) and it also clears its own margin in each half of the record at the same frequency. Where no tone passes, the worst spur is the largest resolution bound at the word's first three fractional harmonics: the level that a tone there would need to be reported, printed as "no tone above" and flagged by ``worst_spur_is_tone = 0``, never as a spur at that level. The phase noise is L(f) in dBc/Hz at 1, 10 and 100 kHz, the median over 20 % either side of each offset with the tones' lobes left out. A linear loop driven by the MASH's quantization alone, L(f) = (2 pi)^2 (2 sin(pi f / F_REF))^4 abs(G / (1 + G))^2 / (12 F_REF), is printed beside it (``ledtrim.loop.mash_noise``). The folded noise is the phase noise from 1 kHz to 20 kHz of the worst word against the same loop with an ideal linear pump of the same gain and the same modulator sequence, in dB. The worst word also runs with an ideal pump, with the pump's mismatch doubled, and with its band moved so that VCTRL settles 0.25 V off VDD/2 on either side.

The doubled mismatch (``ledtrim.pump_model.double_mismatch``) replaces each UP value X of the DC rows and of ``charge``, ``gain``, ``excess``, ``carry`` and ``level`` by X_DN + 2 (X_UP - X_DN). The offset moves by the added charge mismatch, so that the static term stays as it was. The PFD's delays, widths and shifts, UP's tau, the LSB and the CAL step keep their measured values, because they are not a mismatch of the branch currents.

The loop model takes the offset setting as ``+offset=N`` (0 to 3, 0 by default) and passes it to the pump model with CAL low.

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
