Comparator offset from the latch state
======================================

The first comparator run at tt without mismatch found an offset of 6.8 mV, and the -1 mV decision after a +1 mV decision never came.
The NAND SR latch hung directly on the StrongARM outputs, and the gate capacitance of a NAND input depends on the stored state, so the two outputs carried unequal loads.
Each StrongARM output now drives a small inverter, and the inverters set and reset a NOR latch.
The offset without mismatch is now below 0.01 mV at tt, slow and fast.
