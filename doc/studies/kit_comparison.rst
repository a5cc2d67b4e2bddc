Our cells beside kit-cell composites
====================================

The kit has no C-element and no matched delay, so a wrapper built only from kit cells would make SBD_PC and MDelay out of several standard gates. This note compares each of our cells with such a composite at schematic level, at the same input edge and load, so that the datasheets can state what the custom cells give in delay, output edge and energy.

.. list-table:: Composites
   :header-rows: 1
   :widths: 15 55 10 20

   * - Cell
     - Kit composite
     - Our sites
     - Kit sites
   * - ``sbd_pc_1``
     - ``sg13g2_inv_1`` (ACK to ACKN), ``sg13g2_and2_1`` (ACKN and RN to EN), ``sg13g2_o21ai_1`` (A1 on REQ, A2 on PC, B1 on EN, output Y) and ``sg13g2_inv_1`` (Y to PC)
     - 10
     - 3 + 5 + 5 + 3 = 16
   * - ``sbd_mdelay4_1``
     - four stages, each an ``sg13g2_nand2_1`` followed by an ``sg13g2_inv_1``. Pin A of the NAND takes the previous stage and pin B takes A of the cell, and stage 1 has both pins on A.
     - 21
     - 4 x (4 + 3) = 28

The late input of each MDelay stage goes to pin A of ``sg13g2_nand2_1`` because that transistor sits next to the output, as the stage input does in our own stage.

Method
------

``benches/kit_compare.py`` holds one table (``STUDIES``) with each cell, its composite as kit cells and their connections, and its arcs. It reads our schematic from ``cells/<cell>/<cell>.cdl`` at run time, converted with ``simulation_form``, and the kit cells from ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice``. The composite becomes a subcircuit ``kit_<cell>`` with the same ports as our cell. Only the port names of our CDL are used, so the script follows the netlists as they are redrawn. Site counts are computed from ``SIZE`` in the kit LEF and in our committed ``lef/<cell>.lef`` (0.48 um sites, 3.78 um rows).

Each cell, arc and corner is one ngspice deck that holds both versions.

- Every input has one ideal source that drives both versions. Each version has its own VDD source and 10 fF on its output.
- The measured edge is a straight ramp of 96.6 ps from 20% to 80% (161 ps rail to rail) that starts at 1 ns.
- Corners are tt (``mos_tt``, 1.20 V, 25 C) and ss (``mos_ss``, 1.08 V, 125 C), with the kit's ``.spiceinit`` and one thread per run.
- Delay is taken from the input at 50% to the output at 50%. Transition is the output's 20% to 80% time, the kit's own thresholds.
- Energy is VDD times the charge that the version's own VDD source delivers from 1 ns to 3.5 ns, the same window for both versions. This charge includes the short-circuit current, the internal nodes and the 10 fF load when the output rises. It excludes the charge that the input sources deliver into the gates of either version, and leakage adds less than 0.01 fJ over the window.

SBD_PC holds state, so every run starts from a clear. RN is at 0 from the start to 200 ps, where the DC operating point is unique with PC at 0 in both versions, and then rises. For REQ to PC rise, REQ and ACK stay low and PC stays at 0 until REQ rises. For ACK to PC fall and RN to PC fall, REQ is high from the start, so PC sets in both versions once RN rises, and the measured edge at 1 ns clears it. MDelay holds no state and starts from its operating point with A at its start level.

Each deck also measures the output at 1 ns and at 3.5 ns. A run stops with the cell, arc and corner named if either version's output is more than 10% of VDD away from the expected rail at either time, or if a measurement is missing or garbled, or a delay, transition or energy is not positive.

Results
-------

We ran ``.venv/bin/python -m benches.kit_compare`` on 2026-12-19 with the CDLs committed at ``b78c955`` and unchanged since (``md5sum`` 397fa5d831ca7289c3d1177359f998dc for ``sbd_pc_1.cdl`` and 1e507b52e8b3e5ae4ea0b98782ed0331 for ``sbd_mdelay4_1.cdl``). These are the redrawn cells, and the datasheet sections written with ``--write-datasheets`` on the same CDLs give the same ratios. The figures hold for these CDLs only, and a new run of the script rewrites the sections in the datasheets.

.. list-table:: Ours against the kit composite, 96.6 ps input, 10 fF
   :header-rows: 1

   * - Cell
     - Arc
     - Corner
     - Delay ours (ps)
     - Delay kit (ps)
     - Ratio
     - Transition ours (ps)
     - Transition kit (ps)
     - Ratio
     - Energy ours (fJ)
     - Energy kit (fJ)
     - Ratio
   * - ``sbd_pc_1``
     - REQ to PC rise
     - tt
     - 149.8
     - 153.7
     - 0.97
     - 66.1
     - 63.7
     - 1.04
     - 22.5
     - 25.4
     - 0.89
   * - ``sbd_pc_1``
     - REQ to PC rise
     - ss
     - 222.1
     - 231.1
     - 0.96
     - 102.5
     - 98.7
     - 1.04
     - 18.2
     - 20.6
     - 0.89
   * - ``sbd_pc_1``
     - ACK to PC fall
     - tt
     - 181.0
     - 204.2
     - 0.89
     - 52.7
     - 52.1
     - 1.01
     - 14.3
     - 19.9
     - 0.72
   * - ``sbd_pc_1``
     - ACK to PC fall
     - ss
     - 271.2
     - 307.2
     - 0.88
     - 85.2
     - 84.3
     - 1.01
     - 11.5
     - 15.8
     - 0.72
   * - ``sbd_pc_1``
     - RN to PC fall
     - tt
     - 159.2
     - 193.4
     - 0.82
     - 51.8
     - 52.1
     - 1.00
     - 13.0
     - 20.8
     - 0.63
   * - ``sbd_pc_1``
     - RN to PC fall
     - ss
     - 229.8
     - 283.9
     - 0.81
     - 83.8
     - 84.3
     - 0.99
     - 10.5
     - 16.5
     - 0.64
   * - ``sbd_mdelay4_1``
     - A to Z rise
     - tt
     - 368.7
     - 359.6
     - 1.03
     - 57.9
     - 51.6
     - 1.12
     - 28.9
     - 36.5
     - 0.79
   * - ``sbd_mdelay4_1``
     - A to Z rise
     - ss
     - 571.1
     - 551.9
     - 1.03
     - 91.2
     - 80.2
     - 1.14
     - 23.6
     - 29.9
     - 0.79
   * - ``sbd_mdelay4_1``
     - A to Z fall
     - tt
     - 89.3
     - 113.7
     - 0.79
     - 27.8
     - 40.7
     - 0.68
     - 32.0
     - 49.7
     - 0.64
   * - ``sbd_mdelay4_1``
     - A to Z fall
     - ss
     - 123.5
     - 160.4
     - 0.77
     - 44.3
     - 66.3
     - 0.67
     - 25.6
     - 39.7
     - 0.64

The composite's REQ to PC rise (153.7 ps at tt and 231.1 ps at ss) agrees with the 154 ps and 232 ps behind finding G1 of the design review, which were measured in separate decks.

- SBD_PC raises PC 3% (tt) and 4% (ss) sooner than the composite. While our cell waits, RN and ACKN hold the stack nodes N1 and N2 low, so REQ, next to Y, discharges Y alone through 0.74 um devices at the minimum length. In ``sg13g2_o21ai_1`` the node between A1 and B1 sits at 0.78 V (tt) behind B1 and is discharged by A1 at 0.15 um length together with Y. Our Y finishes its fall more slowly through its three series NMOS (57 ps against 45 ps from 80% to 20%, tt), and this makes the PC transition 4% longer, although both output inverters are 0.74/1.12 um.
- SBD_PC lowers PC 11% to 12% sooner from ACK and 18% to 19% sooner from RN. Our clear path has three stages from ACK and two from RN, while the composite passes ACK through ``sg13g2_inv_1`` and both inputs through the two stages of ``sg13g2_and2_1`` before the ``sg13g2_o21ai_1`` and the output inverter. The gain is smaller than the stage count suggests because a single 0.60 um PMOS (on ACKN or on RN) raises Y and also charges the stack through the NMOS that are still on. N1 and N2 reach about 0.8 V when ACK clears and N1 alone when RN clears. Y rises in 63 ps (ACK) and 59 ps (RN) from 20% to 80% at tt, against 28 ps from the 1.12 um B1 PMOS of ``sg13g2_o21ai_1``.
- SBD_PC draws less energy on every arc, 11% less on REQ to PC rise, 28% less on ACK to PC fall and 36% to 37% less on RN to PC fall. On the set edge both versions charge PC and its 10 fF, and our feedback gates on PC (0.74 um NMOS and 0.30 um PMOS) are smaller than A2 of ``sg13g2_o21ai_1`` (3.34 fF in the kit Liberty at tt). On the clearing edges the composite also switches EN and the internal node of ``sg13g2_and2_1``, while our cell charges the stack nodes named above.
- MDelay's triggering edge is 3% slower than the composite, with a rise transition 12% (tt) and 14% (ss) longer, and it takes 21% less energy. Z rises through two 0.56 um PMOS, the same width as the 1.12 um PMOS of ``sg13g2_inv_1``, but it also carries the drains of 1.24 um of output NMOS against 0.74 um. The inner inverters (0.42/0.56 um) and NAND devices (0.50 um) are smaller than the kit's 0.74/1.12 um, so less charge goes into N1 to N3.
- MDelay's reset edge is 21% (tt) and 23% (ss) faster, with a transition 32% to 33% shorter, and it takes 36% less energy. The two 0.75 um A PMOS raise N4B directly and the 1.24 um of output NMOS pull Z down, against the 1.12 um B PMOS of the last ``sg13g2_nand2_1`` and the 0.74 um NMOS of ``sg13g2_inv_1``. The smaller inner stages again draw less charge.
- Our cells take 6 sites fewer than the composite for SBD_PC (10 against 16) and 7 fewer for MDelay (21 against 28).

Independent check
-----------------

We checked the delays of one ratio against the kit's own Liberty and one energy figure against a C·V² sum. Both checks would catch a factor of 2, and the delay check also a swapped edge.

Delay of the composite, REQ to PC rise. We looked up the kit's Liberty (``sg13g2_stdcell_typ_1p20V_25C.lib`` and ``sg13g2_stdcell_slow_1p08V_125C.lib``) with the bilinear lookup of ``sbd/datasheet.py``, cell by cell along the path. The ``sg13g2_o21ai_1`` arc from A1 has one unconditional table.

.. list-table:: Kit Liberty along REQ to PC rise
   :header-rows: 1

   * - Step
     - Input transition
     - Load
     - tt (ps)
     - ss (ps)
   * - ``sg13g2_o21ai_1`` A1 to Y fall
     - 96.6 ps
     - A of ``sg13g2_inv_1`` (2.87 fF tt, 2.70 fF ss)
     - 81.8
     - 116.8
   * - ``sg13g2_inv_1`` A to Y rise
     - the fall transition above (45.1 ps tt, 65.3 ps ss)
     - 10 fF and A2 of ``sg13g2_o21ai_1`` (13.34 fF tt, 13.14 fF ss)
     - 66.9
     - 104.1
   * - Sum
     -
     -
     - 148.7
     - 220.9
   * - Study
     -
     -
     - 153.7
     - 231.1

The Liberty sum is 3.3% (tt) and 4.4% (ss) below the study, and the inverter's Liberty rise transition (65.5 ps tt, 98.6 ps ss) is within 3% of the study's 63.7 ps and 98.7 ps. The opposite edges (``sg13g2_o21ai_1`` rise, then ``sg13g2_inv_1`` fall) sum to 180.3 ps and 262.9 ps, 17% and 14% above the study, so a swapped edge would stand out. Our own Liberty (``lib/sg13g2_sbd_tt_1p20V_25C.lib`` and ``lib/sg13g2_sbd_ss_1p08V_125C.lib``) has REQ to PC rise at 145.5 ps (tt) and 216.3 ps (ss) at the same edge and load. Over the Liberty sum this gives a ratio of 0.98 at both corners, against 0.97 (tt) and 0.96 (ss) from the study. Note that our Liberty is characterised on the extracted netlist while the study is at schematic level. Our Liberty lies 2.9% (tt) and 2.6% (ss) below our study figure, close to the 3.3% and 4.4% by which the kit's Liberty sum lies below the composite, where both sides are schematic.

Energy of our MDelay, triggering edge. As A rises, the stage outputs N1, N2 and N3 and the output Z rise and draw their charge from VDD, while the NAND outputs fall and the stack nodes stay near VSS. We ran ``.op`` on the schematic of ``sbd_mdelay4_1`` with 10 fF on Z, once with A low and once with A high, and printed the PSP operating-point capacitances of every device (``@n.<device>[cgg]`` and the like). Each rising node takes cgg + cgsol + cgdol of every gate on it and cjd + cgdol of every drain on it, as the mean of the two operating points, and Z also takes its 10 fF.

.. list-table:: Rising nodes, triggering edge
   :header-rows: 1

   * - Node
     - tt (fF)
     - ss (fF)
   * - N1
     - 2.317
     - 2.307
   * - N2
     - 2.317
     - 2.307
   * - N3
     - 2.317
     - 2.307
   * - Z
     - 2.079 + 10
     - 2.182 + 10
   * - Sum C
     - 19.029
     - 19.103
   * - C·VDD²
     - 27.4 fJ
     - 22.3 fJ
   * - Study
     - 28.9 fJ
     - 23.6 fJ

The estimate is 5% (tt) and 6% (ss) below the study. C·V² leaves out the short-circuit current and counts each gate-drain overlap at a single swing, although its two ends move in opposite directions. Half of C·V², or the charge of both versions' supplies, would be a factor of 2 off.

Not covered
-----------

- Schematics only. The composite's routing between cells and the parasitics of our own layout are left out.
- The two versions present different input capacitances to the ideal sources, and the energy of the gate that would drive them is not counted.
- One input transition and one load. The other Liberty arcs of SBD_PC (ACK to PC rise and RN to PC rise) are not compared.
