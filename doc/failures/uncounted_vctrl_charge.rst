Charge left out of the loop-filter reading
==========================================

With the charge read as C1 V(C1) + C2 V(VCTRL), C2 being the loop filter's own 1.52 pF, the top bench at tt (schematic) gave an error of 11% on (Q(+2 ns) - Q(-2 ns)) / 2. The charge per cycle was not steady. After each change of phase error it took about six cycles to settle, with a ratio of about 0.6 from one cycle to the next, which is the relaxation of VCTRL through R1. The VCO varactor, S1 and the pump output add about 0.66 pF at VCTRL, and the charge they hold follows the ripple of VCTRL, which the formula did not count. The bench now measures everything at VCTRL at the corner (the admittance at 100 MHz, where R1 isolates C1) and uses it in place of C2. The charge per cycle is then steady from the first cycle, and the error at tt is 0.4%.
