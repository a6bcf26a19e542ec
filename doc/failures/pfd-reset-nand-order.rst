PFD reset gate depended on input order
======================================

The first pfd run at tt (schematic) gave a DN pulse 47 ps shorter than the reset pulse when DIV lagged REF, but only 6 ps shorter when REF lagged DIV.
The reset NAND had a single NMOS stack with q_up on top and q_dn at the bottom, and the bottom input switches the stack faster when it arrives last.
The NAND now contains two half stacks in parallel with the opposite order, so it is symmetric in its inputs.
The late pulse is now 8 ps shorter than the reset pulse for either sign, and the net width difference tracks the phase error from 20 ps to 5 ns.
