# Recorded runs

The runs here are too long for CI, or use corners that the specification does not lock, so their configurations stay out of `signoff/`. Each includes `signoff/ledtrim.toml` and adds what it needs. Every figure comes from the schematic until the core is drawn.

## Calibration at mismatch seeds

`make calibration-seeds` runs the top bench at tt on the six seeds of the fixed-seed mismatch run (seeds 1 to 30) with the lowest and highest best codes, and at sf on the two most extreme seeds there. It writes `runs/calibration_seeds.md` with each seed's best code, calibrated code and calibration cycles. A seed whose calibrated code is more than one LSB from its best code stays in the table as a listed miss, and a run that fails is listed as failed and fails the target. The run takes about 8 CPU-minutes for each seed, plus about 10 s a seed for the code search.

signoff runs mismatch samples only for rows that ask for them, and no row asks the top bench. So `runs/seeds.toml` adds a bench, top_sample, whose command does no simulation. It checks and records the header and netlist that signoff makes for each sample. `runs/calibration_seeds.py` then runs `benches/top.py` with exactly that header, netlist and start-up file.

ngspice draws mismatch by the order of the transistor instances in a deck. Seed k of pump_dc is therefore another circuit than seed k of the top bench, and the top bench's own code search must run on the same transistors as its transient. The search in `benches/top.py` keeps every transistor instance of the transient in its order and changes only the sources. The seeds are picked from that search, not from pump_dc.

You can choose the seeds yourself, for example `make calibration-seeds SEEDS_PICK="--seeds tt=2,25 --seeds sf=4,9"`. Set `SEEDS_OUT`, `SEEDS_TABLE` and `SEEDS_TITLE` to keep a trial run away from the record.

## Crossed corners

`runs/crossed.toml` adds four corners that cross the locked ones.

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rc_typ | ss | 1.62 | -40 | typical |
| ff_hot_low_vdd | ff | 1.62 | 125 | typical |
| ss_cold_rc_low | ss | 1.62 | -40 | low |
| ff_hot_rc_high | ff | 1.98 | 125 | high |

`make crossed` runs pump_dc, forced_pulse, cref, pfd, comparator and top_capacitance once at each of them, with mismatch samples left out and the DC rows at the corner's own temperature. top_capacitance is the part of the top bench that measures C1, C2, the capacitance at VCTRL and the charge read-back, and it runs alone. The calibration transient of the top bench is not run at the crossings. The summary in `build/crossed/summary.md` holds every printed figure against its row, and the target fails if any figure with a row misses its limit or a run fails.

`make crossed CROSSED_ARGS="--corner ff_hot_low_vdd --bench cref"` runs one bench at one crossing.
