Crossed corners
===============

The locked corners put process, supply, temperature and passives together in five fixed ways.
Each block's shortest bench was also run once at four crossings that the specification's ranges allow, by ``make crossed`` (``runs/crossed.toml``, ``runs/README.md``).
The drawn core is simulated extracted, with its parallel fingers merged, and every other block from its schematic.
Mismatch samples are left out, and the DC rows are taken at the corner's own temperature.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, VDD, temperature, passives
   * - ss_cold_rc_typ
     - ss, 1.62 V, -40 C, typical
   * - ff_hot_low_vdd
     - ff, 1.62 V, 125 C, typical
   * - ss_cold_rc_low
     - ss, 1.62 V, -40 C, low
   * - ff_hot_rc_high
     - ff, 1.98 V, 125 C, high

The benches were pump_dc, margins, s1, forced_pulse, cref, pfd, comparator and the capacitance and read-back part of the top bench (top_capacitance).
The calibration transient of the top bench was not run at the crossings.
The run predates the cut of the loop filter's C2 from 1.5 pF to 0.12 pF, and top_capacitance has not been rerun at the crossings since, so its capacitances at VCTRL are those of the larger C2. The other benches do not include the loop filter.
The figures are from a run of ``make crossed`` on this version of the drawn core (switch tracks kept from the bias nodes and the UP side's from the DN side's, PMOS gate capacitors balancing the DN tail); it took 29 minutes with three runs at a time.

Every block works at every crossing, and every row is met except two forced-pulse rows at ff, 1.62 V and 125 C, which are open at the locked corners too.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_rc_typ
     - ff_hot_low_vdd
     - ss_cold_rc_low
     - ff_hot_rc_high
     - Row limit
   * - window mismatch (uA)
     - 0.146
     - 0.149
     - 0.146
     - 0.224
     - at most 0.8
   * - pump current error (%)
     - 0.18
     - 1.11
     - 0.18
     - 2.47
     - at most 8
   * - smallest stack margin (mV)
     - 63.2
     - 61.0
     - 63.2
     - 62.1
     - at least 40
   * - S1 resistance (ohm)
     - 388
     - 61
     - 388
     - 40
     - at most 400
   * - four-pulse error at the best code (uA)
     - 0.014
     - 0.071
     - 0.015
     - 0.042
     - at most 0.05
   * - four-pulse error at codes 0, 8, 15 (uA)
     - 0.000, 0.005, 0.010
     - 0.031, 0.044, 0.057
     - 0.001, 0.006, 0.010
     - 0.002, 0.012, 0.023
     - at most 0.05
   * - cref error (mV)
     - 0.060
     - 0.125
     - 0.075
     - 0.121
     - at most 1
   * - PFD reset pulse (ns), state held 200 ns
     - 39.4, held
     - 33.7, held
     - 39.4, held
     - 23.5, held
     - held
   * - comparator decision, +1 / -1 mV (ns)
     - 5.6 / 6.0
     - 2.9 / 6.0
     - 5.6 / 6.0
     - 2.0 / 3.5
     - at most 50

The four-pulse error misses only at ff, 1.62 V and 125 C (0.071 uA at the best code, 0.057 uA at code 15), and is met at the other three crossings. Since the DN balancing capacitor became a PMOS gate capacitor it no longer follows the capacitor corner (``failures/calibration-pulse-error.rst``), and what is left follows the NMOS corner, as at the locked fast and fs corners. Those rows stay open in ``signoff/pending``.
The full table of every figure is written to ``build/crossed/summary.md`` by the same target.
