Drawn core layout
=================

The pump core ledtrim_core (cp_core, trim_dac, comp_charge and comp_discharge) is drawn as one Magic cell by ``layout/ledtrim_core.tcl``. Every transistor is a finger from the PDK's own generator (``magic::gencell sky130::sky130_fd_pr__pfet_01v8`` and ``nfet_01v8``, one finger per instance), and every capacitor is the generator's ``cap_mim_m3_1``. The wiring between the four leaves is drawn in the same cell, so that the extraction sees it.

.. image:: img/ledtrim_core_layout.png
   :width: 60%

Building and checking
---------------------

You build the layout and the LVS schematic with::

    make layout

This writes ``build/layout/ledtrim_core.gds`` and ``build/xschem/ledtrim_core.spice``, which holds the ledtrim_core subcircuit and its four leaves without the ideal wire loads (the ``cw_`` lines of the core and the ``CW`` capacitors of the leaves), because the extracted wiring replaces them. The log ``build/layout/ledtrim_core.log`` lists the order of both arrays, row by row. While you draw, ``signoff extract signoff/ledtrim_core.toml ledtrim_core`` runs the extraction and the LVS match in seconds, and ``signoff run signoff/ledtrim_core.toml --only drc`` runs both DRC decks. The whole configuration (DRC, LVS, extraction and the core_dc bench at tt, slow and fast) is ``signoff run signoff/ledtrim_core.toml``.

Floorplan
---------

The cell is a stack of four guard-ringed blocks with two rows of MIM capacitors above them, and a column of vertical metal4 spines along the left edge.

.. list-table::
   :header-rows: 1

   * - Block (bottom to top)
     - Contents
     - Ring
   * - nrow
     - the IREF mirror pair XM1 and XM2 (6/4.8 um fingers) and the VCP bias XM3, NMOS cascodes (XM19, XM27, XM11, in 0.5 um fingers like the VCN diode XM15), small bias devices, comp_discharge, comp_charge's sense device and cascode, the NMOS halves of the trim inverters
     - p-tap on VSS
   * - narray
     - NMOS array of W = 6 um, L = 1.2 um fingers: the VBN reference XM12, the DN source XM20 and its copy XM24
     - p-tap on VSS
   * - parray
     - PMOS array of W = 1.1 um, L = 1.3 um fingers: the reference legs (XM6, XM9), the VCN leg XM14, the UP source XM17, its copy XM23 and the trim_dac sources (1, 2, 4 and 8 fingers and the two half-LSB fingers)
     - n-tap on VDD in one n-well
   * - prow
     - PMOS source switches, trim inverters, DAC switches and steering switches (L = 0.15 um) and the gate capacitors on SN and SND in the lower row, the cascodes (XM18, XM26, XM7, XM10, in 1 um fingers like the VCP diode XM4) and comp_charge's mirror in the upper row
     - n-tap on VDD in one n-well

The decoupling capacitors of cp_core sit in two rows above prow. The lower row holds XC3 (three 31.6 um plates on VBP) and XC5 (VCP), and the upper row XC4 (three plates on VBN), XC6 (VCN) and comp_discharge's C1 (2 pF on its mirror node G, a 31.6 um plate). The capacitors on SN and SND are PMOS gate capacitors (XM28 and XM29, sixteen 6.55/1 um fingers each) at the end of prow's lower row.

The cascodes keep the finger width of their bias diodes (1 um for the UP side, 0.5 um for the DN side), because the bias tracks the cascodes only when both see the same narrow-width threshold. The cell is 325 x 317 um (102,907 um2), and ``make layout-picture`` redraws the picture above from the GDS of ``make layout``. They are beside the arrays rather than over them, because the arrays use metal3 for their tracks.

Arrays
------

Each array is filled by dealing the unit fingers of its members evenly through the first half of its slots. The second half is the point image of the first, so the slot at (row, column) holds the same device as the slot at (rows - 1 - row, columns - 1 - column), and every device with an even finger count has its centroid exactly at the array centre. A device with an odd count places its last finger in the slots nearest the centre. The DAC slices are dealt among the UP sources and their copies in the same way, so they follow the same gradient.

.. list-table::
   :header-rows: 1

   * - Array
     - Rows x columns
     - Dummies
   * - parray
     - 6 x 52 fingers (306 used)
     - one at each end of every row, plus the slots left over by the dealing
   * - narray
     - 2 x 14 fingers (24 used)
     - one at each end of every row

A dummy has its gate, source and drain on the ring supply (VDD in the PMOS array, VSS in the NMOS array), so LVS drops it as a shorted device. Each block carries a tap strip across every routing channel, which keeps every diffusion within the latch-up distance of a tap.

Wiring
------

Every finger brings its drain and source up on metal2 into the channel above its row, and its gate down on metal2 into the channel below. A channel holds one horizontal metal3 track for each net of the row beneath it, then one for each gate net of the row above, so the rising and falling stubs never share a height. A net with more than one track, and every port, gets a metal4 spine in the column on the left, which joins its tracks through via3.

The order of the tracks and spines keeps the switched nets away from the bias nodes (IREF, VBP, VBN, VCP, VCN and the compensators' mirror nodes), because a switch line beside a bias node kicks it on every edge, and keeps the UP side's switched nets (UP, UPB, SP, SPD, XP, XPD, comp_charge's switched source and the DAC slice nodes) away from the DN side's (DN, DNB, SN, SND, XN, XND, comp_discharge's switched source). In a channel the tracks of the row below run DN side, three free tracks, UP side, other, supply, bias from the bottom, and the gate tracks of the row above run bias, supply, other, UP side, three free tracks, DN side; the free tracks are left only where both sides have tracks in that channel. The spines run UP side, VDD, bias, VSS, DN side, other from the blocks outwards. The classes are the table ``net_classes`` in the script. With this order the coupling from switched nets into bias nodes fell from 292 fF to 82 fF, the XP wiring from 575 fF to 439 fF, and the largest coupling from an UP-side net into a DN-side net is 2.2 fF (UPB to SN) (extraction by ``make layout``). The capacitors reach their tracks through metal4 risers from a band of tracks under each row, one to the top plate and one to the bottom-plate strip. Every port is labelled on its spine in metal4.

Changing sizes
--------------

The table at the top of the script holds every device with its kind, finger W and L, finger count and its drain, gate and source nets. A multi-finger device of the schematic is drawn as equal fingers, and LVS merges parallel fingers back, so a device matches when its finger W times its count equals the schematic's W. To follow a change in a leaf:

1. Edit the device's line (or add one, with its own net names for new inner nodes). A unit finger of the arrays keeps W = 1.1 um, L = 1.3 um (PMOS) or W = 6 um, L = 1.2 um (NMOS).
2. Add a new array member to the member list in ``arrays``, and any other device to a row list in ``blocks``.
3. If the script stops with "array ... is too small", raise the rows or columns of that array in ``arrays``. Keep rows times columns even.
4. Change a capacitor's side in ``capacitors``. A plate wider than 30 um is allowed here because the schematic uses 31.6 um.
5. Run ``make layout`` and ``signoff extract signoff/ledtrim_core.toml ledtrim_core``. A size that differs by more than 1% is named in the LVS message.

Nothing else needs coordinates: the blocks, channels, tracks and spines are placed from the table.
