Latch-up distance of the tall capacitor fingers
===============================================

Drawn as eight 13.4 um fingers in prow's lower row, the PMOS gate capacitors on SN and SND failed Magic's latch-up rule LU.3 in 32 places: their diffusion lay more than 15 um from an n-tap.
Each block has its taps as strips across the middle of its routing channels.
Eight 12.5 um fingers had passed before the three free tracks between the UP side's and the DN side's switched nets were added; those tracks make the channels taller and move their tap strips away from the rows, and the taller fingers reach further from them.
The capacitors are now sixteen 6.55 um fingers each, of about the same total width, and both DRC decks pass (``signoff run signoff/ledtrim_core.toml``).
