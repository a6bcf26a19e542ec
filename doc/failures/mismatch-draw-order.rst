Mismatch samples that differ between benches
============================================

ngspice draws the mismatch of each device in the order of the transistor instances of a deck.
Adding one inverter anywhere in a deck, or reordering instances, changes the core's mismatch at the same seed, while sources, B-sources and XSPICE parts do not.
Seed 1 gave best code 5 in the core-only search and 9 in the top bench's own transistors.

The top bench's code search now runs on exactly the transient's transistor instances, in the same order, with only the sources changed, and the calibration seeds are picked from that search.
A figure taken at a seed from one deck must never be compared with another deck's figure at the same seed.
