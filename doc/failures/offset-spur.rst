Reference spur with the offset on
=================================

With the offset on, the net charge of a cycle is still zero in lock, but it is no longer cancelled within the pulse: UP alone delivers I times the lead before DN starts, and DN with the slice returns it during the overlap. What is left of the 5 MHz current then depends on how quickly each part ends. Row reference_spur_offset holds the spur at the default setting to -45 dBc, like reference_spur with the offset off. The attempts below are lock runs at the lock point of the default setting.

1. Slices of 2 and 4 unit fingers, each with its own cascode of 0.5/0.25 um fingers on VCN, default 10 (the plan's first version, added by hand to the CI decks of commit 2135351 by its review): -47.2 dBc at tt, -37.0 at slow and -32.5 at fast.
2. Slices of 4 and 6 fingers with their own cascodes, default 01, drawn and extracted (lock bench, development runs): -45.4 dBc at tt, -36.9 at slow and -31.9 at fast. The held-OUT current at fast showed about 10 fC of slow tail spread over the whole period, against about 1 fC with the offset off. The slices' cascode nodes have no boost, so after each pulse their cascodes keep conducting while the nodes charge up to cut-off, the mechanism that the DN branch's boost capacitor cuts for XN.
3. The slices' drains on XN through two more enables, so that the DN cascode and its boost serve them too (schematic core, hand deck of the lock bench's search at fast): the 5 MHz current of a cycle rose from 165 nA (attempt 2 on the same schematic) to 225 nA, because the slices' drains add about 25 fF to XN and the boost, sized for XN alone, no longer lifts it past cut-off.
4. The slices' drains straight on OUT, with no cascode and no cascode node (schematic core, same deck): 123 nA at fast, and at tt and slow 23.5 and 32.5 nA against 70.2 and 50.1 nA with attempt 2. Drawn and extracted (lock bench, development runs): -64.2 dBc at tt, -37.2 at slow and -34.2 at fast.

Attempt 4 is the design. In the CI run of commit 55c6e37 it gave -62.5 dBc at tt, -37.4 at slow, -34.1 at fast, -38.5 at sf and -30.5 at fs, so the row still misses at four corners, and reference_spur with the offset off misses by about the same margin at slow and sf. What remains at fast is the dipole of the lead itself and the tails of the main branches' cascode nodes, which the boost capacitors set (``lock-spur.rst``).
