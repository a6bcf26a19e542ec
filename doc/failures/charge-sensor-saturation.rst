Charge compensator sensor in saturation
=======================================

The first comp_charge hung its sense NMOS (0.5/20 um, gate on OUT) straight on the diode of its PMOS mirror.
Its drain then sat one PMOS Vsg below VDD, so at OUT = 1.4 V (tt) it had Vds 0.75 V against a Vdsat of 0.73 V and worked in saturation, nearly off below 0.5 V.
The compensator was meant to be an NMOS in triode, whose current grows linearly with OUT.

The sensor drain now goes through an NMOS cascode (six 0.5/0.5 um fingers) whose gate is VCN, so the drain is held near 0.15 V.
The sensor is in triode wherever its current exceeds a tenth of its upper-edge value, and Vds - Vdsat at VDD - 0.4 V is -254 to -719 mV over the five corners at -40, 27 and 125 C (margins bench, schematic leaves).
At the lower edge it is in weak inversion and carries under 0.01 uA.
The triode current is about a third of the old saturated one, and the uncompensated slope fell once the stack margins were rebalanced, so the mirror ratio went from 1/40 to 1/68.

At tt from -40 to 125 C the spread of I_UP - I_DN over the window is 0.11 to 0.15 uA without the compensators and 0.017 to 0.033 uA with them on the extracted core.
The spread grows at 125 C because the triode current falls with the mobility while the uncompensated slope does not.
