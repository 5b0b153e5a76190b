ovrgen design notes
===================

Physical template
-----------------

Our cells are placed in ordinary sg13g2_stdcell rows and abut kit cells at both edges and across both rails. Every layout procedure draws from the constants in ``::ovrgen::template`` (layout/template.tcl). Values are in um from the lower left corner of the unflipped cell. Kit figures are those of the sg13g2_stdcell LEF and GDS and of the rule values in the KLayout DRC deck of the PDK, and rule names are the kit's.

.. list-table::
   :header-rows: 1
   :widths: 26 18 56

   * - Constant
     - Value
     - Set by
   * - ``height``, ``site``
     - 3.78, 0.48
     - kit CoreSite
   * - ``vss_rail``, ``vdd_rail``
     - y -0.22 to 0.22, y 3.56 to 4.00
     - Metal1 rails of the kit cells, full width
   * - ``sub_tie``
     - y -0.15 to 0.15
     - P+ Activ under VSS, as in most kit cells
   * - ``well_tie``
     - y 3.63 to 3.93
     - N+ Activ under VDD, as in most kit cells
   * - ``nwell_band``, ``nwell_overhang``
     - y 1.75 to 4.17, 0.24
     - VDDV NWell of most kit cells, which ends 0.39 past the VDD edge
   * - ``island``
     - y 0.39 to 1.59
     - NW.f (0.24) to the substrate tie, NW.b1 (1.80) to the flipped row above
   * - ``island_edge_clearance``
     - 2.10
     - NW.b1 plus the 0.30 that kit neighbours reach into our cell
   * - ``island_nwell_clearance``
     - 1.80
     - NW.b1 to the VDDV NWell of the cell itself
   * - ``nwell_strip``
     - y 3.39 to 4.17
     - VDDV NWell over island columns, 1.80 above the island, enclosing the well tie by NW.e (0.24)
   * - ``island_pmos``
     - y 0.70 to 1.28
     - NW.c (0.31) inside the island, which limits PMOS W to 0.58 per finger
   * - ``island_nmos``
     - y 1.90 to 3.08
     - NW.d (0.31) to the island and to the strip
   * - ``vddr_track``
     - y 0.79 to 1.19
     - design value, Metal2 over the full cell width, the VDDR pin
   * - ``pin_reach``
     - 1.61
     - a Via1 centred at y 1.50 or above keeps M2.b (0.21) to the track

VDDR island
~~~~~~~~~~~

The PMOS of the always-on devices sit in an NWell island on VDDR, which is tied through an N+ tap inside it and Metal1 and Via1 to the VDDR track. Each cell that uses VDDR has at least one island. Kit NWell ends at y 4.17, so a flipped row above, which shares our VDD rail, has NWell down to y 3.39. The island is a different net and must keep NW.b1 from it, which puts its top at 1.59. Its bottom keeps NW.f from our substrate tie, at 0.39. In island columns the VDDV NWell is cut back to the strip, which keeps the same 1.80 from the island and still holds the well tie of the rail.

The island PMOS sit at the bottom of their columns and the NMOS above them, the reverse of the usual order. Only NMOS fit inside the clearances, so the restore networks and other NMOS-heavy groups are placed there.

Kit NWell normally reaches 0.24 past a cell edge, but a few cells reach further (GDS bounding box of the merged NWell):

.. list-table::
   :header-rows: 1

   * - Kit cell
     - Left
     - Right
   * - sg13g2_slgcp_1
     - 0.30
     - 0.30
   * - sg13g2_dlhq_1
     - 0.25
     - 0.30
   * - sg13g2_o21ai_1
     - 0.24
     - 0.29
   * - sg13g2_nor2b_1, sg13g2_nor2b_2
     - 0.27
     - 0.24

The edge clearance of 2.10 is NW.b1 plus the largest of these. signoff's default neighbours would not expose them, so library.abuts names sg13g2_slgcp_1, sg13g2_dlhq_1, sg13g2_o21ai_1, sg13g2_nor2b_1 and sg13g2_sdfrbpq_1 (Design review of the architecture, R4). The Template probe of that review records a skeleton cell with a 2.10 clearance as clean with the main and extra kit decks beside all five. It also records that the clearance has no slack. At 2.08, NW.b1 fired beside sg13g2_slgcp_1, sg13g2_dlhq_1 and sg13g2_o21ai_1, and at 2.04 beside sg13g2_nor2b_1 as well, which agrees with the overhangs above.

VDDR track and pins
~~~~~~~~~~~~~~~~~~~

VDDR runs mid-row on Metal2 because the block's power grid drops via stacks onto the Metal1 rails, where a Metal2 wire would short to them. The track exists only inside ovrgen cells. A full-row Metal2 rail would leave some kit pins without an access point (Design review of the architecture, R3). Pin A of sg13g2_and2_1 has Metal1 only from y 0.405 to 0.96. A Via1 there must be centred at 0.48 or below to keep its Metal2 pad 0.21 from the track, but at 0.505 or above to keep its Metal1 pad M1.b (0.18) from the VSS rail. The low pins of sg13g2_and2_2, and3_1, and3_2, a21o_1, nor2b_2 and tielo are the same. In a block, VDDR therefore runs on Metal3, the horizontal layer above, directly over our track, with a Via2 into every VDDR cell and ties to the VDDR stripes.

Our signal pins reach y 1.61. The kit via Via1_XX has a 0.20 high Metal2 pad and a 0.21 high Metal1 pad, so centred at y 1.50 it stays inside the pin and its Metal2 ends 0.21 above the track. Note that the track is 0.40 wide, over the 0.39 width of M2.e, and a Metal2 wire running beside it for more than 1.0 needs 0.24.

Islands across a shared VSS rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A flipped VDDR cell in the row below has its island at y -1.59 to -0.39, 0.78 from ours. This is legal only because both islands are VDDR, where the same-net spacing NW.b (0.62) applies, and the kit deck treats them as one net only where metal joins them (Design review of the architecture, R1). No geometry avoids it, since 1.80 of clearance would leave 0.69 of island and a PMOS needs 0.77 (a 0.15 Activ with NW.c on both sides). A block always joins the islands through its VDDR grid, and it places VDDR cells in rows that share a VSS rail so that its routed DRC covers this case. The cells declare VDDR as a joined port. If signoff's abutment rows still report NW.b1, that item becomes a 'tool:' row with the kit deck run on two strapped rows standing in.

The Template probe of the same review records that in flat mode the unstrapped pair gave NW.b1 and the strapped pair was clean. In deep mode, which signoff uses for the front-end rules, an unstrapped pair of two instances of one cell was clean as well. An abutment pass of a cell with itself therefore says nothing about this case, and the strapped two-row run is still needed.
