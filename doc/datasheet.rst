Ledtrim datasheet
=================

Ledtrim is a phase-frequency detector and charge pump with its own loop filter, for a fractional-N synthesizer at 2.4 to 2.5 GHz with a 5 MHz reference, on SKY130 (sky130A, 1.8 V devices). A TSPC detector drives a cascoded, source-switched pump of 25 uA. Two control-voltage compensators hold the UP and DN currents together from 0.4 V to VDD - 0.4 V, and a start-up calibration trims the remaining offset at VDD/2 with a 4-bit DAC on the UP side. An offset mode adds a fixed DN charge inside each pump pulse, so that the loop locks with REF leading by about 2 ns and the modulator never carries the pump across zero phase. The macro contains the calibration logic (ledtrim_cal), its comparator and capacitors, a VDD/2 reference and a second-order passive loop filter. You connect a 10 uA reference current, the reference clock, the divider output and the VCO's tuning input.

Operation
---------

After reset is released, ledtrim_cal holds the detector off, switches the pump output onto a 2 pF capacitor precharged to VDD/2 and searches the trim code from the MSB down. For each bit it turns UP and DN on together for four half periods and reads the capacitor against VDD/2. The search takes 27 reference cycles, then the code is held, the pump is switched onto the loop filter and DONE rises. In lock the pump conducts for the detector's reset pulse (4.1 ns at tt, 3.4 to 5.8 ns over the corners) and the static phase offset, and it has no dead zone.

Offset mode
~~~~~~~~~~~

OFFSET[1:0] switches in DN slices of the DN source's own unit finger, 4 fingers for OFFSET0 and 6 for OFFSET1, against 8 in the DN source. Each slice's source returns to the DN branch's switched node through a switch on its OFFSET bit and one on the inverse of CAL, so a slice conducts exactly while the DN switch does, and never during calibration. The slices drain straight onto OUT. The net charge of a cycle is zero where UP alone has delivered the slices' charge, so REF leads DIV in lock by the offset's share of the reset pulse. Only UP's edge then moves with the phase error, and the modulator's excursion of up to 0.82 ns at 2.45 GHz no longer reaches zero phase, where the detector's on-time shift bends the charge curve.

.. list-table::
   :header-rows: 1

   * - OFFSET[1:0]
     - Slices
     - Added to DN at VDD/2 (tt)
     - Lock point, REF leading (tt)
   * - 00
     - none
     - 0
     - 0.08 ns
   * - 01 (default)
     - A, 4 fingers
     - 0.43 of DN
     - 1.78 ns
   * - 10
     - B, 6 fingers
     - 0.63 of DN
     - 2.58 ns
   * - 11
     - A and B
     - 1.01 of DN
     - 4.09 ns

The figures of this table come from benches offset_dc and lock at tt on the extracted core (CI run of commit 55c6e37). The lock point at 01 is searched on transients, those at 10 and 11 are the default's lead scaled by the DC shares. Over the corners the default locks 1.78 to 2.63 ns ahead (In lock). The offset turns on when CAL falls, on the REF edge that raises DONE, and then adds its charge to every cycle (44 fC at tt, 41 to 59 fC over the corners) until the loop has moved its lock point. That is more than the modulator's worst cycle in lock (20.5 fC), so row offset_onset stays open: the offset has to come on one unit finger at a time over several cycles, which needs the calibration logic to step the slices (``failures/offset-onset.rst``). Change OFFSET only while CAL is high, or accept the same step. The rows charge_linearity, model_agreement and the whole-circuit function rows are measured with the offset off, because with it on the DN side of the charge curve is steeper by the offset's ratio.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - IREF
     - in
     - 10 uA reference current into the macro
   * - REF
     - in
     - 5 MHz reference clock, also the clock of ledtrim_cal
   * - DIV
     - in
     - divided VCO clock
   * - RSTN
     - in
     - active-low reset of ledtrim_cal; its release starts calibration
   * - VCTRL
     - out
     - control voltage on the loop filter, to the VCO
   * - DONE
     - out
     - calibration finished
   * - OFFSET[1:0]
     - in
     - offset setting, static: 00 off, 01 (default), 10 and 11 (Offset mode)
   * - TRIM[3:0]
     - out
     - calibrated code, for test

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
   * - tt
     - tt
     - 1.8 V
     - 27 C
   * - slow
     - ss, resistors and capacitors high
     - 1.62 V
     - -40 C
   * - fast
     - ff, resistors and capacitors low
     - 1.98 V
     - 125 C
   * - sf, fs
     - sf, fs
     - 1.62 V
     - 125 C

The DC rows also run at -40, 27 and 125 C at every corner, and the matching rows run 30 fixed mismatch seeds at tt. The loop filter is sized for a VCO of 100 MHz/V with a capacitance at VCTRL like the one in the benches (a sky130 varactor of 40 um2): R1 = 200 kohm, C1 = 20 pF and C2 = 0.12 pF, which with the varactor, S1 and the pump output put 1.37 pF at VCTRL at tt and give a crossing of 155 kHz with 61.7 degrees of phase margin at N = 490 (bench loop, CI run of commit 55c6e37). A VCO that loads VCTRL differently moves both.

Results
-------

The table holds every row of the specification and the project's own rows, as the worst figure over the five corners and, where a row asks, over -40, 27 and 125 C and the 30 mismatch seeds. ``make datasheet`` writes it from the sign-off run that it names. The source column says whether a figure comes from the model, the schematic, the schematic leaves of the core or the extracted core. Three rows of the forced calibration pulses miss at fast by up to 0.080 uA against 0.05 uA. The calibrated code still lands within 1 LSB of the best code at every corner (row calibration_code), and the five recorded attempts are in ``failures/calibration-pulse-error.rst``. Rows up_turn_on and reference_spur miss too, each with three recorded attempts (``failures/extracted-xp-turn-on.rst`` and ``failures/lock-spur.rst``). Of the offset mode's rows, lock_point_offset and offset_in_calibration are met, reference_spur_offset misses at four corners with four recorded attempts (``failures/offset-spur.rst``), and offset_onset misses at every corner (``failures/offset-onset.rst``).

.. include:: results.rst

Curves
------

The plots are made by ``make datasheet`` from the figures and waveforms of the sign-off run named in each plot.

.. figure:: img/mismatch_vctrl.png

   I_UP - I_DN against VCTRL at the best code at every corner, with the compensators (solid) and without them (dotted), bench margins on the schematic leaves of the core.

.. figure:: img/charge_phase.png

   Net charge per cycle divided by the phase error, extracted core (circles) and model (crosses), bench phase at every corner.

.. figure:: img/calibration.png

   VCAL, the trim code and DONE through the start-up calibration at tt, bench top, transistors with the logic through d_cosim.

.. figure:: img/loop_spectrum.png

   Spectrum of the VCO phase at tt of the word with the worst tone with the offset off (N = 489.99), with the offset off and at the default setting, behavioural loop on the model with the pump's parameters from the same corner.

.. figure:: img/ledtrim_core_layout.png

   The drawn core, ledtrim_core, 211.6 x 230.1 um.

Loop and noise
--------------

The loop figures come from the behavioural loop on the pump model, with the model's parameters, R1, C1 and all the capacitance at VCTRL measured at the same corner on the extracted core (bench loop, CI run of commit 55c6e37). A spur figure with no tone behind it is the level under which the record holds none (``worst_spur_is_tone = 0`` in the bench's log), and every such figure here is one: with the default offset and with the ideal pump no tone clears its margin at any word, and the worst figure is the bound near 2 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - sf
     - fs
   * - R1 (kohm)
     - 200
     - 214
     - 187
     - 212
     - 212
   * - capacitance at VCTRL (pF)
     - 1.37
     - 1.02
     - 1.41
     - 1.28
     - 1.40
   * - crossing at N = 490 (kHz)
     - 155
     - 167
     - 149
     - 166
     - 161
   * - phase margin (degrees)
     - 61.7
     - 66.5
     - 59.4
     - 62.4
     - 61.2
   * - lock point, offset off (ps, REF leading)
     - 84
     - 111
     - 285
     - 249
     - 433
   * - lock point, default offset (ns, REF leading)
     - 1.91
     - 2.64
     - 1.96
     - 2.70
     - 2.68
   * - worst fractional spur, offset off (dBc)
     - -39.7
     - -39.1
     - -43.1
     - -42.9
     - -46.6
   * - worst fractional spur, default offset (dBc)
     - -38.8
     - -36.7
     - -39.0
     - -38.4
     - -39.2
   * - the same word, ideal pump (dBc)
     - -38.7
     - -36.4
     - -38.8
     - -38.0
     - -38.9
   * - the same word, mismatch doubled (dBc)
     - -38.8
     - -36.8
     - -39.0
     - -38.3
     - -39.3
   * - the same word, VCTRL 0.25 V off VDD/2 (dBc)
     - -38.8
     - -36.7
     - -39.0
     - -38.4
     - -39.2
   * - L(1 kHz), default offset (dBc/Hz)
     - -120.5
     - -126.3
     - -109.3
     - -125.1
     - -121.9
   * - L(10 kHz), default offset (dBc/Hz)
     - -121.5
     - -127.7
     - -111.9
     - -126.3
     - -123.1
   * - L(100 kHz), default offset (dBc/Hz)
     - -96.4
     - -96.8
     - -95.6
     - -96.5
     - -96.4
   * - L(1 kHz), offset off (dBc/Hz)
     - -97.9
     - -94.2
     - -94.4
     - -92.7
     - -96.5
   * - L(10 kHz), offset off (dBc/Hz)
     - -96.1
     - -90.3
     - -93.5
     - -92.5
     - -93.7
   * - L(100 kHz), offset off (dBc/Hz)
     - -91.6
     - -88.9
     - -91.9
     - -90.5
     - -91.8
   * - L(1 kHz), ideal pump (dBc/Hz)
     - -130.4
     - -128.9
     - -130.7
     - -129.6
     - -130.3
   * - L(10 kHz), ideal pump (dBc/Hz)
     - -130.2
     - -129.4
     - -130.4
     - -129.7
     - -130.1
   * - L(100 kHz), ideal pump (dBc/Hz)
     - -96.3
     - -96.8
     - -95.9
     - -96.4
     - -96.3
   * - L(10 kHz), linear loop, MASH alone (dBc/Hz)
     - -137.7
     - -137.7
     - -137.7
     - -137.7
     - -137.7
   * - L(100 kHz), linear loop, MASH alone (dBc/Hz)
     - -96.6
     - -97.1
     - -96.2
     - -96.7
     - -96.6
   * - folded noise, 1 to 20 kHz, default offset against the ideal pump (dB)
     - 7.1
     - 1.6
     - 18.0
     - 2.8
     - 5.8
   * - reference spur at 5 MHz, estimate from one zero-phase cycle (dBc)
     - -34.9
     - -31.1
     - -37.8
     - -31.4
     - -35.6

With the offset off the loop locks less than 0.45 ns from zero phase, inside the modulator's excursion, and the three words within 0.01 of an integer give tones of -39 to -47 dBc inside the loop bandwidth that the ideal pump does not give: the pump causes them, through the detector's on-time shift near zero phase. With the default offset the same words show no tone at all down to the level that the record resolves there (-78, -67 and -57 dBc at tt), and the in-band phase noise at 10 kHz falls by 18 to 37 dB over the corners, to within 2 to 19 dB of the ideal pump. The worst fractional figure of the default offset is then a resolution bound near 2 MHz, where the modulator's shaped noise is highest and where the ideal pump gives the same bound, so no spur of the pump shows in these records. A tone is reported only where it clears a margin set from the statistics of noise alone (11.7 dB over the local floor for a 1 % false alarm a record) in the whole record and in each half of it, and a harmonic without one is given as the level under which it lies (``model.rst``).

These phase-noise figures are the modulator's noise and its folding by the pump model only. The pump's own device noise is an estimate from .noise in the next section: -82.8 dBc/Hz at 100 kHz at tt with the offset off and -79.1 dBc/Hz with the default offset, whose slices add their noise and keep UP on for the lead. In band it is the larger part by far.

The loop bench's reference-spur figure is an estimate from the 5 MHz part of one zero-phase cycle of the transistor current through the filter's impedance, kept for comparison with earlier runs. The figure that the design is judged by is the lock bench's transient (next section).

In lock
~~~~~~~

The switched branches turn on within a few nanoseconds because every switched node is clamped to an off level while its branch is off and the cascode nodes get a boost from the switch drives, so the detector's reset pulse is short and the pump conducts for about 2 to 3 % of each period. Bench turn_on switches each branch of the extracted core on alone after at least 200 ns off with OUT held at VDD/2, and bench lock runs the pfd, the extracted core, cal_route with S1 closed, the loop filter and the varactor at the lock point. The lock point is the DIV delay at which the net charge per cycle is within 1 fC of zero, found by secant steps on transients with OUT held at VDD/2, and the reference spur is 20 log(K_VCO V1 / (2 f_REF)) at 100 MHz/V from the 5 MHz ripple V1 on VCTRL in a transient of the loaded filter at that delay. The in-band noise is an estimate, because ngspice has no periodic noise analysis: the output current noise of the core with both branches on (.noise at VDD/2), its white part scaled by the conducting fraction d measured in lock and its flicker part by d squared, referred to the VCO as

    L = 10 log( (2 pi N)^2 (d S_white + d^2 S_flicker) / (2 I^2) )

with N = 490 and I = 25 uA. Every figure below is from the CI run of commit 55c6e37 (extracted core, the reset pulse and the copy skews from the pfd's schematic with the switch gates as loads); the turn-on, reset-pulse, lock and ripple figures come from transients, the offset shares from DC runs and the noise from .noise.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - sf
     - fs
   * - UP turn-on to 95 % (ns)
     - 4.52
     - 4.27
     - 4.17
     - 5.19
     - 4.47
   * - DN turn-on to 95 % (ns)
     - 1.80
     - 1.70
     - 2.15
     - 2.26
     - 2.50
   * - UP charge lost at turn-on (fC)
     - 67.5
     - 61.4
     - 53.0
     - 72.4
     - 57.6
   * - DN charge lost at turn-on (fC)
     - 31.3
     - 27.7
     - 39.8
     - 40.3
     - 45.1
   * - reset pulse, zero-phase on-time (ns)
     - 4.05
     - 5.83
     - 3.40
     - 5.48
     - 5.15
   * - UP copy against UPB edge (ps)
     - -4
     - -12
     - -17
     - -12
     - -23
   * - DN copy against DN edge (ps)
     - 32
     - 45
     - 27
     - 32
     - 53
   * - lock point, offset off (ps, REF leading)
     - 80
     - 101
     - 284
     - 240
     - 426
   * - net charge per cycle at the lock point (fC)
     - 0.085
     - 0.043
     - 0.079
     - 0.179
     - 0.094
   * - conducting fraction d in lock
     - 0.0201
     - 0.0290
     - 0.0174
     - 0.0276
     - 0.0263
   * - 5 MHz ripple on VCTRL (uV)
     - 1384
     - 2082
     - 913
     - 1847
     - 1202
   * - reference spur, transient (dBc)
     - -37.2
     - -33.6
     - -40.8
     - -34.7
     - -38.4
   * - white output noise at 100 kHz (pA/rtHz)
     - 5.72
     - 5.24
     - 6.14
     - 6.00
     - 6.04
   * - flicker output noise at 100 kHz (pA/rtHz)
     - 9.70
     - 10.52
     - 8.78
     - 8.48
     - 8.55
   * - pump's in-band noise at 100 kHz, estimate (dBc/Hz)
     - -82.8
     - -81.7
     - -82.9
     - -81.0
     - -81.2
   * - offset at 01, 10 and 11, share of DN at VDD/2 (DC)
     - 0.43, 0.63, 1.01
     - 0.41, 0.61, 0.97
     - 0.43, 0.63, 1.02
     - 0.41, 0.61, 0.97
     - 0.40, 0.58, 0.93
   * - lock point at 01 (default), searched (ns, REF leading)
     - 1.78
     - 2.39
     - 1.87
     - 2.56
     - 2.63
   * - lock point at 10 and 11, scaled by the DC ratios (ns)
     - 2.58, 4.09
     - 3.47, 5.48
     - 2.59, 4.02
     - 3.65, 5.70
     - 3.66, 5.60
   * - charge a cycle that the default offset adds as it comes on (fC)
     - 44.4
     - 57.3
     - 40.6
     - 58.8
     - 55.2
   * - charge of CAL's edge alone into the filter (fC)
     - -6.4
     - -5.4
     - -8.3
     - -5.6
     - -6.2
   * - 5 MHz ripple on VCTRL, default offset (uV)
     - 75
     - 1357
     - 1971
     - 1188
     - 2993
   * - reference spur, default offset, transient (dBc)
     - -62.5
     - -37.4
     - -34.1
     - -38.5
     - -30.5
   * - pump's in-band noise at 100 kHz, default offset, estimate (dBc/Hz)
     - -79.1
     - -78.3
     - -79.0
     - -77.4
     - -77.8

The reference spur misses the -45 dBc of the design at every corner. Its source is no longer the turn-on, which is matched within a few femtocoulombs, but the tails of the two cascode nodes after the pulse, which decay as the logarithm of time and leave a current that spreads over the whole period. The boost capacitors cut those tails, and with a larger UP boost (62 fF) the spur reached -45 to -61 dBc at four corners, but that boost unbalanced the forced calibration pulses at the fast corner (``failures/lock-spur.rst``). A second-order filter with a further pole can't remove a 5 MHz spur 40 dB down without a pole below the loop bandwidth, so the spur must be fixed in the pump, not in the filter.

With the default offset the net charge of a cycle no longer cancels within the pulse: UP alone delivers I times the lead, and DN with the slice returns it during the overlap. At tt the two parts end together and the spur falls to -62.5 dBc, but at fs it rises to -30.5 dBc, so row reference_spur_offset misses at four corners. Slices with their own cascodes were worse, because their unboosted cascode nodes trailed every pulse (``failures/offset-spur.rst``).
