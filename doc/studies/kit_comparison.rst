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
     - 17
     - 3 + 5 + 5 + 3 = 16
   * - ``sbd_mdelay4_1``
     - four stages, each an ``sg13g2_nand2_1`` followed by an ``sg13g2_inv_1``. Pin A of the NAND takes the previous stage and pin B takes A of the cell, and stage 1 has both pins on A.
     - 31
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

We ran ``.venv/bin/python -m benches.kit_compare --write-datasheets`` on 2026-12-19 at commit ``4761eea``, with the CDLs as committed there (``md5sum`` 53c64fd781dfce1f810fc9b14b46b42e for ``sbd_pc_1.cdl`` and 6110b438cf0a82928423e059446be831 for ``sbd_mdelay4_1.cdl``). Both netlists are being redrawn, so these figures hold for those CDLs only, and a new run of the script rewrites the sections in the datasheets.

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
     - 206.3
     - 153.7
     - 1.34
     - 69.6
     - 63.7
     - 1.09
     - 23.0
     - 25.4
     - 0.91
   * - ``sbd_pc_1``
     - REQ to PC rise
     - ss
     - 320.6
     - 231.1
     - 1.39
     - 109.5
     - 98.7
     - 1.11
     - 18.6
     - 20.6
     - 0.91
   * - ``sbd_pc_1``
     - ACK to PC fall
     - tt
     - 161.9
     - 204.2
     - 0.79
     - 53.9
     - 52.1
     - 1.04
     - 10.6
     - 19.9
     - 0.53
   * - ``sbd_pc_1``
     - ACK to PC fall
     - ss
     - 241.5
     - 307.2
     - 0.79
     - 88.6
     - 84.3
     - 1.05
     - 8.4
     - 15.8
     - 0.53
   * - ``sbd_pc_1``
     - RN to PC fall
     - tt
     - 131.7
     - 193.4
     - 0.68
     - 53.3
     - 52.1
     - 1.02
     - 9.5
     - 20.8
     - 0.46
   * - ``sbd_pc_1``
     - RN to PC fall
     - ss
     - 189.6
     - 283.9
     - 0.67
     - 87.5
     - 84.3
     - 1.04
     - 7.5
     - 16.5
     - 0.46
   * - ``sbd_mdelay4_1``
     - A to Z rise
     - tt
     - 372.7
     - 359.6
     - 1.04
     - 55.9
     - 51.6
     - 1.08
     - 30.0
     - 36.5
     - 0.82
   * - ``sbd_mdelay4_1``
     - A to Z rise
     - ss
     - 580.5
     - 551.9
     - 1.05
     - 90.1
     - 80.2
     - 1.12
     - 24.5
     - 29.9
     - 0.82
   * - ``sbd_mdelay4_1``
     - A to Z fall
     - tt
     - 85.6
     - 113.7
     - 0.75
     - 25.7
     - 40.7
     - 0.63
     - 32.6
     - 49.7
     - 0.66
   * - ``sbd_mdelay4_1``
     - A to Z fall
     - ss
     - 118.8
     - 160.4
     - 0.74
     - 40.4
     - 66.3
     - 0.61
     - 26.0
     - 39.7
     - 0.65

The composite's REQ to PC rise (153.7 ps at tt and 231.1 ps at ss) agrees with the 154 ps and 232 ps measured for the same composite in an earlier session.

- SBD_PC raises PC 34% (tt) to 39% (ss) later than the composite. Our set path pulls Y down through three series NMOS of 0.50 um (RN, ACKN and REQ) and drives PC with two PMOS fingers of 0.56 um. The ``sg13g2_o21ai_1`` has two series NMOS of 0.74 um, and the output ``sg13g2_inv_1`` has a 1.12 um PMOS.
- SBD_PC lowers PC in 21% less time from ACK and 32% to 33% less from RN. Its clear path has two or three stages, while the composite passes ACK through ``sg13g2_inv_1`` and RN through ``sg13g2_and2_1`` before the ``sg13g2_o21ai_1`` and the output inverter.
- SBD_PC draws less energy on every arc, about half on the clearing arcs, because the composite also switches EN and the internal node of ``sg13g2_and2_1``, and ACKN as well when ACK rises.
- MDelay's triggering edge is 4% to 5% slower than the composite and takes 18% less energy. Its reset edge is 25% faster with a transition 37% to 39% shorter, which is the skewed last stage at work. It costs three sites more.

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

The Liberty sum is 3.3% (tt) and 4.4% (ss) below the study, and the inverter's Liberty rise transition (65.5 ps tt, 98.6 ps ss) is within 3% of the study's 63.7 ps and 98.7 ps. The opposite edges (``sg13g2_o21ai_1`` rise, then ``sg13g2_inv_1`` fall) sum to 180.3 ps and 262.9 ps, 17% and 14% above the study, so a swapped edge would stand out. Our own Liberty (``lib/``, characterised on the extracted netlist) has REQ to PC rise at 203.7 ps and 320.9 ps. Over the Liberty sum this gives a ratio of 1.37 (tt) and 1.45 (ss), against 1.34 and 1.39 from the study.

Energy of our MDelay, triggering edge. As A rises, the stage outputs N1, N2 and N3 and the output Z rise and draw their charge from VDD, while the NAND outputs and stack nodes fall. We ran ``.op`` on the schematic of ``sbd_mdelay4_1`` with 10 fF on Z, once with A low and once with A high, and printed the PSP operating-point capacitances of every device (``@n.<device>[cgg]`` and the like). Each rising node takes cgg + cgsol + cgdol of every gate on it and cjd + cgdol of every drain on it, as the mean of the two operating points, and Z also takes its 10 fF.

.. list-table:: Rising nodes, triggering edge
   :header-rows: 1

   * - Node
     - tt (fF)
     - ss (fF)
   * - N1
     - 2.38
     - 2.37
   * - N2
     - 2.38
     - 2.37
   * - N3
     - 2.40
     - 2.39
   * - Z
     - 2.43 + 10
     - 2.55 + 10
   * - Sum C
     - 19.59
     - 19.69
   * - C·VDD²
     - 28.2 fJ
     - 23.0 fJ
   * - Study
     - 30.0 fJ
     - 24.5 fJ

The estimate is 6% below the study at both corners, and the rest is short-circuit current, which C·V² leaves out. Half of C·V², or the charge of both versions' supplies, would be a factor of 2 off.

Not covered
-----------

- Schematics only. The composite's routing between cells and the parasitics of our own layout are left out.
- The two versions present different input capacitances to the ideal sources, and the energy of the gate that would drive them is not counted.
- One input transition and one load. The other Liberty arcs of SBD_PC (ACK to PC rise and RN to PC rise) are not compared.
