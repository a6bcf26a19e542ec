PFD zero-phase skew from unequal clock loads
============================================

With REF and DIV aligned, UPB fell 72 ps after DN rose in the pfd testbench at tt (schematic).
REF drove the two forcing gates (AOI21) directly, while DIV drove only its flip-flop, so REF reached its flip-flop later than DIV.
The forcing gates now take REF through a two-inverter buffer, and an identical buffer is placed on DIV with its output left unloaded.
Both clocks then see the same gate load, and the zero-phase skew fell to 4 ps at tt.
