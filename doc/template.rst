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

The drawing helpers (``sbd/draw.py``) place every transistor in one of two rows, with one poly column for the NMOS and the PMOS gate of each input. The positions below are derived from the rule table when a cell is drawn, so a change in the table moves them.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Item
     - Value
     - Set by
   * - NMOS row
     - Activ from y = 0.48 um, fingers up to 0.74 um wide
     - pSD.j from the tap implant, the kit's ``_1`` cells
   * - PMOS row
     - Activ up to y = 3.30 um, fingers up to 1.12 um wide
     - pSD.i below the pSD edge, the kit's ``_1`` cells
   * - Gate to contacted diffusion
     - 0.255 um, a gate pitch of 0.51 um
     - Gat.a, Cnt.f, Cnt.a
   * - Gate to shared diffusion
     - 0.155 um, a gate pitch of 0.31 um
     - Gat.a, Gat.b
   * - Diffusion break
     - 0.51 um between contact columns
     - Act.b, Cnt.c
   * - Cell edge to the first contact column
     - 0.26 um
     - pSD.c with the pSD overhang
   * - Pin columns
     - moved right onto the 0.48 um grid
     - the router's vertical tracks

Series devices share an uncontacted diffusion, and a contact column is drawn only where a net leaves the stack. Neighbouring devices on one net share a diffusion. A column that is contacted on either row sets the contacted pitch. Where two devices of one diffusion differ in width, the step is kept Gat.d clear of the narrower device's gate, and the contacts lie inside the narrower device.

Cells are wired in Metal1 and poly only, as 83 of the kit's 84 cells are, so that Metal2 is left to the router. ``sbd/build.py`` refuses a cell that draws Metal2 outside a pin shape and names the cell. The tunable buffer's VREF will be the one Metal2 pin. Each contact column carries a Metal1 strap over its contacts, and the strap is run up or down only as far as its net needs. Horizontal wires run between the rows on the 0.42 um tracks (y = 1.26, 1.68 and 2.10 um) or at heights that each cell script derives from the rule table. A net that must cross another net's strap crosses under it in poly, often in the gate that it drives, with a contact on each side. Where a strap stands beside a gate, the gate's contact pad is moved along the row (by 0.085 to 0.115 um) to clear it.

Input pins are vertical Metal1 bars 0.21 um wide over two tracks, each on a 0.48 um grid column. An output pin is the full strap of its column at 0.21 um, and an input that feeds many gates inside the cell (A of MDelay) is a horizontal Metal1 bus 0.21 um high. A test counts the via landings of every signal pin in the committed LEF and requires two, and another finds no Metal2 or Via1 in it.
