# Ledtrim

Ledtrim is a phase-frequency detector and charge-pump macro on SKY130 (sky130A, 1.8 V devices) for the fractional-N 2.4 GHz synthesizer of an industrial wireless-sensor transceiver. It compares a 5 MHz reference (REF) with the divided VCO clock (DIV) in a TSPC detector and turns the phase error into charge on its own second-order loop filter. Its main figure is the UP/DN current mismatch over the control-voltage window. Two control-voltage compensators hold the 25 uA UP and DN currents together from 0.4 V to VDD - 0.4 V, and a start-up calibration trims the remaining offset at VDD/2 with a 4-bit UP DAC. An offset mode (OFFSET[1:0]) adds a DN charge inside each pump pulse, so that the loop locks with REF about 2 ns ahead and a fractional-N modulator never carries the pump across zero phase.

```
 REF ---+-->+---------+ UPB, DN +--------------------+ OUT +-----------+ VCTRL +-------------+
        |   |   pfd   |-------->|   ledtrim_core     |---->| cal_route |------>| loop_filter |--> VCO
 DIV ---|-->|  TSPC   |         | cp_core  trim_dac  |     | S1 S2 S3  |       +-------------+
        |   +---------+         | comp_charge        |     | Ccal Cref |
        |     ^ PFD_EN, PUMP    | comp_discharge     |     +-----------+
        |     |                 | offset_dac         |          | |        |
        |     |                 +--------------------+     VCAL | | VREF   ^ VHALF
        |     |                   ^ IREF    ^ TRIM, CAL, OFFSET v v        |
        |   +-------------+       |         |          +------------+  +-------+
        +-->| ledtrim_cal |-------)---------+          | comparator |  | vhalf |
    clock   |   (logic)   |<--------------------- CMP --|            |  +-------+
            +-------------+  CAL, PRE, STROBE -------> cal_route, comparator
```

## Results

Every figure below comes from the CI run of commit 55c6e37 (`signoff run signoff/ledtrim.toml` and `signoff run signoff/ledtrim_core.toml` on a clean clone), as the worst over the five corners of the specification (tt, slow, fast, sf, fs) and, where the row asks, over -40, 27 and 125 C. The drawn core ledtrim_core is simulated extracted (Magic, capacitance only, parallel fingers merged) in every bench, and every other block from its schematic. The model and loop rows come from the real-number model, with its parameters taken from runs of the extracted core at the same corner. The datasheet (`doc/datasheet.rst`) gives every row with its source, the curves and the loop's figures. Rows that are not met stand in `signoff/pending` with their reasons and recorded attempts.

| Row | Limit | Result | Worst at | Source | Status |
|---|---|---|---|---|---|
| mismatch_window | at most 0.8 uA | 0.392 uA | fast, -40 C | extracted | met |
| mismatch_trimmed_mid | at most 0.3 uA | 0.214 uA | tt, sample 15 | extracted | met |
| mismatch_untrimmed_mid | printed (3 sigma) | -1.36 to +1.56 uA | tt, 30 seeds | extracted | printed |
| pump_current | at most 8% | 3.1% | fast, 125 C | extracted | met |
| charge_linearity | at most 10% | 5.8% | slow | extracted | met |
| model_agreement | at most 5% | 3.81% (1.2 to 2.6% elsewhere) | tt | model against extracted | met |
| power | at most 360 uW | 221 uW | tt | extracted, with the logic | met |
| function_typical | at most 10% | 0.12% | tt | extracted, with the logic | met |
| calibration_cycles, calibration_code, function_corners, mismatch_window_calibrated | 64, 1 LSB, 10%, 0.8 uA | 27 cycles, 1 LSB (0 at the other corners), 1.78%, 0.321 uA | slow | extracted, with the logic | met |
| logic_bench, logic_reset | 0, 0 | 0 failures, 0 unknown outputs | | logic in Icarus | met |
| logic_routing, logic_setup, logic_hold | 0, 0 ns, 0 ns | 0, 58.2 ns, 0.097 ns | | sky130_fd_sc_hd flow | met |
| fractional_spur (stretch) | at most -53 dBc | no tone above -36.7 dBc (default offset, near 2 MHz, where the ideal pump gives the same bound); with the offset off, tones of -39.1 to -47.1 dBc | slow | model | printed |
| up_turn_on (own) | at most 4 ns | 5.19 ns (4.17 to 5.19) | sf | extracted, transient | pending |
| dn_turn_on (own) | at most 4 ns | 2.50 ns | fs | extracted, transient | met |
| reset_pulse (own) | at most 6 ns | 5.83 ns (3.40 at fast) | slow | schematic, transient | met |
| reference_spur (own) | at most -45 dBc | -33.6 dBc (-40.8 at best) | slow | extracted, transient in lock | pending |
| pump_inband_noise (own) | at most -80 dBc/Hz | -81.0 dBc/Hz | sf | extracted, .noise estimate | met |
| lock_point_offset (own) | at least 1.2 ns | 1.78 ns (to 2.63 ns) | tt | extracted, transient | met |
| reference_spur_offset (own) | at most -45 dBc | -30.5 dBc (-62.5 at tt) | fs | extracted, transient in lock | pending |
| offset_onset (own) | at most 20.5 fC | 58.8 fC (40.6 at best) | sf | extracted, transient | pending |
| offset_in_calibration (own) | at most 0.01 uA | 0.0004 uA | fast | extracted | met |
| calibration_pulse_error (own) | at most 0.05 uA | 0.064 uA (0.004 to 0.020 elsewhere) | fast | extracted | pending |
| pulse_error_code0 (own) | at most 0.05 uA | 0.0468 uA | fast | extracted | met |
| pulse_error_code8, _code15 (own) | at most 0.05 uA | 0.062, 0.080 uA | fast | extracted | pending |
| stack_margin (own) | at least 40 mV | 40.05 mV | slow, 125 C | schematic leaves | met |

The project's own rows for the plan's budgets and the review's repairs (stack margins, DAC, S1, comparator, reference, co-simulation, forced pulses, pump noise, offset mode) are all in the datasheet. The reference spur is measured on transistors in lock (bench lock) and is set by the pump's cascode tails, so it must be fixed in the pump: a further pole in the filter can't take 40 dB off a 5 MHz spur without a pole below the loop bandwidth. With the default offset the loop's in-band noise at 10 kHz falls by 18 to 37 dB over the corners (bench loop, model), and the pump's own device noise, -79 to -77 dBc/Hz at 100 kHz (bench lock, .noise estimate), is the larger part in band.

### Drawn core

![ledtrim_core layout](doc/img/ledtrim_core_layout.png)

ledtrim_core is one Magic cell of 211.6 x 230.1 um (48,695 um2), drawn by `layout/ledtrim_core.tcl` (`doc/layout.rst`). Its extraction holds 7,068 fF of wiring capacitance (figure ledtrim_core.wiring_fF of the CI run), with 64 fF on XP, 35 fF on XN and 32 fF on SN. The picture is made by `make layout-picture` from the GDS of `make layout`.

### CI time

The CI run of commit 55c6e37 on a clean clone with an empty HOME passed make test (8420 logic checks, 242 Python tests), left signoff/ledtrim.toml OPEN with exactly the seven pending rows failing and all five planted faults caught, and passed signoff/ledtrim_core.toml. It took 34.8 minutes on 8 cores and 199.3 CPU-minutes (user and system time of .ci/run under /usr/bin/time), within the 200 CPU-minutes that keep a 2-core machine within CI's 120 minutes, but with less than one minute to spare. The run before it, of commit 56124ea, took 205.0 CPU-minutes, and the lock and pfd benches were cut for this one (`doc/failures/phase-bench-runtime.rst`). The CI run of commit 791fc3b, whose only change is a shared offset sweep, was green too but took 36.3 minutes and 220.0 CPU-minutes: every bench ran slower on the same host (the phase bench's main transient 735 to 822 s a corner against 646 s at tt before), so the budget is not met with any margin and the whole run needs about 25 CPU-minutes more cut. The table gives the time of the longest benches from the first and last file times of their run folders (one ngspice thread a run), which counts a bench's waiting as well.

| Bench | Runs | CPU-minutes (about) | What takes the time |
|---|---|---|---|
| phase | 5 | 86 | the transient of 72 cycles at reltol 5e-5 with 4 ps steps near every edge (about 11 minutes a corner) and the model's parameter runs (about 6), which the loop bench shares |
| loop | 5 | 21 | folder time, partly waiting for the phase bench's parameter runs; its own twenty loop runs take about 4 minutes a corner |
| top | 5 | 20 | calibration and locked cycles of the whole circuit with the logic |
| lock | 5 | 14 | the offset-off search and ripple, the default offset's search and ripple, the DC and .noise runs |
| pump_dc | 5 | 14 | the DC sweeps at three temperatures and 30 mismatch samples at tt |
| the rest | | | the other benches, the five faults (reset_delay_long alone about 8 minutes of folder time), the builds and make test |

The next levers, if the budget needs them, are the model's parameter runs (about 6 minutes a corner) and the pfd bench under the planted long reset delay.

## Quick start

You need the machine's SKY130 kit under `$PDK_ROOT`, ngspice 45, xschem, Magic, netgen, KLayout, Icarus Verilog and the sign-off command `signoff`. Two commands do everything on a fresh machine, each installing the Python packages it needs first:

```
make signoff    # build the netlists, the logic and the drawn core, then sign off every configuration in signoff/
make test       # build, run the measurement tests and the logic testbench
```

`signoff` is the project's sign-off tool and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason. CI (`.ci/run`) runs `make test`, then `make signoff`, then prints `signoff/pending`.

While designing you run one bench at one corner, for example:

```
signoff sim signoff/ledtrim.toml pump_dc --corner tt --samples 0
```

Longer records are make targets whose results are committed: `make crossed` (blocks at the crossed corners, `doc/crossed_corners.rst`), `make calibration-seeds` (`runs/calibration_seeds.md`), `make mismatch-codes` (`runs/mismatch_codes.md`), `make phase-halved` (the phase bench with its step halved), `make logic` and `make flow` (the logic bench and the flow alone), and `make datasheet` (the datasheet's plots and results table from a sign-off run).

## Design

The PFD drives the pump switches directly. UPB closes the PMOS switch in the source of the UP current source and DN the NMOS switch in the source of the DN source, so there is no steering branch. Both branches are cascoded, and the pump output OUT reaches the loop filter through switch S1 of cal_route. At zero phase error both switches close for the reset pulse of the PFD (4.1 ns at tt, from reset-delay inverters of L = 1.35 um), which outlasts the turn-on of both branches, so the detector has no dead zone.

A source switch leaves its switched node to discharge slowly, which delays the gate charge of the source and, through it, the kick on the gate line. Each switched node (SP, SN and those of the copies) therefore has a clamp switch that is on while its branch is off and pulls the node to an off level: VSPOFF, about 0.4 V above VBP, and VSNOFF, about 0.3 V below VBN, each from a low-threshold follower on the gate line with 1 pF. Both edges of a switched node are then fast, each mirror gate line carries an antiphase copy of its source and switch whose kick cancels the main one within the edge, and the charge of the switched node goes to the clamp instead of OUT. Boost capacitors from UP to the UP cascode node XP and from DNB to the DN cascode node XN return at each edge the charge that the cascode node needs to swing between its cut-off and its on level, so that both branches reach 95 % of their current within a few nanoseconds and lose about the same charge. Part of the XP boost (XC11) is driven through a NOR gate with CAL, so it is off during calibration, where the 100 ns forced pulses need no boost and a full boost would unbalance them at the fast corner.

The charge compensator (comp_charge) senses OUT with a long NMOS in triode, whose drain a cascode on VCN holds near 0.15 V, so its current grows linearly with OUT. The current is mirrored into the UP branch at 1/12 by identical 0.5/2 um fingers, so UP holds as OUT rises and the UP cascode loses headroom. The discharge compensator (comp_discharge) steers a PMOS with OUT and tops up DN at low OUT through a mirror of 1/62 in the same fingers. Each compensator output has its own source switch and joins its branch at the cascode source node, and every mirror reference carries an always-on replica of its source switch. comp_discharge's mirror node carries a 2 pF capacitor, and in the drawn core supply tracks separate the switch lines from the bias nodes, so that no switching edge moves a bias.

The cascode biases VCP and VCN come from diodes, the VCP diode 2.5/0.5 um so that the 0.25 um UP cascode keeps its headroom at 125 C, and every source and cascode keeps at least 40 mV above Vdsat at both window edges. The trim DAC slices are unit fingers of the UP source array. They conduct all the time and are steered into the UP branch while UP is on and into the UP copy while UP is off, so their source nodes never move and add no charge after the pulse. A half-LSB slice of two unit fingers in series adds to UP in operation and is off while CAL is high, so a bit is kept while I_UP - I_DN is below half an LSB and the search ends on the nearest code.

Releasing RSTN starts the calibration. ledtrim_cal holds the PFD in reset, puts OUT on the 2 pF capacitor Ccal and searches the trim code from the MSB down, six REF cycles a bit:

| Cycle | Action |
|---|---|
| 1 | PRE high, Ccal and the matched Cref charge to VHALF; PRE falls on the falling REF edge, 100 ns before the first pulse |
| 2 to 5 | PUMP high, UP and DN on together while REF is high, with the half-LSB slice off |
| 6 | STROBE high, the comparator reads VCAL against VREF, the bit is kept if VCAL fell |

The search ends after 27 REF cycles, then the code is held, S1 closes and DONE rises.

In offset mode, offset_dac switches in DN slices of the DN source's unit finger, 4 for OFFSET0 and 6 for OFFSET1 against the DN source's 8. Each slice's source returns to the DN branch's switched node SN through a switch on its OFFSET bit and one on the inverse of CAL, so it conducts exactly while DN does and never during calibration, and its drain goes straight to OUT, with no cascode node to trail the pulse. The loop then settles where UP alone has delivered the slices' charge: REF leads by 1.8 ns at tt with the default setting 01, and only UP's edge moves with the phase error.

### Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | in | 10 uA reference current into the macro |
| REF | in | 5 MHz reference clock, also the clock of ledtrim_cal |
| DIV | in | divided VCO clock |
| RSTN | in | active-low reset of ledtrim_cal, release starts calibration |
| VCTRL | out | control voltage on the loop filter |
| DONE | out | calibration finished |
| OFFSET[1:0] | in | offset setting, static: 00 off, 01 (default), 10 and 11 |
| TRIM[3:0] | out | calibrated code, for test |

### Blocks

| Block | Kind | Function |
|---|---|---|
| pfd | xschem | TSPC PFD with delayed reset, PUMP forcing gate, switch drivers |
| cp_core | xschem | bias mirrors from IREF, cascoded source-switched UP and DN branches, antiphase copies, clamps of the switched nodes and their followers, boost capacitors on XP and XN and the CAL gate of the XP boost |
| trim_dac | xschem | four binary UP slices of 0.3 uA steered between the UP branch and its copy, the half-LSB slice that is off in calibration |
| comp_charge, comp_discharge | xschem | control-voltage compensators, the charge compensator's sensor in triode behind a cascode |
| comparator | xschem | StrongARM latch and NOR latch, clocked by STROBE |
| cal_route | xschem | S1 (standard NMOS, low-threshold PMOS), S2, S3, S3R, Ccal and Cref (2 pF cap_mim_m3_1 each) |
| vhalf | xschem | res_high_po divider with MIM decoupling |
| loop_filter | xschem | R1 200 kohm (res_high_po) with C1 20 pF, C2 0.12 pF (cap_mim_m3_1), 1.54 pF at VCTRL with the varactor, S1 and the pump output |
| offset_dac | xschem | the offset mode's DN slices of 4 and 6 unit fingers, their OFFSET and CALB switches to SN, and the CAL inverter |
| ledtrim_core | SPICE, drawn | cp_core, trim_dac, both compensators and offset_dac, drawn as one Magic cell by `layout/ledtrim_core.tcl` and simulated extracted |
| ledtrim_analog | SPICE | every analog block with estimated wire loads |
| ledtrim_cal | SystemVerilog | calibration state machine |
| ledtrim_pump | SystemVerilog model | real-number model of the PFD and pump (`doc/model.rst`) |
| ledtrim_loop | SystemVerilog model | behavioural fractional-N loop with a 20-bit MASH 1-1-1 around the pump model |

### Benches

| Bench | What it measures |
|---|---|
| pump_dc | UP, DN and net current of the extracted core with VCTRL held from 0.4 V to VDD - 0.4 V in 20 mV steps, best code at VDD/2, DAC LSB and span, the half-LSB slice; a mismatch sample stops after the code search and the current at VDD/2 |
| margins | the core built from its schematic leaves: Vds - Vdsat of every source and cascode at both edges, the charge compensator's sensor region, both compensators' reference and output currents at both edges with the measured ratio against the finger ratio, the spread of I_UP - I_DN with and without the compensators |
| s1 | S1 on-resistance over the window and its leakage with S1 open |
| core_dc | the extracted core alone, in `signoff/ledtrim_core.toml` |
| phase | charge per cycle of pfd and core with OUT held at VDD/2, from 20 ps to 5 ns of either sign in one transient |
| top | ledtrim_analog with ledtrim_cal through d_cosim from reset: calibration, VCTRL brought to VDD/2, 8 cycles at +2 ns and 8 at -2 ns, power over 10 locked cycles, the window at the calibrated code |
| forced_pulse | four forced calibration pulses on Ccal against the DC mismatch, at the best code and at codes 0, 8 and 15 with VCAL held near VHALF |
| cref | VCAL - VREF at the strobe with VCAL preset 250 mV off VHALF |
| pfd, comparator | reset pulse (the longer zero-phase on-time of UPB and DN at the pins), skews of each branch against its copy, and hold of the PFD; comparator offset and decision time |
| turn_on | each branch of the extracted core switched on alone after at least 200 ns off, OUT held at VDD/2: time from the pin edge to the last exit from 95 to 105 % of the settled current, the current at 1 to 10 ns and the charge lost at turn-on (Gear integration, because the trapezoidal rule made the current of the ideal OUT source ring) |
| lock | pfd, extracted core, cal_route with S1 closed, loop_filter and the VCO's varactor at the best code: DIV's delay searched by secant steps on the net charge per cycle (OUT held at VDD/2) until it is within 1 fC, then a transient of the loaded filter whose 5 MHz ripple on VCTRL gives the reference spur, the on-times in lock, and .noise of the core split into flicker and white parts for the in-band noise estimate; the same with the default offset, its search started from the DC ratio, the other settings' lock points scaled from it, the charge a cycle that the offset adds when it comes on, and the charge of CAL's edge alone with the core's CAL falling mid-cycle |
| offset_dc | DN current of the extracted core at each offset setting at VDD/2 and the default's at both window edges, and the offset while CAL is high |
| cosim_smoke | ledtrim_cal alone through its d_cosim wrapper, with the comparator answers given by the deck |
| phase (model) | the pump model's parameters from runs of the same circuit at the same corner (DC sweep, zero-phase cycles, on-times at the pins, forced pulses), then the model in Icarus through the phase schedule against the transistors |
| loop | the loop filter and the capacitance at VCTRL measured at the corner, the pump model's parameters as in phase, six fractional words on the behavioural loop with the offset off and at the default, tones told from noise by a margin set from the noise and by both halves of the record, L(f) at 1, 10 and 100 kHz beside a linear loop, the worst word again with an ideal pump, with the mismatch doubled and at the window edges |
| pump_noise | .noise of the extracted core with UP and DN on at VDD/2, and a check that a poly resistor makes its 4kTR of noise |
| logic | the self-checking testbench of ledtrim_cal around the pump model, Ccal and a comparator model, and the reset test that fails on any unknown output, in Icarus |
| flow | ledtrim_cal through the kit's stock OpenROAD flow for sky130_fd_sc_hd, timed at the slow and fast corners with a 5% derate |

The top bench reads the charge delivered as C1 V(C1) + C V(VCTRL), with C1 and all the capacitance at VCTRL (C2, the VCO varactor and the pump output) measured at the corner. Reset, clocks and every logic output reach the analog blocks through sky130_fd_sc_hd buffers. The calibration logic and the bench's divider stimulus run in one Icarus simulation, because an ngspice process can host only one.

Design failures met on the way are noted in `doc/failures/`, and the review of the plan with the run that covers each finding is `doc/design_review.rst`.

## Repository

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics, one block a file |
| `spice/` | hand-written levels above the leaves: `ledtrim_core`, `ledtrim_analog` |
| `layout/` | `ledtrim_core.tcl`, the Magic script that draws the core, and the script of its picture |
| `rtl/` | calibration logic `ledtrim_cal` and its d_cosim wrapper |
| `model/` | real-number models of the PFD and pump and of the fractional-N loop |
| `flow/` | OpenROAD flow configuration and constraints of ledtrim_cal |
| `benches/` | ngspice decks and the command benches (`phase.py`, `top.py`, `loop.py`, `logic.py`, `flow.py`) |
| `ledtrim/` | measurements used by the command benches, the pump model's parameter runs, the spectrum and spur finder, the finger merge of the extracted core, and the datasheet's plots |
| `runs/` | recorded runs outside CI: crossed corners, calibration at mismatch seeds, best codes of the mismatch run |
| `tests/` | measurement tests, the logic testbench, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations (`ledtrim.toml` for every row, `ledtrim_core.toml` for the drawn core), the locked limits and the pending list |
| `doc/` | datasheet, model and loop, design review table, the plan of the fast branches, layout, crossed corners and design failure notes |
