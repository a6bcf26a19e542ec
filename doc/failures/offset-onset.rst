Offset coming on at DONE
========================

When CAL falls, the offset slices start to conduct with DN in the very next pulse. Until the loop has moved to its new lock point, every cycle then carries the offset's charge, the slope of net charge against phase times the change of lock point. At tt on the drawn core that is 39.5 fC a cycle (lock bench), against 20.5 fC for the worst cycle of the modulator in lock (25 uA times 0.82 ns), the limit of row offset_onset. A lead of at least 1.2 ns needs at least 28 fC, so no single step can meet both rows.

One attempt is recorded, on the schematic core at tt in a hand deck (the lock bench's search deck at the offset-off lock point, the core's CAL falling at 600 ns, sixteen cycles).

1. An RC ramp on the slices' gates: the slices took their gate from a node VBO, tied to VBN through a 0.42/12 um NMOS on CALB, held at VSS by a switch on CAL, and loaded by a 10/10 um MOS capacitor, a time constant of about 0.15 us. The charge a cycle went +0.46, +6.46, +2.71, -14.47, -21.41, -24.73 fC and settled at -27.38 fC. The largest step between cycles was 17.2 fC, 63 % of the settled offset, because the slices' current rises only over the last 15 % of VBO's swing, which takes about one cycle. VBN also dipped by 3.2 mV while VBO charged, which made the first cycle after CAL 6 fC positive. Scaled to the drawn core's 39.5 fC the step is about 25 fC, and at slow, with about 56 fC, about 35 fC, so the ramp was taken out again.

A ramp that meets the row has to add the offset about one unit finger at a time (about 14 fC at slow) over several cycles, with each step between pulses. That needs the calibration logic to step slice enables after DONE, with finer slices in the core, and is not built.
