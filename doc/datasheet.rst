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

SUMMARY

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

LOOP

Pump noise
~~~~~~~~~~

NOISE
