Known charge for the calibration capacitor
==========================================

The forced_pulse deck reads the capacitance at VCAL from a 100 fC test charge. With the test charge placed after the four pulses, the value read at tt moved from 2.11 pF to 2.30 pF when only the DN switched-node capacitor was changed, because the pump tails were still running during the test window. The test charge now comes before the pulses, followed by a second precharge through S3, and the pump has been idle since the operating point. The value read no longer depends on the core (2.206 pF at tt, schematic, including the parasitics of OUT).
