Ledtrim datasheet
=================

Ledtrim is a phase-frequency detector and charge pump with its own loop filter, for a fractional-N synthesizer at 2.4 to 2.5 GHz with a 5 MHz reference, on SKY130 (sky130A, 1.8 V devices). A TSPC detector drives a cascoded, source-switched pump of 25 uA. Two control-voltage compensators hold the UP and DN currents together from 0.4 V to VDD - 0.4 V, and a start-up calibration trims the remaining offset at VDD/2 with a 4-bit DAC on the UP side. The macro contains the calibration logic (ledtrim_cal), its comparator and capacitors, a VDD/2 reference and a second-order passive loop filter. You connect a 10 uA reference current, the reference clock, the divider output and the VCO's tuning input.

Operation
---------

After reset is released, ledtrim_cal holds the detector off, switches the pump output onto a 2 pF capacitor precharged to VDD/2 and searches the trim code from the MSB down. For each bit it turns UP and DN on together for four half periods and reads the capacitor against VDD/2. The search takes 27 reference cycles, then the code is held, the pump is switched onto the loop filter and DONE rises. In lock the pump conducts for the detector's reset pulse (28 ns at tt, 24 to 39 ns over the corners) and the static phase offset, and it has no dead zone.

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

The DC rows also run at -40, 27 and 125 C at every corner, and the matching rows run 30 fixed mismatch seeds at tt. The loop filter is sized for a VCO of 100 MHz/V with a capacitance at VCTRL like the one in the benches (a sky130 varactor of 40 um2): R1 = 200 kohm, C1 = 20 pF and C2 = 0.12 pF, which with the varactor, S1 and the pump output put 1.54 pF at VCTRL at tt and give a crossing of 150 kHz with 60 degrees of phase margin at N = 490. A VCO that loads VCTRL differently moves both.

Results
-------

The table holds every row of the specification and the project's own rows, as the worst figure over the five corners and, where a row asks, over -40, 27 and 125 C and the 30 mismatch seeds. ``make datasheet`` writes it from the sign-off run that it names. The source column says whether a figure comes from the model, the schematic, the schematic leaves of the core or the extracted core. Three rows of the forced calibration pulses miss at fs by up to 0.023 uA. The calibrated code still lands within 1 LSB of the best code at every corner (row calibration_code), and the four recorded attempts are in ``failures/calibration-pulse-error.rst``.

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

   Spectrum of the VCO phase of the worst fractional word at tt, behavioural loop on the model with the pump's parameters from the same corner.

.. figure:: img/ledtrim_core_layout.png

   The drawn core, ledtrim_core, 325 x 317 um.

Loop and noise
--------------

The loop figures come from the behavioural loop on the pump model, with the model's parameters, R1, C1 and all the capacitance at VCTRL measured at the same corner on the extracted core (bench loop, CI run of commit 64f4d49).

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
     - 1.54
     - 1.19
     - 1.58
     - 1.46
     - 1.57
   * - crossing at N = 490 (kHz)
     - 152
     - 162
     - 146
     - 160
     - 158
   * - phase margin (degrees)
     - 60.1
     - 64.7
     - 57.9
     - 60.7
     - 59.7
   * - phase error in lock (ps, REF leading)
     - 512
     - 453
     - 979
     - 637
     - 721
   * - worst fractional spur, model pump (dBc)
     - -48.6
     - -47.2
     - -48.6
     - -48.8
     - -49.3
   * - the same word, ideal pump (dBc)
     - -48.5
     - -47.1
     - -48.4
     - -48.7
     - -49.2
   * - the same word, mismatch doubled (dBc)
     - -48.7
     - -47.3
     - -48.6
     - -48.7
     - -49.3
   * - the same word, VCTRL 0.25 V off VDD/2 (dBc)
     - -48.6
     - -47.1
     - -48.6
     - -48.8
     - -49.3
   * - folded noise, 1 to 20 kHz, against the ideal pump (dB)
     - 28.7
     - 32.5
     - 6.5
     - 19.8
     - 11.5
   * - reference spur at 5 MHz, estimate (dBc)
     - -16.3
     - -12.6
     - -18.7
     - -13.7
     - -15.8

The worst word at every corner is N = 492.13 (a fraction of 136,320 in 2^20), whose worst tone lies at 1756 kHz. It reads the same within 0.3 dB with an ideal pump and with the mismatch doubled, so the pump causes none of it. The modulator's own sequence carries it: the open-loop phase of the 20-bit MASH 1-1-1 at this word, with its first accumulator started at 1, holds a tone at 1756 kHz about 10 dB over the noise around it. The stretch limit of -53 dBc is missed by 4 to 6 dB at every corner.

The folded noise is large because the loop locks where the pump's static offset is balanced, 0.45 to 0.98 ns from zero phase, and the modulator moves the divider's edge by up to 0.8 ns either way (1.96 VCO cycles at this word), which carries the pump across zero phase, where the PFD's on-time shift bends the charge curve by about 3 %.

The reference spur is an estimate from the 5 MHz part of the zero-phase transistor current of one cycle (the UP branch turns on more slowly than DN, so the cycle's current swings by about 15 uA for a few nanoseconds) through the filter's impedance. The loop model, which steps once per reference cycle, can't show it. With 1.54 pF at VCTRL the second-order filter leaves it at -13 to -19 dBc, so the synthesizer needs a further pole between VCTRL and the VCO.

Pump noise
~~~~~~~~~~

Bench pump_noise runs .noise on the extracted core with UP and DN on and OUT held at VDD/2. ngspice has no periodic noise analysis and its devices are silent in transient, so the pump's share of the in-band phase noise is an estimate: the output current noise density i_n of the bench, scaled by the fraction d of the period in which the pump conducts in lock (the reset pulse W0 and the phase error in lock), and referred to the VCO as

    L = 10 log( (2 pi N i_n)^2 d / (2 I^2) )

with N = 490 and I the model's pump gain. The core's bias comes from IREF through mirrors and holds no poly resistor, and the same run checks that a lone res_high_po makes its 4kTR of noise, so that the resistors of VHALF and the loop filter are known to be noisy in ngspice.

The table gives the figures of bench pump_noise (extracted core, .noise) with d from the reset pulse of the phase bench's parameter runs and the phase error in lock of bench loop, both of the same corner in the CI run of commit 64f4d49. L is the estimate at 2.45 GHz (N = 490).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - sf
     - fs
   * - i_n at 1 kHz (pA/rtHz)
     - 68.0
     - 74.1
     - 61.3
     - 59.3
     - 60.4
   * - i_n at 10 kHz (pA/rtHz)
     - 26.2
     - 28.4
     - 23.7
     - 23.0
     - 23.4
   * - i_n at 100 kHz (pA/rtHz)
     - 11.2
     - 11.8
     - 10.6
     - 10.3
     - 10.4
   * - i_n at 1 MHz (pA/rtHz)
     - 6.8
     - 6.6
     - 7.0
     - 6.8
     - 6.9
   * - conducting fraction d
     - 0.143
     - 0.201
     - 0.123
     - 0.198
     - 0.182
   * - L at 10 kHz (dBc/Hz)
     - -61.4
     - -59.0
     - -63.0
     - -61.1
     - -61.3
   * - L at 100 kHz (dBc/Hz)
     - -68.8
     - -66.7
     - -70.0
     - -68.1
     - -68.3
   * - lone res_high_po against 4kTR
     - 1.0000
     - 1.0000
     - 1.0000
     - 1.0000
     - 1.0000

The noise density falls by a factor of about 2.5 a decade up to 100 kHz, close to flicker noise, and flattens above 1 MHz. The long reset pulse, which settles both branches and removes the dead zone, makes the pump conduct for 12 to 20 % of the period, so it adds 8 to 10 dB over a pump that conducts for 2 % of it.
