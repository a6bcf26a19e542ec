Unit fingers for the UP sources
===============================

The trim DAC slices were first drawn as single 1.1 um fingers while the main UP source used 7 um fingers of the same length. The pump_dc deck at tt, schematic, then gave an LSB of 0.35 uA against 0.30 uA, because the narrow slices carry more current per micron than the wide fingers. Every UP source device (main source, both reference legs, the slices and the VCN leg) is now built from the same 1.1 um by 1.3 um finger, which gave an LSB of 0.296 uA at tt. The VCN leg was at first left with one wide finger, so its current fell when VBP moved, XN collapsed and the DN source margin at the low window edge read -65 mV. Drawing that leg with eight unit fingers restored a margin of 48 mV.
