Plan of the offset mode
=======================

This is the plan for an offset mode of the pump and for loop figures that a synthesizer designer can use. In lock the loop now settles 69 to 378 ps from zero phase (bench lock, extracted core, CI run of commit 2135351), where the pump's static offset is balanced. The MASH 1-1-1 moves the divider edge by up to 0.82 ns either way (two VCO periods at 2.45 GHz), so in a fractional channel the pump is carried across zero phase every few cycles, where the PFD's on-time shift and the UP/DN mismatch make the charge nonlinear. The offset mode adds a fixed DN charge inside each pump pulse, so that the loop settles with REF leading by more than the modulator's excursion and only UP's edge moves with the phase error.

Figures marked "estimate" are hand calculations from the figures of the CI run named above, not simulations.

The design
----------

The plan below is the one after its review (last section) and after the first lock runs of the drawn slices. The first version had slices of 2 and 4 fingers with the default at setting 10, so its smallest lead sat inside the modulator's excursion.

1. Slices. A new leaf, ``offset_dac``, holds two DN slices built of the DN source's own unit finger (nfet 6/1.2 um, gate VBN). Slice A (OFFSET0) has 4 fingers and slice B (OFFSET1) has 6, against 8 in the DN source. Their drains go straight to OUT, with no cascode. The first version gave each slice its own cascode on VCN, and the reference spur with the offset on showed why that fails: a cascode node without a boost keeps its cascode conducting for the whole period after each pulse (``failures/offset-spur.rst``). Without a cascode the slice's current moves by a few percent over the VCTRL window, which only moves the lock point. The slices do not share XN, so that the DN cascode keeps its current, its headroom (row stack_margin) and its turn-on with the offset off or on.
2. Gating by the PFD. The source of each slice returns to SN, the DN branch's switched node, through two series enable switches. The slices therefore conduct exactly while the DN switch is on, and the DN clamp cuts them off with the branch. No new load is put on the DN or DNB lines.
3. Enables. The first switch of each slice is driven by its OFFSET bit, the second by CALB, the inverse of CAL made by one inverter in the leaf. CAL is high from reset until the calibration logic asserts DONE, so the offset is off during calibration and turns on when CAL falls. The CALB switch sits next to SN, so that while CAL is high only its drain junction loads SN. The enables are 4/0.15 um (slice A) and 6/0.15 um (slice B).
4. Port. OFFSET[1:0] is added to ledtrim_core and ledtrim_analog as the pins OFFSET0 and OFFSET1, static CMOS levels. 00 turns the offset off, 01 selects slice A (the default), 10 slice B and 11 both.
5. Layout. The slices and enables are placed as side devices of the third NMOS row, beside the DN branch's switched node, with the enables next to SN. The slices need no common centroid with the DN source, because their ratio only sets the lock point. OFFSET0, OFFSET1 and CALB get zone risers, and the two ports are labelled on their risers.

Lock point
----------

With the offset at a fraction r of the DN current and the reset overlap t_DN, the net charge per cycle is zero where UP alone delivers r I t_DN, so the lead grows by about r t_DN from the lock point with the offset off. The first version's estimate, from the lock bench's DN on-time in lock and its lock point, with r at the finger ratio (1/4, 1/2 and 3/4), is below. The review measured r at 0.36 to 0.39 for 4 fingers, because the enables and the shared DN switch drop a few millivolts, so the slices were rescaled (the review's third fault below). The measured lock points are in the datasheet.

.. list-table::
   :header-rows: 1

   * - Corner
     - DN on-time in lock
     - Lock point, offset off
     - 01 (r = 1/4)
     - 10 (r = 1/2, default)
     - 11 (r = 3/4)
   * - tt
     - 3.99 ns
     - 0.07 ns
     - 1.07 ns
     - 2.07 ns
     - 3.06 ns
   * - slow
     - 5.76 ns
     - 0.10 ns
     - 1.54 ns
     - 2.98 ns
     - 4.42 ns
   * - fast
     - 3.35 ns
     - 0.25 ns
     - 1.09 ns
     - 1.93 ns
     - 2.76 ns
   * - sf
     - 5.41 ns
     - 0.21 ns
     - 1.56 ns
     - 2.91 ns
     - 4.27 ns
   * - fs
     - 5.06 ns
     - 0.38 ns
     - 1.65 ns
     - 2.91 ns
     - 4.18 ns

The default clears the modulator's 0.82 ns and the row's 1.2 ns at every corner. The shared DN switch carries up to 44 uA with both slices on, so its drop rises by about 2 mV and the DN branch's own current falls by roughly 2 %. That moves the lock point by less than 0.1 ns and is left as it is, because in offset mode the UP/DN mismatch no longer folds noise (only UP's edge moves with the phase error).

Reference spur
--------------

The offset does not cancel within the cycle the way matched branches do. UP alone delivers about I phi (50 fC at tt) in the first 2 ns, and the slice returns it during the 4 ns overlap, a dipole about 3 ns wide. Its 5 MHz current is roughly 2 f_REF Q omega dt, 47 nA, which into the 24 kohm of the 1.3 pF at VCTRL gives about 1.1 mV and -39 dBc (estimate). That is of the same size as the spur with the offset off (-35.9 dBc at tt), and far below what a bleed current of the same lead gives (0.25 uA of DC, about 0.63 uA at 5 MHz and -15 dBc). The row reference_spur with the default offset on (at most -45 dBc) is therefore expected to stay open beside the row without it.

Calibration and the change at DONE
----------------------------------

CAL is high through the whole search, so CALB holds both slices off, and the forced pulses see exactly the core of today. With the offset off the only new loads are the slices' drains on OUT (about 25 fF, on a node that the filter or Ccal holds) and the CALB switches' drain junctions on SN (about 3 fF). The forced-pulse rows, which sit within 0.0002 uA of their limit at fast (pulse_error_code0), are rerun on the extracted core.

When CAL falls, the enables switch while DN is off and SN is clamped, so their gate charge goes to the slice sources and not to OUT. In the real sequence CAL falls on the same REF edge that raises PFD_EN, and from then on each cycle carries the offset charge until the loop has moved to its new lock point. That charge is the slope of net charge against phase times the change of lock point, and row offset_onset holds it to the worst cycle of the modulator in lock, 25 uA times 0.82 ns (20.5 fC). A lead of at least 1.2 ns needs about 28 fC, so a single step can't meet both rows. Bringing the offset in over several cycles needs the calibration logic to step the slices, which is not built, so the row is expected to stay open. The lock bench also drops the core's CAL between two pulses in lock and prints the step of VCTRL across that edge, which shows the switching itself.

Model and loop
--------------

The pump model takes OFFSET[1:0] as an input, active only while CAL is low. Its parameters come from the same corner's DC run: the DN current at VDD/2 with each setting on, as a ratio to the DN current with the offset off. The slices share DN's switch, so the model scales DN's fitted charge against on-time by one plus that ratio. The review found the transient offset charge up to 9.5 % above this DC figure at fast, so the datasheet sets the model's lock point with the offset beside the lock bench's. The rows charge_linearity, model_agreement and function are measured with the offset off, because with it on the DN side of the charge curve is steeper than the UP side by the offset ratio. The loop model takes the setting as a run argument. The loop bench runs every word with the default offset and with it off, and the worst word with the ideal pump, and prints fractional_spur with the default offset.

The spur finder is rebuilt so that shaped noise is not reported as a tone. A tone must clear the local noise by a margin set from the noise's statistics and the number of lobes searched, and must persist in both halves of the record. A fractional harmonic under the noise is reported as below the level that the record can resolve. The in-band noise is printed in dBc/Hz at 1, 10 and 100 kHz for the model pump, the ideal pump and a linear loop driven by the MASH's quantization noise alone.

The model's PFD timing is a fit through on-times at 30 ps, 300 ps and 3 ns of either sign. The phase bench prints a leave-one-out check of that fit. The carry-over is counted once, in the next cycle. The doubled-mismatch run doubles the differences of the branch charges, gains and excess as well as the DC table.

Verification
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - How
   * - Lock point at each setting, row lock_point_offset (at least 1.2 ns) at the default, row offset_onset (at most 20.5 fC)
     - lock (command), every corner
     - DIV's delay at zero net charge per cycle with OUT held at VDD/2: a secant search at the default started from the DC ratio times DN's on-time; the other settings scale the default's measured lead by their DC ratios
   * - reference_spur with the default offset (row reference_spur_offset, at most -45 dBc)
     - lock (command), every corner
     - ripple deck at the default's lock point, the core's CAL falling in the middle of the second cycle, 5 MHz component of VCTRL over the last four cycles
   * - Offset ratios and the offset during calibration (row offset_in_calibration, at most 0.05 uA)
     - offset_dc (deck), every corner
     - DN current at VDD/2 at each setting with CAL low, and with CAL high at setting 11
   * - fractional_spur with the default offset, in-band noise at 1, 10 and 100 kHz
     - loop (command), every corner
     - every word with the offset off and at the default; the new spur finder with its tests
   * - Forced-pulse and calibration rows with the new loads
     - forced_pulse, top, every corner
     - unchanged benches with OFFSET at 00. The top bench's main function, (Q(+2 ns) - Q(-2 ns)) / 2, counts the DN charge of both signs, so the offset would add half its current to it

The planted fault of the offset path is a slip in the enables: slice B's second enable driven by CAL instead of CALB, in schematic and layout alike, so that slice B is on during calibration and off in lock. Bench offset_dc catches it with row offset_in_calibration (at most 0.01 uA, a fifth of the calibration's 0.05 uA budget).

CPU time
--------

The last CI run took 179.8 CPU-minutes of the 200 allowed. The lock bench's search runs are 40 s each. They are shortened from six cycles to four (the fourth cycle after PFD_EN is within 0.14 fC of the sixth at every corner, against a tolerance of 1 fC). The default's search starts from the DC estimate and takes one or two runs, the two other settings scale the default's lead by their DC ratios (within 1 % of a search at tt), and the default's ripple deck is added. The loop bench adds six word runs of 10 to 14 s at each corner. offset_dc is a DC deck of a few seconds.

Review of the plan
------------------

One reviewer with no part in the plan read it against the specification and the findings of the loop, and ran the plan's slices by hand in copies of the CI decks of commit 2135351: the margins deck on the schematic leaves at every corner and temperature, and the lock bench's search and ripple decks on the extracted core with the slices added. The faults and the changes they caused:

.. list-table::
   :header-rows: 1

   * - Fault shown
     - Change
   * - With the default offset the reference spur was -47.2 dBc at tt, -37.0 at slow and -32.5 at fast (against -35.9, -32.5 and -40.8 with it off), so the row misses at slow and fast and the plan had no fix.
     - The slices lost their cascodes, whose unboosted nodes trailed each pulse (``failures/offset-spur.rst``), and the row reference_spur_offset stands beside reference_spur with its attempts recorded.
   * - CAL falls on the REF edge that raises PFD_EN, and at tt the first pulse after it carried 22.3 fC and every later one 39 fC, against under 0.6 fC in lock and 20.5 fC for the modulator's worst cycle. The plan's check compared cycles that all carry the offset, so it could not fail.
     - Row offset_onset holds the offset's charge a cycle to 20.5 fC. It is expected to stay open until the logic steps the slices in.
   * - The offset was 0.36 to 0.39 of DN at the default, not 0.5: the enables dropped 3.6 to 7.6 mV and SN rose 2.2 to 4.4 mV. Lead at the default 1.60 ns at tt, 1.72 at fast and 2.14 at slow, and setting 01 locked at 0.85 ns, inside the modulator's excursion.
     - Slices of 4 and 6 fingers, default 01, so that the smallest setting is the default. The lock bench starts its search from the DC ratio.
   * - The model's DC ratio puts the offset charge 9.5 % low at fast (0.15 ns of lead).
     - The model's lock point with the offset is given beside the lock bench's. A fit from the transient is not built.
   * - The new loads with the offset off moved the forced-pulse charge by about 0.39 fC a pulse at fast, against 0.0002 uA of margin on pulse_error_code0.
     - The CALB switch is placed next to SN, so that only one drain junction loads SN during calibration, and forced_pulse is rerun at fast on the drawn core before anything else.
   * - The lock bench would add about 3 CPU-minutes a corner, bringing CI to 196 to 200 CPU-minutes.
     - Shorter search runs, a DC-started search at the default, and the other settings scaled from it.
   * - The plan did not say at which setting charge_linearity, the phase bench and model_agreement are measured; with the offset on the DN side of the curve is 1.36 to 1.39 times as steep.
     - Those rows are measured with the offset off, and the plan says so.
