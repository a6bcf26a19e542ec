Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, against the specification alone. Each finding below was shown with a failing case, and the plan was changed to fix it. A second reading of the plan and the specification added two cases (rows 11 and 12). The last column gives what the covering run showed. Every figure there is from the schematic at tt (sky130A tt, 1.8 V, 27 C) unless the row says otherwise, and names the bench that made it. You can rerun each bench with ``signoff sim signoff/ledtrim.toml BENCH --corner tt``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 23 18 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 1
     - The search kept a bit while VCAL fell, so it ended on the largest code below zero mismatch (best code 8 at +0.03 uA gave 7).
     - high
     - A 0.15 uA DN slice adds to DN during the forced pulses, so the search rounds to the nearest code. The window is also judged at the calibrated code (mismatch_window_calibrated).
     - ``make rtl-test`` (offsets of 8.4 and 8.6 LSB, a sweep over the trim range), bench top, row calibration_code.
     - ``rtl-test``: 3479 passed, 0 failed (8.4 LSB gives 8, 8.6 LSB gives 9). top: calibrated code 8 against the DC best code 7, 1 LSB, in 27 cycles. The slice measures 0.158 uA (forced_pulse, CAL high against CAL low).
   * - 2
     - The UP and DN tails of the switch-in-source branches differed by about 70 fC per pulse, an apparent +0.76 uA in calibration.
     - high
     - The switched nodes are sized so that the tails match within 2 fC per pulse (a 360 fF MIM on the DN switched node).
     - Bench forced_pulse: VCAL after four forced pulses against (I_UP - I_DN) times 400 ns, row calibration_pulse_error (at most 0.05 uA).
     - forced_pulse: 0.039 uA at tt and 0.002 uA at fs, but 0.074 uA at slow, 0.071 uA at fast and 0.133 uA at sf, so the row stays open there. The tails were balanced at tt only.
   * - 3
     - A reset pulse of 0.4 to 1.0 ns was shorter than the settling of the switched nodes, so the gain at 20 ps came out 1.9 to 4.7 times too high.
     - high
     - The reset pulse lasts at least five settling times of the branch. The settling is set by the cascode node, not by the switched node (see ``failures/slow_turn_on.rst``), so the reset pulse is about 8 ns at tt.
     - Bench phase with UP and DN gains printed apart, row charge_linearity. Bench pfd prints the reset pulse.
     - pfd: reset pulse 7.9 ns at tt, 6.7 ns at fast, 11.1 ns at slow. phase: linearity 5.6% at tt and 6.0% at slow (the worst), UP and DN gains 24.4 and 25.1 uA at tt, 26 uA at 20 ps.
   * - 4
     - VHALF was still recovering from its charge sharing with Ccal at the strobe, which flipped the second bit of a part whose best code was 5.
     - high
     - The comparator reads against Cref, sampled from VHALF on the same PRE edge by the replica switch S3R.
     - Bench cref: VCAL preset 250 mV above and below VHALF, pump idle, row cref_error (at most 1 mV).
     - cref: 0.019 mV. VHALF itself moves 49.7 mV during the precharge and Cref follows it. At the other corners 0.037 (slow), 0.099 (fast), 0.023 (sf) and 0.088 mV (fs).
   * - 5
     - At ss, 1.62 V and 125 C the DN stack needed 463 mV at OUT = 0.38 V and lost about 1 uA at the window edge.
     - high
     - The stack is budgeted at ss, 1.62 V and 125 C (10 mV for S1, 10 mV for the switch, 170 mV each for source and cascode), S1 at most 400 ohm.
     - Bench pump_dc prints the margin of every stacked device at both window edges, rows mismatch_window and pump_current at -40, 27 and 125 C.
     - pump_dc: smallest margin 23.8 mV (UP source at the upper edge, -40 C), switch drops at most 7.1 mV. S1 reads 7.5 kohm at 1.02 V at slow (ss, 1.62 V, -40 C), so this row stays open for that corner (``failures/s1-dead-band-cold.rst``).
   * - 6
     - DAC slices and compensator outputs shared the main source switch, so the LSB fell to 0.21 uA and the span to +/-1.6 uA.
     - medium
     - Every slice and compensator output has its own source switch, and every mirror reference an always-on replica switch.
     - Bench pump_dc prints the LSB and the span.
     - pump_dc: LSB 0.296 uA, span -2.23 to +2.21 uA at 27 C, LSB 0.288 uA at -40 C. At slow the span is -2.10 to +2.08 uA, just under the +/-2.1 uA wanted.
   * - 7
     - Charge was read from VCTRL alone, one time constant after the pulses and with nominal capacitors, 2.2 to 2.7 times too high.
     - high
     - The charge is C1 V(C1) + C2 V(VCTRL) with the capacitances measured at the corner, and the main function is (Q(+2 ns) - Q(-2 ns)) / 2.
     - Bench top: a known 50 fC pulse into loop_filter read back (printed as filter_readback_error_pct); ``tests/test_measure.py``.
     - top: read-back error 0.001%, C1 20.164 pF and C2 1.522 pF at tt.
   * - 8
     - The top bench left VCTRL at its power-up value, so the DN stack collapsed during the measurement.
     - medium
     - The bench starts the loop filter at 0 V, holds DIV after DONE until the settled VCTRL is near VDD/2, and fails unless VCTRL is within 50 mV of VDD/2 when the 2 ns cycles start.
     - Bench top prints vctrl_at_measure_v.
     - top: 0.894 V at the start of the 2 ns cycles.
   * - 9
     - tt, ss and ff move PMOS and NMOS together and hid the worst UP/DN tail difference.
     - medium
     - Five corners: tt, slow (ss, 1.62 V, -40 C), fast (ff, 1.98 V, 125 C), sf and fs (1.62 V, 125 C).
     - The locked corners of signoff/ledtrim.limits.toml, rows calibration_code, charge_linearity and function_corners.
     - Every bench runs at the five corners in ``signoff run``. calibration_code is at most 1 LSB and function_corners at most 3.6% at every corner, charge_linearity at most 6.0%, and calibration_pulse_error is worst at sf (0.133 uA).
   * - 10
     - Resolving 10% of 0.5 fC at 20 ps needs about 1e-4 relative accuracy, which the default charge tolerance does not give.
     - medium
     - One transient with breakpoints at every edge, steps of at most 2 ps near the edges, reltol 1e-5 and chgtol 1e-18, and a self-check on the zero-phase cycles.
     - Bench phase, row phase_zero_repeat (at most 0.01 fC), and the phase bench rerun with the step limit halved (``make phase-halved``).
     - The halved run moved the net charge at +20 ps by less than 0.0001 fC and at -20 ps by 0.0008 fC, and linearity from 5.555% to 5.544%. The grid covers 0.2 ns before to 0.8 ns after each clock edge (``failures/phase-bench-runtime.rst``). phase_zero_repeat is 0.077 fC at tt and stays open (see below the table).
   * - 11
     - The four drawn cells of the core are checked and extracted apart, while ledtrim_core stays SPICE. A bias line left open or two TRIM wires swapped between cells would pass every check, and the wiring between cells would be missing from the extracted rows.
     - high
     - ledtrim_core is drawn as one cell with shared common-centroid mirror arrays (the DAC slices interdigitated with the UP sources), with one analog configuration for DRC, LVS and extraction of the whole core, and that extracted netlist is used in every bench.
     - The layout is not built yet; it stands in signoff/pending.
     - Not built yet.
   * - 12
     - When a source switch closes, the forming channel kicks the mirror gate lines, and the reference leg needs about 5 ns to restore them. UP and DN were estimated to differ by about 40 fC per calibration pulse.
     - high
     - Each mirror gate line carries a matching source device switched in antiphase (by UP or DNB) into a dummy load, and VBP and VBN carry 6 pF, VCP and VCN 1 pF.
     - Bench forced_pulse, row calibration_pulse_error.
     - forced_pulse: +1.36 uA before any fix, -0.039 uA now (``failures/gate_line_kick.rst``). The kick was larger than estimated (VBP up 90 mV, VBN down 120 mV).

Findings from the first runs
----------------------------

The switch-in-source pump carries charge from one cycle into the next, because its switched nodes are still discharging when the next cycle starts. After a 5 ns phase error the following zero-phase cycle differs by about 0.35 fC, and the cycle after it by a few hundredths of a femtocoulomb. The phase bench therefore follows each phase error with a carry-over cycle and a clean zero cycle, counts the carry-over in the net charge of the phase error, and reports the scatter of the clean zero cycles as phase_zero_repeat. That row is held to the 0.01 fC of finding 10 and stays open while the carry-over exceeds it.
