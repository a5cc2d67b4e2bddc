Routing tracks of the block
===========================

Our cells have their pins on x = k x 0.48 um, the CoreSite width, as the kit's cells do. The technology LEF gives the vertical layers (Metal2, Metal4) a 0.48 um pitch and the horizontal ones (Metal1, Metal3, Metal5) 0.42 um. The platform's track file (``$FLOW_HOME/platforms/ihp-sg13g2/make_tracks.tcl``) swaps the two. It puts Metal2 tracks every 0.42 um in x and Metal1 and Metal3 tracks every 0.48 um in y, so a pin column meets a Metal2 track only every 3.36 um (seven sites). ``flow/tracks.tcl`` follows the technology LEF instead, and ``make block`` passes it to the flow. This note compares the routed block with each of the two files.

Method
------

We ran the block flow on 2026-12-19 with the flow files of commit ``6ab82f6``, once per track file, each in a clean folder of its own. The first two runs started from the working tree a few minutes before that commit, and the repeats below ran after it. Both runs use the same netlist (``md5sum`` ea90c7a7c2f07940b5dae27866a30fd9) and ``OR_SEED = 1`` from ``flow/config.mk``. For each folder ``F`` and track file ``T``:

.. code-block:: sh

   .venv/bin/python -m sbd.block --lef build/lef --out F/sbd_adder12.v
   make -C F -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk FLOW_FILES=$PWD/flow \
       VIEWS=$PWD/build BLOCK_NETLIST=$PWD/F/sbd_adder12.v TRACKS=T NUM_CORES=3 finish

The runs were ``build/helper_tracks/ours`` (``T`` = ``flow/tracks.tcl``) and ``build/helper_tracks/platform`` (``T`` = the platform's file). We repeated both in ``ours_repeat`` and ``platform_repeat``. Each repeat wrote the same ``6_final.def`` as its first run, line for line, so the routing figures below hold for both runs of each file. Only the times differ between repeats.

Vias, pins and wire length come from ``sbd/routing.py`` on each ``results/ihp-sg13g2/sbd_adder12/base/6_final.def``, given the kit's cell LEF and ``build/lef/*.lef``:

.. code-block:: sh

   .venv/bin/python -m sbd.routing F/results/ihp-sg13g2/sbd_adder12/base/6_final.def \
       --lef $FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef \
       --lef build/lef/sbd_pc_1.lef --lef build/lef/sbd_mdelay4_1.lef

- Signal nets are the NETS entries without ``USE POWER`` or ``USE GROUND``. SPECIALNETS (the power grid) are skipped.
- Wire length is the centre line between successive points of every ROUTED and NEW path, by layer. Point extensions, RECT patches and VIRTUAL joins add no length. On both DEFs the totals agree with the router's own log within its 1 um rounding, and the via counts are equal.
- A via is off track when its x misses the x tracks of the vertical layer it joins, or its y misses the y tracks of the horizontal layer, as the DEF's TRACKS statements give them. Metal1 is horizontal and the layers alternate up to TopMetal2.
- A pin is reached by a via when the via's centre lies in one of the pin's shapes on a layer that the via joins. Cell pins are placed from their LEF, block pins from the DEF.

OpenROAD's DEF writer puts RECT patches in routes (both DEFs here have them) and MASK only on layers with more than one mask. It writes no VIRTUAL points. The reader takes all three.

The router's violations and iterations and the route step time are taken from ``logs/ihp-sg13g2/sbd_adder12/base/5_2_route.log`` and its ``.json``. The wall time is that of the whole ``make ... finish``, taken around the command.

Results
-------

.. list-table:: Block sbd_adder12 routed with each track file
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - ``ours``
     - ``platform``
   * - Signal vias, all
     - 62
     - 63
   * - Signal vias off track
     - 0
     - 17
   * - Metal1-Metal2 vias, off track of all
     - 0 of 34
     - 14 of 32
   * - Metal2-Metal3 vias, off track of all
     - 0 of 28
     - 3 of 31
   * - Cell pins reached by a via
     - 32 of 32
     - 32 of 32
   * - Pins reached by an off-track via
     - 0
     - 14
   * - Metal2 wire (um)
     - 171.96
     - 148.32
   * - Metal3 wire (um)
     - 316.08
     - 355.23
   * - Wire in all (um)
     - 488.04
     - 503.55
   * - Router violations after the first iteration
     - 0
     - 3
   * - Router violations at the end
     - 0
     - 0
   * - Router iterations
     - 1
     - 2
   * - Pin access points generated
     - 140
     - 263
   * - Unique instances in pin access
     - 6
     - 11
   * - Route step (s), first run and repeat
     - 4.6, 2.9
     - 8.0, 7.5
   * - Flow wall time (s), first run and repeat
     - 105.4, 76.8
     - 101.2, 85.5

No other layer carries signal wire in either run. Each block has 46 signal pins, 32 on cells and 14 on the block edge, and no block pin is reached by a via in either run. In the ``platform`` run, 8 of the 17 off-track vias miss both tracks, 5 miss only the Metal1 track and 4 only the Metal2 track. The pins they reach are ACK of all four ``sbd_pc_1``, A of all four ``sbd_mdelay4_1``, REQ and RN of two ``sbd_pc_1`` and A of two ``sg13g2_buf_4``.

Discussion
----------

- With our track file every via of the block lands on the tracks of both layers it joins, and every cell pin is reached on track. With the platform's file, 14 of the 32 cell pins are reached only by an off-track via, and these include the kit's own buffer.
- The pin access figures show why. With 0.48 um tracks every placed copy of a cell sees the same tracks, and the router finds 6 unique instances, one for each pair of cell and orientation in the block. With 0.42 um Metal2 tracks the pattern repeats only every 3.36 um, so the 5 pairs of the ``platform`` run become 11 unique instances, and the router generates 263 access points against 140.
- The router had no violation to repair with our tracks. With the platform's file it found 3 after the first iteration and cleared them in a second one. Both blocks end with no violations, and the route step took 7.5 to 8.0 s against 2.9 to 4.6 s.
- The platform run has 3.2% more wire (503.55 against 488.04 um), but this is not a routing result alone. The pin placer puts block pins on the tracks, so the block pins, and after them the cells, sit at other places in the two runs (the ``platform`` run also has 53 fill cells against 54), so the difference mixes placement and routing.
- The wall time of the whole flow shows no difference between the files. It changed by 16 and 29 s between repeats of the same run while other work ran on the machine, and in the first runs the steps' own elapsed times add up to only 25 s (``ours``) and 28 s (``platform``) of it.

Not covered
-----------

- One block of 12 cells, at one seed. No larger block and no other seed were run.
- Placement was not held fixed. Routing one placement with both files was not run, so the wire length difference is not split between placement and routing.
- An off-track via is no rule fault in itself. Only the router's own check was read, and the kit's KLayout DRC was not run on either block.
