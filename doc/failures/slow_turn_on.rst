Slow UP turn-on through the cascode node
========================================

The first top bench at tt (schematic) delivered 41 fC for (Q(+2 ns) - Q(-2 ns)) / 2 against 50 fC, an error of 17.9%, and the phase bench gave an incremental gain of about 22.5 uA for every phase error. The pump current waveform showed why. While the UP switch is open the source node SP sags by about 0.3 V, and at turn-on the 107 um2 UP source rebuilds its channel charge partly from its drain, the cascode node XP. XP fell from 1.37 V to 0.89 V and needed about 3.5 ns to recover before any UP current reached OUT, and the 24 mV kick on VBP then held the current low for several more nanoseconds. The 2 ns reset pulse ended before the UP current had settled, so the extra width of a phase error was integrated at a current still rising towards 25 uA. The reset delay chain now uses L = 2 um (about 8 ns at tt), and VBP and VBN carry 6 pF each, which keeps the kick near 10 mV. The reset pulse is sized against the turn-on of the whole branch, not against the time constant of the switched node alone.
