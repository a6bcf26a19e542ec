Plan of the fast branches
=========================

This is the plan for rebuilding the switched branches of cp_core and trim_dac so that both branches turn on within a few nanoseconds and alike, the PFD's reset pulse can be short, and the macro is quiet in lock.
The topology stays as the specification sets it: cascoded branches with the switch in the source, no steering buffer, no feedback amplifier and no self-biased block.
Figures marked "dev" come from development runs of ``benches/turn_on.sp`` on the schematic leaves at tt with edited sizes (no wire loads), not from sign-off runs.

Targets
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Target, every corner, extracted core
     - Now
   * - Turn-on of each branch, pin edge to 95 % of its settled current, after at least 100 ns off, OUT at VDD/2
     - at most 4 ns
     - UP 40.9 ns, DN 20.1 ns (extracted, tt); UP 13.9 ns, DN 11.1 ns (schematic, tt)
   * - Zero-phase on-time of both branches (reset pulse)
     - at most 6 ns, and longer than the turn-on at the same corner
     - 28 ns at tt
   * - Reference spur in lock, 20 log(K_VCO V1 / (2 f_REF)) at 100 MHz/V
     - at most -45 dBc (about 2.8 fC of uncancelled charge at 5 MHz)
     - about -17 dBc
   * - Pump's in-band phase noise at 100 kHz, 2.45 GHz, N = 490
     - at most -80 dBc/Hz
     - -68.8 dBc/Hz (estimate scaled by d alone)
   * - Four-pulse calibration error at the best code and codes 8 and 15
     - at most 0.05 uA
     - 0.073 uA at fs

What sets the turn-on
---------------------

The dev runs separate three mechanisms on the schematic leaves.

1. The cascode source node. While a branch is off its cascode keeps conducting until the node (XP or XN) has fallen to the cascode's cut-off, 0.49 V below its on level for UP and 0.51 V for DN. At turn-on the source current must refill it. The UP cascode (W = 40 um, L = 0.5 um) alone puts about 0.12 pF of gate capacitance on XP. At turn-on XP also dips by a further 0.4 to 0.75 V while SP rises, before the source current starts to refill it.
2. The gate lines. SP swings 0.49 V at each edge, from VBP + |Vtp| to VDD, and the source's gate capacitance couples that into VBP (+10 mV at tt). VBP carries 6 pF and recovers through the reference diode's 1/gm with a time constant of tens of nanoseconds. With a 5 % band and gm/I of about 5 /V, a kick of 10 mV alone keeps the branch outside the band. The antiphase copy does not cancel the kick in time, because its switched node falls slowly (it decays through the copy's own source current) while the main one rises within 0.2 ns. VBN behaves alike (-7 mV).
3. Wiring. On the drawn core XP carries 0.44 pF of array wiring and SP 0.34 pF, which multiplies mechanism 1.

Dev runs on the schematic at tt:

.. list-table::
   :header-rows: 1

   * - Change
     - UP turn-on
     - DN turn-on
   * - As built, without the SN and SND gate capacitors
     - 13.9 ns
     - 9.2 ns
   * - Cascodes of W = 20 um and 7.5 um at L = 0.25 um (same W/L as now for UP)
     - 13.0 ns (70 % at 3 ns)
     - 6.9 ns
   * - and VBP and VBN decoupling 18 pF instead of 6 pF
     - 3.5 ns
     - 2.3 ns
   * - and 54 pF
     - 3.3 ns
     - 2.1 ns
   * - Copies never switched (for comparison)
     - 61.7 ns
     - 21.2 ns

Shortening the PMOS sources from L = 1.3 um to 0.5 um at equal area changed the UP turn-on by less than 3 ns and the turn-on charge deficit by less than 4 %, so the source length stays.

These dev runs used the trapezoidal rule at the default tolerance. That was later found to add a slow error of up to 4 uA to the current of the ideal source that holds OUT (``failures/ideal-source-current-ringing.rst``), so the creep figures above overstate the gate-line recovery. The design below was chosen from runs repeated with Gear integration.

The design
----------

The plan below is the one after its review (next section). The first version shortened the PMOS sources, raised the gate-line capacitors to 18 pF and relied on the antiphase copies for the gate kick. The review showed that this left the UP branch creeping at slow, a -25 dBc spur from unequal tails, and no headroom at 125 C, so the plan now adds clamps and boost capacitors and keeps the sources and bias diodes that the matching rows were signed off with.

1. Clamps. Each switched node (SP, SPD, SN, SND) has a small switch that is on while its branch is off and pulls the node to a fixed off level: VSPOFF about 0.4 V above VBP for the PMOS side, VSNOFF about 0.3 V below VBN for the NMOS side. Each off level comes from a low-threshold source follower on the gate line, biased by one unit finger, with 1 pF. Both edges of a switched node are then fast, so the copy's gate kick arrives with the main one and cancels it, and the source tail goes to the clamp and not to OUT.
2. Boost capacitors. A MIM capacitor from UP to XP (about 60 fF) and one from DNB to XN (about 20 fF) return at each edge the charge that the cascode node takes to swing between its cut-off and its on level. They also pull the cascode node past its cut-off at turn-off, which shortens the cascode tail. They are sized so that both branches lose about the same charge at turn-on.
3. Cascodes. The UP cascode is 20 fingers of 1/0.25 um and the DN cascode 15 fingers of 0.5/0.25 um, with the copies and the reference-leg cascodes at the same current density. The VCP diode becomes 2.5/0.5 um so that the short UP cascode keeps its headroom at 125 C. The VCN diode is unchanged.
4. Sources. The sources keep their unit fingers (1.1/1.3 um PMOS, 6/1.2 um NMOS), so the mismatch figures of the drawn core still hold. The SN and SND gate capacitors are removed.
5. Gate lines. VBP and VBN carry 18 pF each, nine MIM units over the arrays.
6. Reset pulse. The four reset-delay inverters are cut from L = 4 um to 1.35 um, which gives 3.4 ns at fast, 4.1 ns at tt and 5.8 ns at slow, longer than the turn-on at each corner and at most 6 ns.
7. Copy drive. The copy switch is driven by the complement of its branch's switch line. Bench pfd prints the skew of each pair.
8. Compensators. Each compensator's mirror is built from identical unit fingers of 0.5/2 um, so that the ratio is the ratio of finger counts (1/12 for comp_charge, 1/62 for comp_discharge, the ratios that the earlier mixed fingers gave in the runs). Bench margins prints the compensator currents at both window edges.
9. Noise. The estimate scales white noise by the conducting fraction d and flicker by d squared, with d from the lock bench. With d near 0.02 the reference legs need no filter.
10. Layout. The core is redrawn by a script for this core alone: the arrays are rows of unit fingers in common-centroid order with dummies on four sides, each branch's switch, clamp and cascode sit beside its finger rows, the switched and cascode nodes are short risers beside the array, and the MIM capacitors sit over the arrays.

Verification
------------

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - How
   * - up_turn_on, dn_turn_on
     - turn_on (deck)
     - extracted core, OUT held at VDD/2, one branch switched on through kit inverters after at least 200 ns off, time from the pin edge to the last exit from the 95 to 105 % band of its settled current
   * - reset_pulse
     - pfd (deck)
     - zero-phase on-time of UPB and DN at the pins, with the switch gates as loads
   * - reference_spur, pump_inband_noise
     - lock (command)
     - pfd, extracted core, cal_route with S1 closed, loop_filter and the VCO varactor load; DIV's delay found by a secant search on the net charge per cycle, then a transient of a whole number of cycles, the 5 MHz component of VCTRL, and d from the measured on-time; .noise of the core with both branches on, split into flicker and thermal parts
   * - calibration_pulse_error, codes 8 and 15
     - forced_pulse
     - unchanged, on the new core

The CI run must stay within 200 CPU-minutes. The phase bench is about 50 CPU-minutes a corner now, of which 15 are the pump model's parameter runs that the loop bench repeats. The schedule of the phase bench is shortened where the short reset pulse allows fewer settling cycles, and the parameter runs are shortened, with ``make phase-halved`` rerun to show that the 20 ps figure moves by less than 0.01 fC.

Review of the plan
------------------

One reviewer with no part in the plan read it against the specification and the findings of the drawn core, and ran short schematic decks of the first version at tt, slow and fast. The faults and the changes they caused:

.. list-table::
   :header-rows: 1

   * - Fault shown
     - Change
   * - UP turn-on 16 to 17.6 ns at slow with the 18 pF gate lines, the current reaching 92 % at 5 ns and creeping to 95 %.
     - Clamps on every switched node, so that both of its edges are fast and the copy cancels the kick in time.
   * - A lock-like deck (both branches on for 5 ns a cycle) left 27.4 fC of 5 MHz charge, about -25 dBc, from UP's tail of +62 fC after turn-off and unequal turn-on deficits (UP 84 fC, DN 60 fC).
     - Clamps take the source tails off OUT. Boost capacitors shorten the cascode tails and equalise the deficits. The lock bench measures the spur on the extracted core.
   * - Diodes "at the same finger and length" as the short cascodes doubled their W/L: at ss, 1.62 V and 125 C the DN source kept 7.5 to 11.8 mV, the UP source went into triode, and the window spread reached 1.37 uA.
     - The VCN diode is unchanged and the VCP diode is sized for its voltage (2.5/0.5 um). Row stack_margin is checked at every corner and temperature before anything else.
   * - The reset pulse cannot be longer than a 16 ns turn-on and at most 6 ns, and the delay chain spreads 1.63 to 1 over the corners.
     - With the clamps and boosts the turn-on is at most about 4 ns, and inverters of L = 1.35 um give 3.4 to 5.8 ns. The pfd bench prints the on-time at every corner.
   * - At fast the DN current settled at 27.3 uA against 25.7 uA for UP with the plan's diodes, leaving 0.66 uA of trim range for mismatch.
     - Removed with the diode change above. pump_dc prints the offset and the trim range at every corner.

