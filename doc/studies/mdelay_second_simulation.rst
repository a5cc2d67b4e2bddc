MDelay: second simulation of the bench figures
==============================================

The ``mdelay_edges`` bench drives A of ``sbd_mdelay4_1`` with a straight ramp (50 ps from 20% to 80%) and loads Z with 20 fF. It prints the triggering delay (``trigger_ps``, A rise to Z rise), the reset delay (``reset_ps``, A fall to Z fall) and the triggering delay of the third stage (``stage_ps``, N2 rise to N3 rise), all at 50% of the supply. The ``mdelay_reset_ratio`` row bounds ``reset_ps / stage_ps`` at 1.5.

Sign-off runs the deck, but nothing in sign-off checks that the deck measures the right edges. We therefore rebuild each figure from the stages simulated one at a time and compare.

Method
------

``benches/mdelay_stages.py`` reads the chain from the cell's CDL (the stage subcircuit, the number of stages and the devices of the last stage) and runs five ngspice decks at one corner. The first runs ``benches/mdelay_edges.sp`` unchanged on the schematic, with the kit's models, the corner's supply and temperature, and the CDL in front of the deck's body. The other four simulate a stage alone:

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - Deck
     - Circuit
     - Delay
   * - first
     - one stage with both inputs on a 50 ps ramp, loaded by a second stage whose output drives a third
     - A rise to O rise
   * - inner
     - one stage with A at VDD and I on a 50 ps ramp, loaded as above
     - I rise to O rise
   * - last
     - the last stage of the cell (its NAND and output inverter) with A at VDD, I on a 50 ps ramp, 20 fF on Z
     - I rise to Z rise
   * - reset
     - the last stage with I at VDD, A falling on a 50 ps ramp, 20 fF on Z
     - A fall to Z fall

The triggering delay of an N-stage chain is then estimated as

   first + (N - 2) x inner + last

which is N times the inner stage delay with two corrections, (first - inner) for the first stage and (last - inner) for the last stage. ``stage_ps`` is compared with the inner stage, and ``reset_ps`` with the last stage resetting alone. The script takes the load and the ramp time from the bench deck, so the two cannot drift apart. It fails when any estimate is more than 15% away from the bench figure. A factor of two in a figure, or a swapped edge (the reset delay is a fifth of the triggering delay), falls far outside that.

Results
-------

We ran ``python -m benches.mdelay_stages --corner tt`` and ``--corner ss`` on the schematic of ``sbd_mdelay4_1`` (N = 4) as redrawn on 2026-12-19, with a 0.56 um inverter PMOS and the last stage of its datasheet.

.. list-table:: Stages alone
   :header-rows: 1

   * - Corner
     - first (ps)
     - inner (ps)
     - last (ps)
     - first correction (ps)
     - last correction (ps)
   * - tt
     - 83.4
     - 73.8
     - 160.3
     - +9.6
     - +86.5
   * - ss
     - 122.4
     - 108.7
     - 248.1
     - +13.7
     - +139.4

.. list-table:: Estimate against the bench
   :header-rows: 1

   * - Corner
     - Figure
     - Stages (ps)
     - Bench (ps)
     - Difference
   * - tt
     - ``trigger_ps``
     - 391.2
     - 376.5
     - +3.9%
   * - tt
     - ``stage_ps``
     - 73.8
     - 68.9
     - +7.0%
   * - tt
     - ``reset_ps``
     - 85.8
     - 86.7
     - -1.0%
   * - ss
     - ``trigger_ps``
     - 588.0
     - 595.3
     - -1.2%
   * - ss
     - ``stage_ps``
     - 108.7
     - 111.3
     - -2.3%
   * - ss
     - ``reset_ps``
     - 125.9
     - 127.3
     - -1.1%

The inner stage alone is slower than in the chain at tt because its input ramp (50 ps) is slower than the edge that the previous stage makes inside the chain. The last stage is the largest term, because its NAND drives an output inverter with 2.4 um of gate and the inverter drives the 20 fF load.

The test ``tests/test_benches_mdelay.py`` runs the same comparison at tt on every landing (about 5 s).

Not covered
-----------

- The stages alone are simulated on the schematic only. The extracted netlist is flat, so a stage cannot be cut out of it. ``signoff sim signoff/sg13g2_sbd.toml mdelay_edges``, which runs the deck on the extracted netlist, gave 406.9, 84.4 and 79.8 ps at tt and 651.5, 124.4 and 130.7 ps at ss (trigger, reset, stage) in the sign-off run of 2026-12-19, with ratios of 1.06 and 0.95.
- The comparison does not cover other loads or input ramps than the bench's.
