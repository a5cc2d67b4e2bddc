Slew and capacitance limits of the routed adder
===============================================

In ``sbd_adder12`` each ADD3 wrapper has a kit ``sg13g2_buf_4`` that drives the wrapper's REQ net. That net reaches pin REQ of ``sbd_pc_1`` and pin A of ``sbd_mdelay4_1``. Pin A carries a Liberty ``max_transition`` of 96.6 ps (finding F1 of the review of the first two cells), so every net that reaches an A pin must meet it at ss. ``sbd/sta.py`` checks this limit and every other slew and capacitance limit of the routed block at each corner. We compared its worst slew once with ngspice.

The check
---------

For each corner the check writes a Tcl script into its work folder and runs OpenSTA 3.1.0 (``sta -no_init -exit``) on it. The script reads the kit's Liberty and ours, the routed netlist, the SPEF (``read_spef``) and the SDC, in that order. It then runs ``report_check_types -max_slew`` and ``report_check_types -max_capacitance`` with ``-verbose`` and a ``-max_count`` above the number of pins, so that every pin with a limit is listed. OpenSTA has no per-pin limit query in Tcl, so the script turns each verbose record into one line of its own (kind, pin, net, edge, limit, value, slack, verdict), and the Python side reads those lines. The limits are the ones OpenSTA applies: Liberty pin limits, the library defaults (OpenSTA gives ``default_max_transition`` and ``default_max_capacitance`` to outputs only) and SDC limits. The routed SDC sets none.

The units are switched to ps and fF only after the SDC is read, because OpenSTA takes the SDC's numbers in the units in force when it reads them.

The check prints the worst slack of each kind at each corner with its pin, net and edge, lists every violation, and exits 1 on any negative slack. It also exits 1, naming the cause, when the check cannot be trusted:

- ``sta`` is not on the PATH, exits non-zero, or an input file is missing,
- the report is missing, is for another corner, has other units, or stops before its last line,
- a kind's section is missing, repeated or empty, or a line cannot be read,
- a slack differs from the limit minus the value by more than 1 fs or 1 aF, or its verdict disagrees with its sign,
- the worst slack that OpenSTA gives (``sta::max_slew_check_slack``, ``sta::max_capacitance_check_slack``) is not the least slack of the listed pins,
- ``report_parasitic_annotation`` finds any unannotated or partially unannotated driver,
- OpenSTA prints any warning or error.

Every warning fails, because each one we met means that an input was not applied. A cell without Liberty becomes a black box (warning 198) and its pins drop out of the check. A SPEF net or pin that does not match the netlist (warnings 1650 and 1652) leaves that net without parasitics. A Tcl error stops the script while ``sta`` still exits 0, which the missing last line catches.

The command for the routed block, which ``make timing`` runs, is:

.. code-block:: text

   .venv/bin/python -m sbd.sta \
     --netlist build/block/results/ihp-sg13g2/sbd_adder12/base/6_final.v \
     --spef build/block/results/ihp-sg13g2/sbd_adder12/base/6_final.spef \
     --sdc build/block/results/ihp-sg13g2/sbd_adder12/base/6_final.sdc --top sbd_adder12 \
     --corner tt=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib,build/lib/sg13g2_sbd_tt_1p20V_25C.lib \
     --corner ss=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib,build/lib/sg13g2_sbd_ss_1p08V_125C.lib \
     --work build/block/sta

Results
-------

We ran the command above on 2026-12-19 with ``build/block_snapshot/results/ihp-sg13g2/sbd_adder12/base`` in place of ``build/block/...`` and ``--work build/helper_sta/sta``. The snapshot is a copy of the flow's results for the block (``6_final.spef`` md5 27c664061c3718109250b3f9afdcfff3, ``6_final.v`` ec739efa4153222f7ce9d12c3c124267), and our Liberty files were those of ``build/lib`` at the time (md5 4b5e4874c918a5f844b690e5235344e9 for tt, 88df5f9ad01e065c3b75b71f53f2fe3c for ss). The block test (``pytest -m block tests/test_sta.py``) passed on the later ``make block`` run in ``build/block``, whose netlist and SDC are identical to the snapshot's and whose SPEF differs only in its date line.

.. list-table:: Worst slack of each kind, no violation at either corner
   :header-rows: 1

   * - Corner
     - Kind
     - Pins checked
     - Worst slack
     - Value
     - Limit
     - Pin (net, edge)
   * - tt
     - max_transition
     - 30
     - 64.92 ps
     - 31.68 ps
     - 96.60 ps
     - ``add3_3_mdelay/A`` (``add3_3_req``, rise)
   * - tt
     - max_capacitance
     - 18
     - 164.26 fF
     - 15.74 fF
     - 180.00 fF
     - ``add3_0_mdelay/Z`` (``add3_0_ck``, rise)
   * - ss
     - max_transition
     - 30
     - 47.82 ps
     - 48.78 ps
     - 96.60 ps
     - ``add3_3_mdelay/A`` (``add3_3_req``, rise)
   * - ss
     - max_capacitance
     - 18
     - 164.26 fF
     - 15.74 fF
     - 180.00 fF
     - ``add3_0_mdelay/Z`` (``add3_0_ck``, rise)

The four A pins have the least slew slack at both corners and lie within 0.2 ps of each other. The net ``add3_3_req`` carries 13.8 fF at ss (14.2 fF at tt), of which 11.1 fF (11.5 fF) is the Liberty capacitance of pin A and 1.0 fF is wire.

Comparison with ngspice
-----------------------

``benches/block_slew.py`` takes one routed net, here ``add3_3_req``, the net of least slew slack at ss. It asks OpenSTA for the slews on the net's pins and on the buffer's input, and for the net's total capacitance, with the same reading steps as the check. It then runs three ngspice decks per corner with the kit's ``mos_tt`` (1.20 V, 25 C) or ``mos_ss`` (1.08 V, 125 C) models, a copy of the kit's ``.spiceinit`` beside each deck and one thread.

- Table deck. The kit's ``sg13g2_buf_4`` from ``sg13g2_stdcell.spice`` alone, at the first point of its Liberty slew tables (18.6 ps input, 1 fF), against the kit Liberty's own value. Nothing of ours is in this deck.
- Lumped deck. The same buffer on one capacitor equal to the net's total capacitance in OpenSTA, with OpenSTA's input slew.
- Net deck. The buffer drives the net's RC from the SPEF, coupling capacitors grounded as OpenSTA grounds them, into ``build/extracted/sbd_pc_1.spice`` and ``build/extracted/sbd_mdelay4_1.spice``. ACK is held low and RN high (RN rises at 200 ps, so PC starts at 0), and PC and Z each carry 10 fF, the block's ``set_load``.

The buffer's input is a straight ramp with OpenSTA's slew at ``add3_3_req_buffer/A`` for each edge, rising at 1 ns and falling at 3 ns, and each deck measures its own input to confirm it within 1%. Both Liberty files at each corner give 20% and 80% for both edges with ``slew_derate_from_library`` 1, and the bench reads these values and refuses files that differ. Every slew below is the time between 20% and 80% of the supply.

.. code-block:: text

   PDK=ihp-sg13g2 .venv/bin/python -m benches.block_slew --net add3_3_req \
     --block build/block_snapshot/results/ihp-sg13g2/sbd_adder12/base --work build/helper_sta/block_slew

The decks are in ``build/helper_sta/block_slew/<deck>_<corner>/deck.sp`` (for example ``net_add3_3_req_ss``), and each names the bench that generated it in its title line. The figures below are from that run on 2026-12-19, with the snapshot and the extracted cells of ``build/extracted`` at the time (md5 1c00b171e60168cbcfe4c0d1d812a35e for ``sbd_pc_1.spice``, fa0f6537b9c2be29cd3a4d9518bed61f for ``sbd_mdelay4_1.spice``), under ngspice-45.

.. list-table:: Slew at ``add3_3_mdelay/A``, the limited pin
   :header-rows: 1

   * - Corner
     - Edge
     - Input at buffer A (ps)
     - OpenSTA (ps)
     - ngspice (ps)
     - ngspice / OpenSTA
   * - tt
     - rise
     - 36.67
     - 31.68
     - 27.32
     - 0.862
   * - tt
     - fall
     - 29.18
     - 25.72
     - 22.87
     - 0.889
   * - ss
     - rise
     - 56.60
     - 48.78
     - 41.44
     - 0.850
   * - ss
     - fall
     - 45.83
     - 40.25
     - 35.10
     - 0.872

.. list-table:: Where the difference arises, ngspice over the reference
   :header-rows: 1

   * - Corner
     - Edge
     - Table deck against the kit Liberty
     - Lumped deck against OpenSTA
     - Net deck against OpenSTA
   * - tt
     - rise
     - 15.85 / 19.16 = 0.827
     - 27.72 / 31.68 = 0.875
     - 0.862
   * - tt
     - fall
     - 13.45 / 16.42 = 0.819
     - 23.19 / 25.72 = 0.902
     - 0.889
   * - ss
     - rise
     - 24.95 / 30.35 = 0.822
     - 42.52 / 48.78 = 0.872
     - 0.850
   * - ss
     - fall
     - 20.80 / 25.50 = 0.816
     - 36.18 / 40.24 = 0.899
     - 0.872

Discussion
----------

ngspice gives 11 to 15% less slew than OpenSTA at pin A, on both edges and at both corners. Most of this is between the kit's buffer netlist and the kit's Liberty. At the Liberty's own first table point, with no net and no cell of ours, the netlist gives 18% less, and on the net's lumped capacitance 10 to 13% less. The kit's netlist is a schematic netlist. We did not find out how the kit's Liberty was made, so we leave the cause of this gap open. Our part is small. The extracted cells and the routed RC lower the slew by a further 1.4 to 3.0% against the lumped capacitor (41.44 against 42.52 ps at ss rise), so the cells' inputs take a little less charge than their Liberty pin capacitance. Along the net the slew grows by 0.1 to 0.2 ps in ngspice, and OpenSTA gives the same slew at the driver and both loads.

The comparison is tight enough for its purpose. The bench fails when a ratio is more than 20% from 1, so a factor of 2 (a ratio of 0.5 or 2) fails. It also fails when the rise and fall ratios of one pin are more than 0.06 apart. The kit buffer's rise slew is about 21% above its fall slew, so a swapped edge at ss would give ratios of 41.44 / 40.25 = 1.03 and 35.10 / 48.78 = 0.72, 0.31 apart, where the measured ones are 0.022 apart.

OpenSTA is the larger figure, so the check is on the safe side here. At ss the worst A pin sees 48.8 ps in OpenSTA and 41.4 ps in ngspice, against the 96.6 ps limit.

Not covered
-----------

- Only ``add3_3_req`` was simulated. The other three REQ nets are within 0.2 ps of it in OpenSTA.
- The buffer's input is a straight ramp. OpenSTA's input slew comes from the SDC's driving cell on port ``req`` and the ``req`` net, whose waveform is not straight.
- The check covers maximum slew and maximum capacitance only. Fanout limits, minimum limits and path timing against the SDC's virtual clock are not reported.
- The gap between the kit's buffer netlist and its Liberty was measured at one table point per corner and not followed further.
