Row template
============

Every cell of ``sg13g2_sbd`` is drawn on the row of the kit's ``sg13g2_stdcell``, so that it abuts a kit cell on either side, in either order and either flip. The origin is the lower left corner of the cell, the VSS rail runs along the bottom edge and the VDD rail along the top edge. The layout scripts take every number below from ``tech/rules.toml``. This note states them for the reader.

Row and site
------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Row height
     - 3.78 um, which holds nine 0.42 um Metal1 tracks
   * - Site
     - ``CoreSite``, 0.48 x 3.78 um
   * - Cell width
     - a whole number of sites
   * - Boundary
     - ``prBoundary`` rectangle from (0, 0) to (width, 3.78 um)
   * - Supply
     - 1.2 V
   * - Devices
     - thin-oxide ``sg13_lv_nmos`` and ``sg13_lv_pmos`` only

No ``DigiBnd`` layer is drawn, so the general rule values of the kit apply everywhere in the cell.

Rails, wells and implant
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Layer
     - Extent
   * - Metal1 rails
     - 0.44 um wide, full width, centred on the top edge (VDD) and the bottom edge (VSS)
   * - NWell
     - y = 1.75 um to 4.17 um, from 0.24 um left of the cell to 0.24 um right of it
   * - pSD over the PMOS region
     - y = 1.76 um to 3.60 um, 0.07 um past both sides
   * - pSD over the substrate tap
     - y = -0.18 um to 0.18 um, 0.07 um past both sides

These edges are exactly those of the kit's cells (we compared them with ``sg13g2_inv_1`` in the kit's GDS). The reason is abutment. Where our cell meets a kit cell, a step in NWell or pSD between the two would make a notch in the merged shape. With equal edges the merged NWell and pSD are plain strips along the row.

Taps
----

Every cell ties its own wells, so no tap cell is placed and the kit's latch-up distances are met inside each cell.

- A p+ strip lies under the VSS rail and an n+ strip under the VDD rail.
- Each strip is Activ 0.30 um tall, centred on its rail, and runs the full width of the cell.
- Each strip has one contact per site to its rail.

Pins
----

- Signal pins are on Metal1, like the rails, with the label on the pin purpose.
- Each pin offers at least two via landings on the track grid, which is 0.48 um in x and 0.42 um in y.
- The tunable buffer's VREF enters on a Metal2 pin of its own and never on a rail.

Device rows and wiring
----------------------

The drawing helpers (``sbd/draw.py``) place every transistor in one of two rows and wire it on three horizontal tracks between them. The positions below are derived from the rule table when a cell is drawn, so a change in the table moves them.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Item
     - Value
     - Set by
   * - NMOS row
     - Activ from y = 0.48 um, fingers up to 0.50 um wide
     - pSD.j from the tap implant
   * - PMOS row
     - Activ up to y = 3.30 um, fingers up to 0.93 um wide
     - pSD.i below the pSD edge
   * - Wiring tracks L, M, H
     - y = 1.26, 1.68 and 2.10 um, on the 0.42 um routing grid
     - M1.b and Cnt.e from the widest fingers
   * - Gate to diffusion column
     - 0.365 um
     - a via pad beside a Metal1 strap (V1.c, M1.b)
   * - Diffusion break
     - 0.51 um between contact columns
     - Act.b and Cnt.c
   * - Pin columns
     - moved right onto the 0.48 um grid
     - the router's vertical tracks

Gates of one column are common to both rows. Each contact column carries a vertical Metal1 strap, and a net that must cross a strap runs on Metal2 along one of the three tracks, with Via1 at both ends. Such Metal2 is short and horizontal, and the LEF reports it as an obstruction. Input pins are vertical Metal1 bars 0.21 um wide over two tracks, and output pins are the full-height strap of the output column, widened in the same way. Where an input net runs along the cell on Metal2 (A of MDelay), that Metal2 is drawn as a pin shape too, so that the cell's own Via1 does not take the landing of a pin track. A test counts the via landings of every signal pin in the committed LEF and requires two.
