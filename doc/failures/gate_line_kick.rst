Gate line kick at switch turn-on
================================

The first forced_pulse run at tt, schematic, gave a forced error of +1.36 uA, where at most 0.05 uA is allowed. At each turn-on the forming channels of the source and cascode devices pulled VBP up by 90 mV, VBN down by 120 mV and VCP and VCN by about 130 mV, and the weak reference legs took more than 10 ns to restore them, far longer than the reset pulse. The tails also differed, because the 107 um2 UP source node swings 0.49 V against a smaller DN node. A 270 fF MIM capacitor on the DN switched node alone brought the error to +0.85 uA. Antiphase copies of the switch, source and cascode on both sides (driven by UP and DNB, their drains into the opposite rail) brought it to +0.17 uA, and 2 pF on VBP and VBN with 1 pF on VCP and VCN held the lines within 25 mV and 8 mV. With the DN node capacitor raised to 360 fF (and its copy on the DN dummy) the forced error is +0.040 uA at tt. The copies roughly double the idle current of the core.
