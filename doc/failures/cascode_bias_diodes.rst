Cascode bias diodes
===================

The first cascode bias legs used long diodes (pfet L=6 um for VCP, nfet L=4 um for VCN) at 2.5 uA. In a DC sweep of cp_core alone at tt, schematic, XP sat 460 mV below VDD, so the UP cascode left saturation near the top of the window, and XN sat at 280 mV. The long diodes run far from the cascode's own current density, so their gate-source voltage does not follow the cascode's across process and temperature. The diodes were shortened to a length close to the cascodes (pfet 0.42/0.8 um, nfet 0.42/1.5 um). The same scratch sweep then gave VDD - XP of 168 mV at tt and 221 mV at ss, 1.62 V, 125 C, with XN between 116 and 202 mV over the tt, ss and ff corners at -40 and 125 C.
