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
     - One transient with steps of at most 4 ps near the edges, reltol 5e-5 and chgtol 1e-18 (the model's forced-pulse runs at 3e-5), and a self-check on the zero-phase cycles.
     - Bench phase, row phase_zero_repeat (at most 0.01 fC), and the phase bench rerun with the step limit halved (``make phase-halved``).
     - The halved run moved the net charge at +20 ps by less than 0.0001 fC and at -20 ps by 0.0008 fC, and linearity from 5.555% to 5.544%. The grid covers 0.2 ns before to 0.8 ns after each clock edge (``failures/phase-bench-runtime.rst``). phase_zero_repeat is 0.077 fC at tt and stays open (see below the table). For the CPU budget the step limit is now 4 ps at reltol 5e-5: every net charge stayed within 0.001 fC of the run at 1e-5 and 2 ps, and the halved run moved the 20 ps charges by 0.0010 and 0.0003 fC (development runs at tt, ``failures/phase-bench-runtime.rst``).
   * - 11
     - The four drawn cells of the core are checked and extracted apart, while ledtrim_core stays SPICE. A bias line left open or two TRIM wires swapped between cells would pass every check, and the wiring between cells would be missing from the extracted rows.
     - high
     - ledtrim_core is drawn as one cell with shared common-centroid mirror arrays (the DAC slices interdigitated with the UP sources), with one analog configuration for DRC, LVS and extraction of the whole core, and that extracted netlist is used in every bench.
     - signoff/ledtrim_core.toml (DRC in KLayout and Magic, LVS, capacitance extraction, row core_mismatch_window at tt, slow and fast); every bench of signoff/ledtrim.toml simulates the extracted core.
     - ``signoff run signoff/ledtrim_core.toml``: DRC clean, LVS matched, core_mismatch_window met. The cell is one Magic script, ``layout/ledtrim_core.tcl`` (``doc/layout.rst``).
   * - 12
     - When a source switch closes, the forming channel kicks the mirror gate lines, and the reference leg needs about 5 ns to restore them. UP and DN were estimated to differ by about 40 fC per calibration pulse.
     - high
     - Each mirror gate line carries a matching source device switched in antiphase (by UP or DNB) into a dummy load, and VBP and VBN carry 6 pF, VCP and VCN 1 pF.
     - Bench forced_pulse, row calibration_pulse_error.
     - forced_pulse: +1.36 uA before any fix, -0.039 uA now (``failures/gate_line_kick.rst``). The kick was larger than estimated (VBP up 90 mV, VBN down 120 mV).

Review of the first circuit
---------------------------

The first circuit was reviewed from its netlists, logs and waveforms after a full sign-off of the schematic at the five corners. Rows 13 to 22 are its findings. Figures marked extracted come from the drawn core, the others from the schematic leaves, and every one names its bench.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 23 18 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 13
     - The sense NMOS of comp_charge was in saturation (Vds 0.75 V against Vdsat 0.73 V at OUT = 1.4 V, tt) and nearly off below 0.5 V.
     - medium
     - An NMOS cascode on VCN holds the sensor drain near 0.15 V, and the mirror ratio is 1/68 (``failures/charge-sensor-saturation.rst``).
     - Bench margins prints the sensor's Vds - Vdsat at both edges (row sense_triode) and the spread with and without the compensators from a second core without them; pump_dc prints the spread of the extracted core.
     - margins: -254 to -719 mV at VDD - 0.4 V over the five corners and three temperatures. pump_dc, extracted, tt: spread 0.030, 0.017 and 0.033 uA at -40, 27 and 125 C; margins at tt without the compensators 0.11 to 0.15 uA.
   * - 14
     - The UP source kept 0.16 mV above Vdsat at fs, -40 C, and the DN source 26 mV at fast, 125 C.
     - medium
     - The VCP and VCN diodes take the length and finger width of their cascodes, and their currents set the split (``failures/cascode-bias-tracking.rst``).
     - Bench margins, row stack_margin (at least 40 mV) at -40, 27 and 125 C at every corner.
     - margins: at least 48.6 mV (UP source, fs, -40 C).
   * - 15
     - S1 read 7.5 kohm at 1.02 V at slow, and its 1 nA leakage bound was not derived.
     - medium
     - A standard NMOS beside a low-threshold PMOS; the leakage bound is a tenth of the 60 fC that decides a bit over its 1.2 us, 5 nA (``failures/s1-dead-band-cold.rst``).
     - Bench s1, rows s1_resistance (at most 400 ohm, every corner and temperature) and s1_leakage (at most 5 nA at fast).
     - s1: at most 388 ohm (slow, -40 C), 4.05 nA at fast, 9.8 nA at fs (printed).
   * - 16
     - The calibration threshold was 0.67 LSB at tt, 0.37 at fast and 1.07 at sf, and the four-pulse error moved with the code.
     - medium
     - Half an LSB from two PMOS unit fingers in series, off while CAL is high; the DAC slices are steered between XP and the UP copy, so they have no tails (``failures/half-lsb-tracking.rst``).
     - pump_dc row half_lsb (within 0.02 uA); forced_pulse rows pulse_error_code0, code8 and code15.
     - pump_dc, extracted: within 0.016 uA at every corner and temperature. forced_pulse, schematic, tt: -0.054, -0.044 and -0.052 uA at codes 0, 8 and 15; on the extracted core the corners still spread (row 17).
   * - 17
     - The tail balance moves about 2.6 nA per fF on SP, and SP, SN and the slice nodes had no wire-load estimate.
     - medium
     - Slice nodes no longer switch; SP and SN carry their extracted wiring; the DN capacitor is a PMOS gate capacitor, which follows the transistor corner rather than the MIM corner. Four attempts are recorded in ``failures/calibration-pulse-error.rst``.
     - Bench forced_pulse on the extracted core, rows calibration_pulse_error and pulse_error_code0, 8 and 15.
     - Open at fs. forced_pulse, extracted (CI run): +0.000 (tt), -0.012 (slow), +0.037 (fast), -0.032 (sf) and +0.073 uA (fs); at codes 0, 8 and 15 at most 0.046, 0.059 and 0.071 uA, all at fs. calibration_pulse_error and pulse_error_code8 and 15 stand in signoff/pending with the four attempts.
   * - 18
     - The untrimmed spread was 0.53 uA at one sigma against 0.4 planned, 70 % of it from the unsized reference legs XM9 and XM12.
     - low
     - XM9 is 83 unit fingers (the UP side at mid-scale) and XM12 matches the DN source (eight 6/1.2 um fingers); XM1 and XM2 are 6/4.8 um pairs (``failures/reference-mirror-drain.rst``).
     - The 30-seed mismatch run of pump_dc prints the untrimmed spread and the pump current error at VDD/2 of each seed.
     - See the results table of the README for the sign-off run.
   * - 19
     - The first forced pulse of each bit started on the REF edge on which PRE fell.
     - low
     - PRE now falls on the falling REF edge inside the precharge cycle, 100 ns before the first pulse (``failures/precharge-overlap.rst``); forced_pulse drops PRE on the same schedule.
     - ``make rtl-test``; cosim_smoke rows cosim_precharge_lead (at least 90 ns) and cosim_precharge_edge (at most 1 ns).
     - rtl-test: 8420 passed, 0 failed. cosim_smoke at tt: PRE falls 99.6 ns before each first pulse, within 0.06 ns of PUMP.
   * - 20
     - Calibration had only been run near mid-scale.
     - medium
     - ``make calibration-seeds`` runs the top bench at the most extreme seeds of the fixed-seed run at tt and sf (``runs/README.md``).
     - ``runs/calibration_seeds.md``.
     - See ``runs/calibration_seeds.md``. No seed of the 30 has a best code near 1 or 14.
   * - 21
     - The phase bench's 0.01 fC self-check failed on the pump's real carry-over, not on the simulator.
     - low
     - The check is taken on zero cycles beyond the carry-over, and the carry-over after 5 ns of either sign is printed.
     - Bench phase, row phase_zero_repeat.
     - phase (CI run): 0.0028 fC at tt, at most 0.0028 fC at every corner; the carry-over into the next cycle is 0.71 fC after +5 ns and -0.030 fC after -5 ns at tt.
   * - 22
     - The full sign-off took 33 minutes on 8 cores.
     - low
     - A shorter phase schedule; the drawn core is simulated with its parallel fingers merged (``failures/extracted-core-speed.rst``); mismatch samples of pump_dc stop after the code search.
     - The CI run, timed.
     - 43 minutes on 8 cores, 311 CPU-minutes (CI run of commit 0fa2222, with the model's parameter runs in the phase and loop benches), still above the 30 minutes aimed at. With the parameter runs shared and the phase transient at reltol 5e-5 and 4 ps, the CI run of commit e484a79 took 29.6 minutes on 8 cores and 167.3 CPU-minutes (``failures/phase-bench-runtime.rst``).
   * - 23
     - On the extracted core the phase bench reads a linearity of 14.2 % at tt, against 4.6 % on the schematic leaves, because the drawn XP wiring (575 fF) slows the UP turn-on past the 8 ns reset pulse and the DN gate line couples into comp_discharge's mirror node.
     - high
     - The reset delay inverters are 4 um long (reset pulse 28 ns at tt), which evens out the UP and DN gains. The layout orders its tracks so that switch lines stay away from bias nodes and the UP side's switched nets from the DN side's, and comp_discharge's mirror node carries 2 pF (``failures/extracted-up-turn-on.rst``).
     - Bench phase on the extracted core, row charge_linearity.
     - phase, extracted (CI run): 5.5 % at tt, 6.0 % at slow, 4.5 % at fast, sf and fs; met at every corner.

Findings from the first runs
----------------------------

The switch-in-source pump carries charge from one cycle into the next, because its switched nodes are still discharging when the next cycle starts. After a 5 ns phase error the following zero-phase cycle differs by about 0.35 fC, and the cycle after it by a few hundredths of a femtocoulomb. The phase bench therefore follows each phase error with a carry-over cycle and a clean zero cycle, counts the carry-over in the net charge of the phase error, and reports the scatter of the clean zero cycles as phase_zero_repeat. That row is held to the 0.01 fC of finding 10 and stays open while the carry-over exceeds it.

Review of the model and loop plan
---------------------------------

The plan of the pump model and the loop (``model.rst``) was reviewed before they were built, by a reviewer who had no part in it, against the specification and the plan alone. The reviewer worked cases from the CI logs of the extracted core and reported eleven faults, rows 24 to 34. Figures in the last column name their bench and corner, and all come from the extracted core except where a row says model.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 23 18 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 24
     - The plan put the small-phase gain down to an overshoot of the turn-on. The tt waveforms show both branches still rising before reset, and a model fitted to one long forced pulse with a fixed tail misses -20 ps by about 7 %.
     - high
     - The pfd's own on-time shift against phase error is measured in normal use (pin timing only, at 30 ps, 300 ps and 3 ns of either sign), and each branch's charge against on-time comes from forced pulses of several widths beside the other branch's zero-phase pulse.
     - Bench phase, row model_agreement, with the error at every point in its log.
     - phase (CI run): model_error_pct 3.92 % at tt, 3.00 % at slow, 4.29 % at fast, 3.24 % at sf and 3.46 % at fs, met at every corner. The remaining miss of 2 to 3 %, nearly the same at every phase error, is an interaction of the branches that forced pulses can't show (``failures/model-small-phase-gain.rst``).
   * - 25
     - The loop samples the phase once per reference cycle, so it can't show the 5 MHz reference spur, and a smaller C2 raises it (about -17 dBc at tt with 1.54 pF at VCTRL).
     - high
     - The loop bench prints reference_spur_dbc from the 5 MHz part of the zero-phase transistor current through the filter impedance. The filter keeps its two poles, because the specification sets 150 kHz and 60 degrees with the measured load; the datasheet gives the figure, and a third pole is left to the synthesizer.
     - Bench loop, figure reference_spur_dbc.
     - loop (CI run): -16.3 dBc at tt, -12.6 dBc at slow and -18.7 dBc at fast. It stays as a printed figure in the datasheet.
   * - 26
     - C2 of 0.11 pF fails the top bench's range check of C2 (1 to 5 pF), and no bench measures R1, which moves by about 14 % over the corners.
     - medium
     - The range check admits 0.05 to 5 pF. The loop bench measures R1 from the filter's admittance at 1 MHz and prints bandwidth and phase margin at every corner.
     - Benches top and loop at every corner.
     - top (CI run): C2 0.119 pF at tt, 1.19 to 1.58 pF at VCTRL over the corners, function 0.6 to 4.3 %, every calibration within 1 LSB in 27 cycles. loop (CI run): 152 kHz and 60.1 degrees at tt, 146 to 162 kHz and 57.9 to 64.7 degrees over the corners, with R1 from 187 to 214 kohm.
   * - 27
     - A spur between two bins of a Hann record reads up to 1.4 dB low, a word of 493.5 puts its spur at 2.5 MHz, and 484.25 folds its third harmonic onto its first.
     - medium
     - Every fractional word is a multiple of 16 in 2^20, so its harmonics fall on bins, the spur is the power summed over the main lobe, and the words avoid halves and quarters.
     - ``tests/test_spectrum.py`` (tones on a bin and at half a bin, within 0.5 dB).
     - ``tests/test_spectrum.py`` passes: tones on a bin and at half a bin read within 0.5 dB.
   * - 28
     - The model would count the zero-phase offset twice, once in the branch charges and once as a term, and nothing checks it, although it sets the phase at which the loop locks.
     - medium
     - One static term makes the model's zero-phase charge equal to the measured offset at VDD/2. The phase bench prints the model's offset and the loop bench the lock phase.
     - Benches phase (model_offset_fc) and loop (lock_phase_ps).
     - phase (CI run): the model's zero-phase charge is within 0.002 fC of the measured offset at every corner (-12.93 fC at tt, -24.85 fC at fast). loop (CI run): lock at 0.45 to 0.98 ns, REF leading.
   * - 29
     - Folded noise integrated from 1 kHz to 100 kHz is ruled by the top of the band, where the modulator's own noise is, so 28 dB of folding at 10 kHz reads as 1 dB.
     - medium
     - The folded noise is integrated from 1 kHz to 20 kHz.
     - Bench loop, row folded_noise.
     - loop (CI run): 28.7 dB over the ideal pump at tt, 6.5 dB at fast and 32.5 dB at slow (stretch row folded_noise, printed).
   * - 30
     - The plan did not say which phase the spur is read from (radians or cycles, VCO or divider, peak or rms), which moves the figure by up to 54 dB.
     - medium
     - The spur is read from the VCO phase in radians, as 20 log(beta/2) for a tone of peak beta.
     - ``tests/test_spectrum.py`` (a tone of 2 mrad reads -60 dBc).
     - ``tests/test_spectrum.py`` passes: 2 mrad reads -60 dBc.
   * - 31
     - The pump-noise estimate was missing, and the reset pulse is 28 ns at tt, not the 8 ns of the first plan, so the pump conducts about 14 % of the period in lock.
     - medium
     - Bench pump_noise gives the output current noise from 1 kHz to 10 MHz and checks that a poly resistor makes 4kTR of noise in the same run. The current-noise power is scaled by the conducting fraction.
     - Bench pump_noise at every corner.
     - pump_noise (CI run): 10.3 to 11.8 pA/rtHz at 100 kHz over the corners (11.2 at tt), 59 to 74 pA/rtHz at 1 kHz; the lone poly resistor gives 1.000 of 4kTR at every corner (row resistor_noise). The estimate with the conducting fraction of 0.12 to 0.20 is -67 to -70 dBc/Hz at 100 kHz (datasheet).
   * - 32
     - The carry-over grows with the phase error and differs by sign (0.14 fC a nanosecond of UP lead, 0.006 for DN), so a fixed share of the tail cancels on the clean-cycle line.
     - low
     - The next cycle takes a carry-over in proportion to each branch's on-time beyond its zero-phase width, measured from the W0 pulse after each wide forced pulse. The model's charges pass through the phase bench's own analysis.
     - Bench phase, row model_agreement.
     - phase at tt: the carry-over of the forced pulses is 0.23 fC a nanosecond for UP and 0.11 for DN, and the model's net charges pass through ``phase.analyse``.
   * - 33
     - Six words with three pump variants at five corners exceed the loop's budget of 2 CPU-minutes a corner.
     - low
     - The ideal and doubled-mismatch pumps run on the worst word alone.
     - The loop bench's log, timed.
     - loop (CI run): six words in 46 to 57 s and four variants in 28 to 37 s, two at a time, after about 15 minutes of parameter runs at each corner.
   * - 34
     - The loop stays within 0.1 V of VDD/2, where the mismatch is smallest, and the scaling of the branches with VCTRL is never exercised.
     - low
     - The worst word also runs with its band moved so that VCTRL settles 0.25 V off VDD/2 on either side.
     - Bench loop, figure spur_window_edge_dbc.
     - loop (CI run): at tt -48.6 dBc with VCTRL at 0.65 V and 1.15 V, against -48.6 dBc at 0.91 V; within 0.04 dB of the centred run at every corner.

Review of the drawn core in lock
--------------------------------

The drawn core was run in lock and read as netlists, layout script and waveforms, and rows 35 to 42 are those findings. The plan that answers them (``fast_edges_plan.rst``) was then reviewed by one reviewer with no part in it, against the specification and these findings, and rows 43 to 47 are that review's faults. The last column names the bench that covers each row; the figures there are from the CI run named in the README, extracted core, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 23 18 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 35
     - UP switched on alone after 100 ns off reached 22 % of its current at 3 ns and 95 % at 20 ns (DN 92 % at 4 ns). XP had to rise 0.19 V on 0.58 pF, 0.44 pF of it wiring, VBP kicked by 9 mV, and UP and UPB came from different pfd stages.
     - high
     - Clamps on the switched nodes, so that the copy cancels the gate kick in time; short cascodes; boost capacitors on XP and XN; local straps in the redrawn core.
     - Bench turn_on, rows up_turn_on and dn_turn_on (at most 4 ns); pfd prints the copy skews.
     - turn_on (CI run): UP 4.52 ns at tt, 4.27 at slow, 4.17 at fast, 5.19 at sf and 4.46 at fs, so up_turn_on stays open (``failures/extracted-xp-turn-on.rst``); DN 1.74 to 2.43 ns, met. The copies switch within -4 ps (UP) and 32 ps (DN) of their branches at tt (pfd).
   * - 36
     - The reset pulse was 28 ns at tt (24 to 39 ns), so the pump conducted 14 to 20 % of every period in lock.
     - high
     - Reset-delay inverters of L = 1.35 um in place of 4 um.
     - Bench pfd, row reset_pulse (at most 6 ns); phase, row charge_linearity.
     - pfd (CI run): 4.05 ns at tt, 3.40 at fast and 5.83 at slow, met. phase (CI run): linearity 4.79 % at tt and 5.81 % at slow.
   * - 37
     - The reference spur was about -17 dBc: a -66/+55 fC dipole across the reset pulse and UP's tail into 20.6 kohm at 5 MHz. A further pole can't close 40 dB at 5 MHz.
     - high
     - The dipole is removed at its source: clamps end the source tails, and the boost capacitors shorten the cascode tails and balance the turn-on of the two branches. The datasheet no longer leaves the spur to a further pole.
     - Bench lock, row reference_spur (at most -45 dBc), with its lock point found by a search of DIV's delay on net charge.
     - lock (CI run): -35.9 dBc at tt, -32.5 at slow, -40.8 at fast, -33.4 at sf and -38.8 at fs, so the row stays open with three attempts (``failures/lock-spur.rst``); lock at 69 ps at tt.
   * - 38
     - The pump's in-band noise estimate was -68.8 dBc/Hz at 100 kHz, with flicker scaled by the conducting fraction d instead of d squared.
     - medium
     - White noise is scaled by d and flicker by d squared, with d measured in lock. With d near 0.02 the reference legs need no filter.
     - Bench lock, row pump_inband_noise (at most -80 dBc/Hz).
     - lock (CI run, .noise estimate): -82.8 dBc/Hz at tt and -81.0 at sf, with d of 0.020 to 0.029, met.
   * - 39
     - The four-pulse calibration error missed at fs (0.073 uA) after four attempts, from 337 and 151 fF of wiring on SP and SN.
     - medium
     - Clamped switched nodes, short straps, and a boost on XP that is partly switched off while CAL is high.
     - Bench forced_pulse, rows calibration_pulse_error and codes 0, 8 and 15.
     - forced_pulse (CI run): at the best code 0.005 uA at tt, 0.020 at slow, 0.013 at sf and 0.013 at fs, but 0.066 uA at fast; code 0 0.050 uA at fast, met. The fifth attempt is recorded in ``failures/calibration-pulse-error.rst``.
   * - 40
     - The compensators' mirror ratios differed from their comments (1/11.5 measured against 1/68 stated for comp_charge, 1/62 against 1/48 for comp_discharge), because reference and output used fingers of different widths.
     - medium
     - Both mirrors are built of identical 0.5/2 um fingers, 12 to 1 and 62 to 1, and the comments give those ratios.
     - Bench margins prints the compensator currents.
     - margins (CI run, schematic leaves, tt, 27 C): comp_charge 0.073 uA out of 0.911 uA at VDD - 0.4 V; comp_discharge 0.047 uA out of 3.266 uA at 0.4 V.
   * - 41
     - The layout script was 701 lines of general dealer and channel router, with 10 pF of wiring in a 325 x 317 um cell and no dummy rows above and below the PMOS array.
     - medium
     - A script for this core: rows of unit fingers in common-centroid order, dummies on four sides, switch, clamp and cascode beside each finger group, short risers for the switched and cascode nodes, MIM over the arrays.
     - signoff/ledtrim_core.toml (DRC, LVS, extraction), the wiring figure of the extraction.
     - ledtrim_core.toml (CI run): DRC, LVS and extraction pass; the cell is 209.2 x 222.3 um with 6,908 fF of wiring, XP 64 fF and XN 35 fF (``layout.rst``).
   * - 42
     - The antiphase copies draw 87 uW that the power budget never held (216 uW at tt).
     - low
     - The copies stay, because they cancel the gate kicks that the turn-on rows depend on; the figure is held to the specification's 360 uW.
     - Bench top, row power.
     - top (CI run): 221 uW at tt.
   * - 43
     - The first plan's UP turn-on at slow was 16 to 17.6 ns (schematic, 18 pF gate lines): 92 % at 5 ns, then a creep.
     - high
     - Clamps on every switched node.
     - Bench turn_on at every corner.
     - See row 35.
   * - 44
     - A lock-like deck of the first plan left 27.4 fC of 5 MHz charge, about -25 dBc, from UP's 62 fC tail and unequal turn-on deficits (84 against 60 fC).
     - high
     - Clamps take the source tails off OUT; boost capacitors shorten the cascode tails, and the DN boost is sized for the balance of the tails in lock.
     - Bench lock.
     - See row 37.
   * - 45
     - Bias diodes "at the same finger and length" as the 0.25 um cascodes left the DN source 7.5 to 11.8 mV at ss, 1.62 V, 125 C and put the UP source in triode; the window spread reached 1.37 uA.
     - high
     - The VCN diode is unchanged and the VCP diode is 2.5/0.5 um.
     - Bench margins, row stack_margin (at least 40 mV).
     - margins (CI run): stack_margin at least 46.7 mV (slow, 27 C); the VCP diode change is in ``failures/short-cascode-headroom.rst``.
   * - 46
     - The reset pulse could not be both longer than the first plan's turn-on and at most 6 ns, and the delay chain spread 1.63 to 1.
     - medium
     - With clamps and boosts the turn-on is short enough for inverters of L = 1.35 um.
     - Bench pfd at every corner, phase for the dead zone.
     - See row 36.
   * - 47
     - With the first plan's diodes, DN settled at 27.3 uA against 25.7 uA for UP at fast, leaving 0.66 uA of trim range.
     - medium
     - Removed with the diode change of row 45.
     - Bench pump_dc, rows pump_current, dac_span and mismatch_window.
     - pump_dc (CI run): window mismatch at most 0.39 uA (fast, -40 C), met.

Review of the loop figures and the offset mode
----------------------------------------------

The loop bench's figures were read against an independent Python model of the same modulator and loop, which reproduced the bench's ideal-pump run, and rows 48 to 54 are what that showed. The offset mode that answers rows 49 and 50 was planned in ``offset_plan.rst`` and reviewed before its design by one reviewer with no part in it, against the specification and rows 48 to 54, with the plan's slices added by hand to copies of the CI decks of commit 2135351. Rows 55 to 61 are that review's faults. "CI run" in these rows is the CI run of commit 55c6e37 on the drawn core with the offset mode. The others name their run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 23 18 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 48
     - The spur finder reported noise as a tone. At N = 492.13 the 1756 kHz lobe cleared the median floor by 10.1 dB against a threshold of 10 dB, 2 of 40 records of Gaussian noise of the same shape gave a false tone, and the line's level fell with the record length (-48.7, -53.4 and -62.4 dBc at 2^16, 2^18 and 2^20 points). The fallback read noise at the fractional harmonics as spurs of -53 to -57 dBc.
     - high
     - The margin over the local floor comes from the statistics of noise alone and the number of lobes searched (1 % false alarm a record, 11.7 dB for 65,536 points), and a tone must also clear its own margin in each half of the record. A harmonic with no tone is reported as "no tone above" its resolution bound, never as a spur.
     - ``tests/test_spectrum.py`` (a known tone in known noise, 20 seeds each of noise shaped to the second and third order with no tone, two tones of unequal level in both orders, a short or garbled record), bench loop.
     - The tests pass and no seed reports a tone. loop (CI run, tt): 492.13 and 499.70 give no tone above -39.1 and -38.6 dBc, and the three near-integer words keep their tones.
   * - 49
     - The pump's in-band spurs were hidden behind the false tone: -52.85 dBc at 9.46 kHz (N = 480.0019), -54.0 at 19.5 kHz and -52.8 at 38.1 kHz at the time of the review, against -103, -101 and -87 dBc with the ideal pump, from the PFD's on-time shift near zero phase.
     - high
     - The finder reports them, and the offset mode moves the lock point away from zero phase.
     - Bench loop, every word with the offset off and at the default setting.
     - loop (CI run): at tt with the offset off -40.8 dBc at 9.46 kHz, -40.4 at 19.5 kHz and -39.7 at 38.1 kHz, each 31 to 34 dB clear of its margin, and -39.1 to -47.1 dBc over the corners; with the default offset no tone above -78.3, -67.0 and -56.6 dBc at those words at tt, and none above -56 dBc at any corner.
   * - 50
     - The loop locked 0.45 to 0.98 ns from zero phase, inside the MASH 1-1-1's excursion of up to 0.82 ns, and with the short reset pulse it now locks 0.08 to 0.38 ns away.
     - high
     - Offset mode: OFFSET[1:0] switches in DN slices that conduct with the DN switch once CAL is low, so REF leads by 1.8 to 2.4 ns at the default setting.
     - Bench lock, row lock_point_offset (at least 1.2 ns) and every setting printed (the others scaled from the default by their DC ratios); bench offset_dc.
     - lock (CI run): default 1.78 ns at tt, 2.39 at slow, 1.87 at fast, 2.56 at sf and 2.63 at fs, met; settings 10 and 11 2.58 and 4.09 ns at tt, scaled (2.56 and 4.05 ns by searches of their own in a development run). The model's lock point at the default is 1.91 ns at tt (loop).
   * - 51
     - The folded-noise figure misled: in-band noise of -98.3, -100.8 and -94.9 dBc/Hz at 1, 10 and 100 kHz with the model pump, -130.5, -130.5 and -97.1 with the ideal pump, -139.6 at 10 kHz for a linear loop, and folding 30 to 39 dB under the pump's own device noise.
     - medium
     - The loop bench prints L(f) at 1, 10 and 100 kHz for the model pump with the offset off and on, the ideal pump and a linear loop driven by the MASH alone, and the datasheet gives them beside the lock bench's device-noise estimate.
     - ``tests/test_spectrum.py`` and ``tests/test_loop.py`` (white noise of known density within 0.5 dB, the linear loop against a hand calculation), bench loop.
     - loop (CI run, tt): -120.5, -121.5 and -96.4 dBc/Hz with the default offset, -97.9, -96.1 and -91.6 with it off, -130.4, -130.2 and -96.3 with the ideal pump, -177.8, -137.7 and -96.6 for the linear loop. lock: the pump's device noise at 100 kHz is -82.8 dBc/Hz with the offset off and -79.1 with it on (estimates). The linear figure at 10 kHz is 1.9 dB above the review's -139.6; a bit-exact copy of the MASH with no loop reads -137.8 against -137.9 from the formula, so the formula stands.
   * - 52
     - The PFD timing (S, tau and k of each branch) is fitted through on-times at 30 ps, 300 ps and 3 ns, so model_agreement checks an interpolation, while the phase bench said that no parameter run is at a nonzero phase error.
     - medium
     - ``doc/model.rst`` and the phase bench say what each parameter is fitted to, and the phase bench prints a leave-one-out check of the timing fit.
     - Bench phase, figures timing_leave_one_out_ps and timing_leave_one_out_fc; ``tests/test_pump_model.py``.
     - phase (CI run): worst miss 12.2 ps (0.31 fC) at tt and 23.6 ps (0.60 fC) at fs, each the 3 ns point predicted from 30 and 300 ps; model_agreement 1.2 to 3.8 %, met.
   * - 53
     - The model subtracted each branch's carry-over from its own cycle, although the fitted charge already leaves it out, so its gain was 0.9 % low on UP and 0.44 % low on DN.
     - medium
     - The carry-over lands in the next cycle only.
     - ``tests/test_pump_model.py`` (between 2 and 5 ns the model's cycle gains exactly the fitted gain, and the next cycle exactly the carry), bench phase, row model_agreement.
     - The model part rerun on the transistor charges of the CI run of commit 2135351: model_error_pct from 3.91 to 3.81 % at tt, 2.25 to 2.15 at slow, 1.75 to 1.63 at fast, 1.14 to 1.25 at sf and 2.75 to 2.61 at fs.
   * - 54
     - The run with the mismatch doubled rewrote only the DC rows, which moved UP's current by about 1 %.
     - low
     - The DC rows and UP's charge, gain, excess, carry and level are set to DN's value plus twice the difference.
     - ``tests/test_pump_model.py``, bench loop figure spur_doubled_dbc.
     - loop (CI run, tt): with the default offset the lock point moves from 1.91 to 2.01 ns with the mismatch doubled.
   * - 55
     - With the plan's slices the reference spur at the default setting was -47.2 dBc at tt, -37.0 at slow and -32.5 at fast.
     - high
     - The slices' own cascodes, whose nodes have no boost and trailed each pulse, were removed, and their drains go straight to OUT.
     - Bench lock, row reference_spur_offset (at most -45 dBc).
     - lock (CI run): -62.5 dBc at tt, -37.4 at slow, -34.1 at fast, -38.5 at sf and -30.5 at fs, so the row stays open with four attempts (``failures/offset-spur.rst``).
   * - 56
     - CAL falls on the REF edge that raises PFD_EN, and every cycle then carries the offset's charge (39 fC at tt) until the loop has moved, against 20.5 fC for the modulator's worst cycle in lock. The plan's check compared cycles that all carry the offset.
     - high
     - Row offset_onset holds the charge a cycle that the offset adds when it comes on to 20.5 fC. The lock bench also prints the charge that CAL's edge alone puts into the filter.
     - Bench lock, row offset_onset and figure mode_change_kick_fc.
     - lock (CI run): 44.4 fC at tt, 57.3 at slow, 40.6 at fast, 58.8 at sf and 55.2 at fs, so the row stays open; an RC ramp on the slices' gates stepped by 17 fC in one cycle on the schematic (``failures/offset-onset.rst``). CAL's edge alone puts -5.4 to -8.3 fC into the filter.
   * - 57
     - The plan's slices added 0.36 to 0.39 of DN at the default, not 0.5: the enables dropped 3.6 to 7.6 mV and SN rose 2.2 to 4.4 mV. Setting 01 locked at 0.85 ns, inside the modulator's excursion.
     - medium
     - Slices of 4 and 6 fingers with the default at 01, the smallest setting. The lock bench starts its search from the DC ratio.
     - Bench offset_dc (ratios at VDD/2 and at both window edges), bench lock.
     - offset_dc (CI run): shares 0.43, 0.63 and 1.01 at tt, 0.40 to 0.43 at the default over the corners, 0.39 to 0.45 at the window edges; offset_in_calibration at most 0.0004 uA, met. lock: the default's first search run at the DC estimate landed within 1 fC at tt.
   * - 58
     - The model's DC ratio put the offset charge 9.5 % low at fast, 0.15 ns of lead.
     - medium
     - The datasheet gives the model's lock point beside the lock bench's. A fit from a transient is not built.
     - Benches loop and lock.
     - At tt the model locks at 1.91 ns and the transistors at 1.78 ns, at fs 2.68 and 2.63 ns (CI run).
   * - 59
     - The new loads with the offset off moved the forced-pulse charge by about 0.39 fC a pulse at fast, against 0.0002 uA of margin left on pulse_error_code0.
     - medium
     - The CALB switch sits next to SN, so that only its drain junction loads SN during calibration, and forced_pulse was rerun at fast first.
     - Bench forced_pulse, rows calibration_pulse_error and pulse_error_code0, 8 and 15.
     - forced_pulse (CI run): at fast code 0 0.0468 uA (0.0498 before), the best code 0.0636, codes 8 and 15 0.0624 and 0.0804 uA, each a little better than before; met at the other corners.
   * - 60
     - The lock bench would add about 3 CPU-minutes a corner and bring CI to 196 to 200 CPU-minutes.
     - low
     - Search runs of four cycles instead of six, the default's search started from the DC estimate, the other settings' lock points scaled from the default's by their DC ratios (1 % from a search of their own at tt).
     - The CI run's CPU time.
     - See the README.
   * - 61
     - The plan did not say at which setting charge_linearity, the phase bench and model_agreement are measured. With the offset on, the DN side of the charge curve is 1.36 to 1.39 times as steep as the UP side.
     - low
     - Those rows and the top bench's function rows are measured with the offset off, and the plan says so.
     - Benches phase and top.
     - The phase and top benches hold OFFSET at 00.
