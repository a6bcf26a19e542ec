Extracted core too slow to simulate
===================================

Magic extracts every finger of the drawn core as a device of its own, 661 in all.
pump_dc then took 13 minutes at one corner and temperature, against seconds on the schematic, because every DC point of the core needs gmin stepping (the switched-off branches leave SP, XP and the slice nodes at high impedance) and each iteration costs six times as much.
Tying any one of those nodes to a rail with 1 Gohm did not remove the stepping, nor did other tolerances, iteration limits or KLU.

ledtrim/merge.py now joins the parallel fingers of each device (same nets, same length and finger width, drain and source in either order) into one device of summed width and the finger count as nf.
The kit draws mismatch from the total area of a device (its deviation scales with 1/sqrt(l w mult)), so a merged device has the same statistics as its fingers.
A copy made with m would share one draw and must not be used.
The merged netlist (69 devices) is the one signed off, and pump_dc takes about 40 s a run.
