Comparator kickback on the 2 pF inputs
======================================

With a plain StrongARM input pair of 8 um2 each, both inputs dropped by 12 mV while STROBE was high and were still 2.4 mV low 5 ns after the reset, in the comparator testbench at tt (schematic).
The pair takes its channel charge from the input capacitors once the tail is on, and gives it back slowly because the floating tail recovers in weak inversion.
The tail is now reset to VDD with the other nodes, and each input carries a dummy NMOS of the pair size whose source and drain follow STROBE, so the dummy holds the channel charge in reset and the pair holds it during evaluation.
The input now returns to within 0.001 mV over a whole strobe cycle, but a common-mode spike of about 9 mV remains during each STROBE edge because the two charges do not move at the same time.
The differential part stays below 0.2 mV up to the decision.
