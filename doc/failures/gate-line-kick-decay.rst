Copies that did not cancel the gate kick
========================================

With the reset pulse cut towards 4 ns, the turn-on bench on the schematic leaves showed the UP branch reaching 92 % of its current within 5 ns and then creeping to 95 % over 10 to 30 ns (UP 13.9 ns, DN 11.1 ns at tt; UP 118.9 ns at sf, where the creep stayed outside the band for the whole pulse).
The creep was the VBP gate line recovering from a kick of 3 to 10 mV.
When a switch closes, its source node rises by about 0.5 V within 0.2 ns and couples through the source's gate capacitance into VBP.
The antiphase copy was meant to return that charge, but its source node fell slowly, because nothing pulled it down except the copy's own decaying current, so the copy's kick came tens of nanoseconds after the main one.
Larger gate-line capacitors (18 pF) only shortened the creep at tt and left it at slow, sf and fs.

Each switched node now has a clamp switch, on while its branch is off, that pulls it to a fixed off level (VSPOFF about 0.4 V above VBP, VSNOFF about 0.3 V below VBN, each from a low-threshold follower and 1 pF).
Both edges of every switched node are now fast, so the copy's kick arrives with the main one and the two cancel.
The same clamp ends the source tail after the switch opens, because the switched node's charge goes to the clamp and not through the source into OUT.
On the schematic leaves the UP turn-on became 3.4 to 4.2 ns and the DN turn-on 1.6 to 2.1 ns at the five corners (benches/turn_on.sp, development runs).
