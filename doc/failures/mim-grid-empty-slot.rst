MIM grid over the grown NMOS block
==================================

Adding the offset slices to the third NMOS row made the NMOS block 9.6 um taller, because its two channels took twelve more tracks. The MIM grid is centred on the whole cell, so it moved up by half of that while the PMOS block moved up by all of it. XC9's connection to the lowest XP track, a metal3 pad between via2 and via3 at the track's end, had sat in the grid's one empty slot (column 0, row 3) and now lay 0.87 um under the bottom plate of the unit above, against the 1.2 um of rule capm.2b_a (Magic's capm.11 flagged the same place).

The grid is now lifted by 3 um from the centre, which puts the pad back inside the empty slot. DRC, LVS and extraction of ``signoff/ledtrim_core.toml`` pass with it. A further growth of the NMOS block by more than about 4 um will move the pad out of the slot again, and the DRC run will show it.
