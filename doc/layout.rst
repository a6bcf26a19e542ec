Drawn core layout
=================

The pump core ledtrim_core (cp_core, trim_dac, comp_charge, comp_discharge and offset_dac) is one Magic cell drawn by ``layout/ledtrim_core.tcl``. Every transistor comes from the PDK's own generator (``sky130::sky130_fd_pr__pfet_01v8``, ``nfet_01v8`` and their ``_lvt`` variants), and every capacitor is the generator's ``cap_mim_m3_1``. The script lists the core's rows device by device and draws every strap itself, so the wiring between the four leaves is in the same cell and the extraction sees it.

.. image:: img/ledtrim_core_layout.png
   :width: 60%

The cell is 211.6 x 230.1 um. It holds 83 devices in 620 fingers, with dummies besides, 23 MIM units in the grid and two boost capacitors.

Floorplan
---------

Two guard-ringed blocks are stacked, the NMOS block below the PMOS block, and the MIM grid covers both. Each block is a stack of rows. The array part of a row is centred on the middle of the cell, and the row's switches, cascodes and small devices sit to its left and right, beyond a free column for the local risers.

.. list-table::
   :header-rows: 1

   * - Block and row
     - Centre
     - Sides
   * - NMOS 0
     - comp_discharge mirror, 31 + 31 fingers of XM2 around the output finger XM4
     - XM5 and XM3 of comp_discharge
   * - NMOS 1 to 4
     - NMOS array of 6/1.2 um fingers (XM12, XM20, XM24) between two dummy rows
     - DN switch XM21, cascode XM19 and clamp XM32 on the left, their copies XM25, XM27 and XM33 on the right (row 2); offset_dac's slices MBS and MAS with their enables on the left, the CALB enables nearest the array so that SN's track stays short (row 3)
   * - NMOS 5
     -
     - the NMOS half of offset_dac's CAL inverter, IREF mirror XM1 to XM3, XM11, XM13, XM15, followers XM36 and XM37, the NMOS halves of the trim inverters, comp_charge's XM1 and XM6
   * - PMOS 0 and 10
     - dummy rows
     -
   * - PMOS 1
     - XM6, lower half
     - XM5, XM7 and the VCP diode XM4 on the right
   * - PMOS 2
     - XM9, lower half
     - XM8 and XM10 on the right
   * - PMOS 3
     - XM23, lower half
     - the copy's switch XM22, clamp XM31 and cascode XM26 on the left
   * - PMOS 4
     - XM17, lower half
     - follower XM34, UP switch XM16, clamp XM30 and cascode XM18 on the left
   * - PMOS 5
     - trim slices, XM35 and XM14
     - trim code switches and steering pairs on the left
   * - PMOS 6
     - XM17, upper half
     - comp_charge's mirror row, XM4 and XM2 on the left
   * - PMOS 7 and 8
     - XM23 and XM9, upper halves
     -
   * - PMOS 9
     - XM6, upper half
     - the PMOS halves of offset_dac's CAL inverter and of the trim inverters on the left, comp_discharge's XM1 on the right

The MIM grid has four columns and six rows. The upper three rows hold the units with a VDD bottom plate (XC3, nine 31.6 um squares on VBP, and the 22.4 um squares XC5 on VCP and XC7 on VSPOFF), the lower three the units with a VSS bottom plate (XC4, nine squares on VBN, XC6 on VCN, XC8 on VSNOFF and comp_discharge's XC1 on G). The grid uses only metal3 and metal4, so every device strap beneath it is on li, metal1 or metal2, and the bottom plates shield the straps from the bias nets on the top plates. The grid is centred on the cell and lifted by 3 um, so that XC9's connection lands in its one empty slot (``failures/mim-grid-empty-slot.rst``). The boost capacitors of cp_core are placed outside the grid, XC9 (3.6 um, XP to UP) to the left of it just above the lowest XP track, and XC10 (2.8 um, XN to DNB) below the bottom band lines, where XN reaches it down the middle gap of the grid and DNB on a metal3 strap under the VSS band.

Matching
--------

The PMOS array holds every unit finger of 1.1/1.3 um. Each band device has a pair of rows placed symmetrically about the centre row, its fingers on shared diffusion with the larger half in the lower row. The pitch between rows is made symmetric about the centre row too, so every band device has its centroid at the centre of the array.

.. list-table::
   :header-rows: 1

   * - Rows
     - Device
     - Fingers
   * - 4 and 6
     - XM17, UP source
     - 38 + 37
   * - 3 and 7
     - XM23, UP copy
     - 38 + 37
   * - 2 and 8
     - XM9, VBN reference leg
     - 42 + 41
   * - 1 and 9
     - XM6, VBP reference leg
     - 17 + 16
   * - 5
     - trim slices, XM35 and XM14
     - 41
   * - 0 and 10
     - dummies
     - 44 each

The centre row is filled outwards from its middle. The odd single fingers come first (the LSB slice XMS0 in the middle, the half-LSB pair XMSH1 and XMSH2 beside it, then XM35 and XM14's odd finger), and the pairs of XMS1, XMS2, XMS3 and XM14 follow in turn, one on each side. Neighbouring fingers of one device share their diffusion. Every array row ends in a dummy finger, and a full dummy row closes the array above and below.

The NMOS array has two identical rows of twelve 6/1.2 um fingers, dealt in turn as XM12, XM24 and XM20 from the outside inwards on each side of a central gap, with a dummy at each end and a dummy row above and below. The compensators' mirror rows keep their output finger in the middle between the two halves of the reference device. A dummy has its gate, drain and source on the bulk supply of its block, so LVS drops it as a shorted device. The script prints every array row to ``build/layout/ledtrim_core.log``.

Straps
------

Each piece of a row is drawn against the row's top edge, so that the drain and source stubs are short. The stubs rise on metal1 into the channel above the row, and the gate contacts, joined on metal1 under each run of fingers on one gate net, drop to the channel below. A channel holds one metal2 track for each net that it serves, from the bottom:

1. the cascode nodes (XND first, where it has a single neighbour, then XN, or XP and XPD)
2. the other drain and source nets
3. the switch nodes SP, SPD, SN and SND
4. bias nodes, then the block's supply
5. the gate nets of the row above: switch lines (UP, UPB, DN, DNB), other gates, a supply track, then bias gates (IREF, VBP, VBN, VCP, VCN and the compensators' mirror gates)

The supply tracks keep every switch line apart from the bias nodes, so an edge on a switch line does not kick a bias line through a shared track edge. A track spans only its stubs and its riser. A contacted tap strip runs under the supply track of every channel and is tied to it at its left end, which keeps each diffusion within the latch-up distance of a tap and keeps the taps away from the cascode nodes.

A net that has more than one track joins them on a metal1 riser. The switched nodes have local risers in the free column beside their array (XP, SP, XPD and SPD left of the PMOS array, SN left and XND and SND right of the NMOS array, and XN in the gap in the middle of the NMOS array, which reaches the output finger of comp_discharge directly). Every other net, and every port, has a riser in one of the two side zones outside the rings. The riser order in the zones again puts a supply between switch lines and bias nodes.

Every MIM unit brings both plates out on metal4: the bottom plate along its contact strip, the top plate straight out at the edge of the grid or through the gap to its left. They meet metal3 band lines above the grid (VBP, VCP, VSPOFF, VDD) and below it (VBN, VCN, VSNOFF, G of comp_discharge, VSS), and each band line drops onto its zone risers. The 13 ports are labelled on their zone risers in metal1.

Wiring capacitance
------------------

The table gives the wiring capacitance of the switched and cascode nodes, summed over every capacitor of the net in ``build/extracted/ledtrim_core.spice`` (the extraction by ``make layout`` of this script, before the fingers are merged). XP and XN include the fringe of the boost capacitors' top plates, and XN the strap down to XC10.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - Budget (fF)
   * - XP
     - 64.3
     - 80
   * - XPD
     - 61.4
     - 60
   * - SP
     - 64.1
     - 80
   * - SPD
     - 66.0
     - 80
   * - XN
     - 35.0
     - 35
   * - XND
     - 28.1
     - 30
   * - SN
     - 26.4
     - 40
   * - SND
     - 30.8
     - 40

The whole cell has 6,909 fF of wiring capacitance in that extraction. Most of it lies between the supplies (mainly the n-well of the PMOS block) and between the decoupled bias nodes and their supplies, where it adds to the MIM decoupling. XPD is 1.4 fF over its budget, which matters little because the copy's cascode drains to VSS. The largest part of XP's wiring is its coupling to VDD (the n-well below and the bottom plates above) and to SP inside the shared diffusion of XM17.

Building and checking
---------------------

You build the layout and the LVS schematic with::

    make layout

This writes ``build/layout/ledtrim_core.gds`` and ``build/xschem/ledtrim_core.spice``, which holds the ledtrim_core subcircuit and its four leaves without the ideal wire loads (the ``cw_`` lines of the core and the ``CW`` capacitors of the leaves), because the extracted wiring replaces them. It then extracts the cell into ``build/extracted/ledtrim_core.spice`` and merges the parallel fingers into ``build/extracted/ledtrim_core_merged.spice``. The script's summary line in ``build/layout/ledtrim_core.log`` starts with ``ledtrim_core:`` and gives the size and the device, finger and MIM counts.

While you draw, use these checks:

.. list-table::
   :header-rows: 1

   * - Command
     - Checks
   * - ``signoff extract signoff/ledtrim_core.toml ledtrim_core``
     - extraction and LVS match, in seconds
   * - ``signoff run signoff/ledtrim_core.toml --only drc``
     - Magic's full rules and the KLayout deck, latch-up included
   * - ``signoff run signoff/ledtrim_core.toml``
     - DRC, LVS, extraction, the core_dc bench at tt, slow and fast, and the planted fault lsb_steering_swapped
   * - ``make layout-picture``
     - redraws the picture above from the GDS

Changing sizes
--------------

The table ``devices`` at the top of the script mirrors the netlist, one line for each device with its model, finger W and L, finger count, drain, gate, source and bulk. A multi-finger device is drawn as equal fingers, and LVS merges parallel fingers back, so a device matches when its finger W times its count equals the schematic's W. A size change in a schematic is one edit of that line, followed by ``make netlists layout``. Array bands, the centre row, the NMOS array and the compensators' mirror rows take their finger counts from the table, and the script stops if the fingers drawn for any device differ from its count.

A new device also needs a place in ``nmos_rows`` or ``pmos_rows``. A new net that appears in more than one channel needs a riser in ``zone_left``, ``zone_right`` or ``inner_risers``, and the script stops and names such a net. Keep the unit fingers of the arrays at 1.1/1.3 um (PMOS) and 6/1.2 um (NMOS). A MIM unit is moved or added in ``capacitors``, by its column and row in the grid.
