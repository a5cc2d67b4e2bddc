Design review
=============

The architecture was reviewed before any design work by reviewers who had not worked on the plan and had only the requirements and the plan to go on. They worked concrete cases through it with the kit's models in ngspice (one of them in OpenROAD), and each finding below comes with the case that failed. Every finding led to a change of the plan, without easing any requirement.

The parts built so far are the row template, the rule table, the dense drawing helpers, SBD_PC, MDelay, the characteriser, the ``mdelay_edges`` bench and its fault, the comparison with kit cells, and the first routed block with its netlist compare and timing check. Where the covering part is not built yet, the last column names the part that will carry it and its item in the order of work.

Design review of the architecture
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - OpenROAD's ``remove_buffers`` deletes MDelay, whose Liberty function is a buffer. CK then follows REQ, the latches take precharged zeros and the wrapper deadlocks.
     - high
     - All instances of the block netlist are set dont_touch ahead of the first resizer step, and the flow runs without timing-driven placement, port buffering or timing repair. The block benches use the routed netlist with its SPEF.
     - ``make netlist`` (``sbd/netlist.py``) on every CI run, which finds the 12 generated instances in the routed netlist and nothing else. ``tests/test_netlist.py`` shows that a copy of the routed netlist with ``add3_2_mdelay`` removed fails. Signoff ``routed`` passes on the same block.
   * - D2
     - TSPC latch nodes float in ordinary idle time. A stored value was lost after 2.4 to 15 us at ss and after about 40 us at tt.
     - medium
     - The latch is made pseudo-static, with weak feedback holding each floating node.
     - ``latch_hold`` with the TSPC latch (item 4), and the 20 us stall of ``handshake`` with the wrapper's matching (item 6)
   * - D3
     - The margin was taken from PC, one loaded C-element after REQ. Measured from REQ it can be zero or negative, so D settles after CK and the wrapper hangs on the slowest vector.
     - medium
     - T2 and the ``matching`` figure are taken from REQ (REQ to CK, less the slowest REQ to D, less setup).
     - ``matching`` and the MDelay one-stage-short fault (item 6)
   * - D4
     - D to LACK arcs were not planned, although LACK falls when D precharges with CK high. ADD3 cannot be judged while its inputs move with PC high.
     - medium
     - D to LACK arcs with ``when`` conditions. ADD3 logic is checked only on vectors whose inputs change while PC is low, and ``add3_constraints`` checks its setup and hold.
     - Signoff ``liberty``, ``logic`` and ``arcs`` with the latch (item 4), ``add3_constraints`` with ADD3 (item 5)
   * - D5
     - Reset of a fast-reset chain takes about one stage delay for any length, so reset over triggering falls as 1/N. A limit of 0.25 failed a sound two-stage MD_PC, which gave 0.41 to 0.48.
     - high
     - Each MDelay and MD_PC cell must reset within 1.5 times the triggering delay of a single stage, both taken from one run.
     - ``mdelay_edges`` and the fast-reset-cut fault, built for MDelay. MD_PC joins the bench in item 6.
   * - D6
     - The ORFS platform's track file puts Metal2 on a 0.42 um pitch in x and Metal1 and Metal3 on 0.48 um in y, the transpose of the cells' pin grid.
     - low
     - The flow is given our own track file, with the vertical layers on a 0.48 um pitch in x and the horizontal ones on 0.42 um in y.
     - ``flow/tracks.tcl`` in ``make block``, and signoff ``routed``. The study of the routing tracks (``doc/studies/tracks.rst``, runs of 2026-12-19) found no off-track via with our file and 17 of 63 with the platform's.
   * - D7
     - With Din=Dout detection tied high, ACK still came late enough after Q settled that Q sampled at ACK was right, so ``handshake`` passed with the fault.
     - high
     - For each bit that changes, ``handshake`` also requires LACK to rise only after Q has crossed 90%. With the fault planted this figure is -28 ps at tt and -50 ps at ss.
     - ``handshake`` and the Din=Dout fault, with the wrapper's matching (item 6)
   * - D8
     - A node with no keeper lost only 0.2% (tt) and 1.8% (ss) of VDD in 1 us, so a 0.9 VDD limit would have seen the fault only where charge sharing did most of the work.
     - medium
     - The hold lasts 10 us after the worst charge-sharing vector, with a limit of 0.95 VDD. At ss the unkept node ended between 0.66 and 0.83 VDD and the kept one at 1.00 VDD.
     - ``add3_hold`` and the keeper-removed fault, with ADD3 (item 5)
   * - D9
     - A 2.507 ns CK edge with D and Q both 0 pushed Q up to 1.21 V (tt) and 0.60 V (ss), dropping LACK and passing a false 1, although the Liberty table still covered that slew.
     - medium
     - CK has a 0.5 ns ``max_transition``, where its index stops. The characteriser also runs the unchanged-data vector at that slew.
     - The characteriser's clock check, which runs every stored-value-kept state at the CK ``max_transition`` and stops the run if Q leaves its rail by more than 0.1 VDD (``tests/test_characterise_constraint.py``), and signoff ``arcs``. Both come into force with the TSPC latch (item 4).
   * - D10
     - Simulating the 2,000-transistor block at about 7 core-seconds per ns needs about 108 core-minutes for 136 pairs at two corners, and one ss run exceeds a bench time-out.
     - high
     - ``matching`` simulates one wrapper at a time, with its routed loads and the slowest vectors only. The ACK spread becomes a ``make report`` study, and CI runs four pairs at tt.
     - Budget table, with the times measured in each issue's closing note
   * - D11
     - The kit's 7 x 7 grid over about 42 arcs needs about 2,060 decks per corner, roughly 69 core-minutes for both corners, and the 4 x 4 constraint tables come on top.
     - high
     - Grids of 5 x 5 points cover only the block's range (up to 1.263 ns and 180 fF), with ``max_transition`` and ``max_capacitance`` at its edge. Constraints are scalar, and small cells share one deck for their loads.
     - Budget table, with the times measured in each issue's closing note, starting with this issue's characteriser
   * - D12
     - The budget left out the faults, although each one is planted in a copy and repeats its build and its check. A shorter MDelay with a new footprint would need a new place and route.
     - medium
     - The budget has a row for each fault. The MDelay that is one stage short keeps the pins and footprint of the original, so its fault redraws and extracts that cell only and reruns the matching row on the existing routed loads.
     - Budget table, with the times measured in each issue's closing note

The review also worked through the parts that held: the row template against the kit's cells and rules, the ADD3 and INC3 equations, the C-element join, reset, back-to-back cycles, TSPC hold against the precharge path, ADD3 area, OpenSTA reading a ``statetable`` C-element and OpenROAD accepting a virtual clock.

Second review of the plan
-------------------------

A second review of the plan raised three more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Status
   * - R1
     - Just-in-time D gives a false LACK. The stored S2 is 0 and the new S2 is 1 on the slowest path, the other bits unchanged. T2 lets CK rise one setup time and a small margin after D, while the D == Q comparator still shows the old equality for its own delay. CK and equal are both high, all four LACK are high, SBD_ACK can set before Q changes, and INC3 may evaluate a stale S2.
     - high
     - In T2 and the matching row, subtract the larger of the latch setup and the delay from D to the comparator going unequal. Check with the slowest vectors that LACK of a changing bit stays low until Q has changed.
     - The locked ``matching_margin`` row now has this definition. Not built yet. It comes with the TSPC latch and the matching row (items 4 and 6), and stands on the pending list as ``sg13g2_sbd:spec:matching_margin``.
   * - R2
     - No bench checks that MD_PC outlasts the precharge it stands in for (T3). If MD_PC triggers in 150 ps at ss while the S2 dynamic node needs 250 ps, and the environment answers ACK at once, PC rises on a partly charged node and a false 1 is latched. No row fails, because ``handshake`` holds REQ high for 20 us.
     - high
     - A gated row at both corners for the ADD3 wrappers and the INC3 chain with routed loads. PC falling to PCDONE, less the slowest precharge, must be greater than 0.
     - The locked ``precharge_margin`` row (D15). Not built yet. It comes with MD_PC (item 6), and stands on the pending list as ``sg13g2_sbd:spec:precharge_margin``.
   * - R3
     - The matching margin is gated at an unstated REQ slew. REQ starts MDelay and SBD_PC, two gates with different switching thresholds. At a 1.263 ns transition (about 1.95 ps per mV at 1.08 V) a 50 mV threshold difference moves the margin by about 97 ps, more than the target margin.
     - medium
     - State a maximum REQ transition at the wrapper and block pins, and gate the least margin over the fastest and slowest permitted REQ edges at both corners.
     - Wrong in sign for our cells. MDelay's A switches at 54.8% of VDD and SBD_PC's REQ at 44.5% (redrawn cells, run of 2026-12-19), and A also sits in every stage's NMOS stack, so a slow REQ delays CK more than PC. From an 18.6 ps to a 1.263 ns edge the margin grows by 201 ps at tt and 190 ps at ss (schematic, 20 fF loads, ``benches/req_slew.py``, the study of the REQ edge rate; 143 and 124 ps on the first layout). The fastest edge is the worst case. The maximum REQ transition is now set by MDelay A (96.6 ps, finding F1 below), and the locked ``matching_margin`` row runs both ends of the range (pending row ``sg13g2_sbd:spec:matching_margin`` until it exists).

Review of the first two cells
-----------------------------

The departures of the first two cells from the plan were reviewed by a reviewer who had no part in them and was given the statement of work, the plan, a note of the changes and the built views. The changes were the device rows and three wiring tracks of the drawing helpers, Metal2 inside cells, the fully static SBD_PC with RN to PC arcs, the four-stage MDelay and the per-corner Liberty names. The reviewer ran the extracted cells in ngspice at tt and ss, routed a 105-instance test block in OpenROAD at up to 88% utilization (every pin reached, no violation, clean in the kit's DRC) and ran the kit's DRC on it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The reset-edge limit of MDelay held only for a sharp A. A falling A of 157 ps (20-80%) gave a reset of 1.52 times one stage at tt, and 253 ps gave 1.57 at ss. At the Liberty ``max_transition`` of 1.263 ns the ratio was 2.10 at tt.
     - medium
     - A of ``sbd_mdelay4_1`` has a ``max_transition`` of 96.6 ps, its table index ends there, and ``mdelay_edges`` also runs A at that edge. The block must drive each REQ within it.
     - ``mdelay_reset_ratio_slow_edge`` (1.27 at tt, 1.11 at ss on the dense layout, sign-off run of 2026-12-19), the block timing check on the routed block (pending row ``brief:block:req_drive``, D13)
   * - F2
     - RN released 100 ps after REQ rises delays PC by 88 ps at tt, more than one MDelay stage, so the first result after reset can be latched before ADD3 has evaluated. Nothing checks the order.
     - low
     - RN must be released before REQ rises. A bench row and the Liberty or testbench check come with SBD_ACK, which shares the reset.
     - ``recovery_rising`` and ``removal_rising`` of RN against the rising REQ in the Liberty (76.4 and 206.5 ps at tt, 116.7 and 265.7 ps at ss), with ``$recovery`` and ``$removal`` in the model, and ``tests/test_constraint_views.py`` re-simulates both at each corner. Signoff refuses both types, because the cell stores on the falling REQ, so they stand on the pending list. The release of RN against the falling REQ, the edge that stores, is not characterised, and a release near that edge decides whether PC sets and can leave a runt on PC. SBD_ACK has the same pair against the rising LACK (392.6 and 46.3 ps at tt, 513.0 and 55.1 ps at ss), refused and pending for the same reason, and its release of RN against the falling LACK is not characterised either. No test of ours re-simulates the SBD_ACK pair.
   * - F3
     - Pin A of MDelay offered one via landing, because the cell's own Via1 and Metal2 covered the second track of the pin bar.
     - low
     - The Metal2 bus of A was drawn as a pin shape of A. Since the dense redraw (G1) the A bus is Metal1 and is itself the pin, and the cell has no Metal2.
     - ``tests/test_lef.py``, which counts the landings of every signal pin on the track grid and fails below two
   * - F4
     - A low pulse of 66 to 74 ps on A (tt) leaves the chain part-reset and gives early Z edges, and a REQ pulse of 170 ps or more latches PC high with no CK. The four-phase protocol rules both out, so only a glitch can cause them.
     - low
     - ``min_pulse_width`` on A and REQ in Liberty and ``$width`` checks in the models.
     - ``min_pulse_width`` high on REQ (107.9 ps at tt, 150.5 ps at ss), judged by signoff ``arcs``, and low and high on A (80.6 and 414.8 ps at tt, 117.1 and 659.3 ps at ss), which signoff does not simulate for a cell without state, so ``tests/test_constraint_views.py`` re-simulates them. Every check is taken with 1 fF on each output. The high pulse on A covers the REQ pulse that sets PC but gives no CK, since REQ drives A, at that load only. With 23.4 fF on Z a pulse of that width leaves Z short of a full level and does not cover it. Each model has the matching ``$width`` checks.

Among the cases that held were the bench itself (reproduced at 1.054 and 0.951), 20 fF on Z against routed CK wires of 2.3 to 8.1 fF, the complementary networks and power-up of SBD_PC, REQ rising right after ACK falls, Metal2 inside the cells against vertical routes and abutment, and OpenSTA reading both corner libraries.

Review of the change to dense drawing, REQ drive and the locked specification
-----------------------------------------------------------------------------

The change of plan to a dense template wired in Metal1 and poly, the rule for driving REQ and the locked specification went through one more review round, recorded with the plan. According to that record, one reviewer who had no part in the change read the statement of work and the changed plan, worked cases from the kit's Liberty tables and short schematic ngspice runs, and found the Metal1-only rule sound for ADD3, the latch and INC3. The rows D13 to D15 below restate its findings; we did not repeat its runs. The density finding G1 was measured on the committed layouts of the first two cells at 4761eea and in separate ngspice decks, and it is the reason for the change.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The first helpers drew a contacted diffusion column beside every gate, even inside a series stack, and crossed straps on Metal2. The gate pitch was 0.73 um against 0.51 to 0.53 um in the kit's ``sg13g2_o21ai_1`` and ``sg13g2_a21oi_1``. ``sbd_pc_1`` took 17 sites for 14 transistors and MDelay 31 sites, and Metal2 lay over 14 of 17 and 21 of 31 vertical tracks. The REQ to PC rise of ``sbd_pc_1`` was 1.34 times (tt) and 1.39 times (ss) that of the same function built from kit cells.
     - high
     - Series devices share an uncontacted diffusion, and a contact column is drawn only where a net leaves the stack. Neighbouring devices on one net share a diffusion, fingers go up to the kit's 0.74 and 1.12 um, and cells are wired in Metal1 and poly. SBD_PC has REQ and PC next to Y in a 0.74 um stack. It is now 10 sites at a 0.51 um gate pitch with a REQ to PC rise of 0.97 (tt) and 0.96 (ss) of the kit version, and MDelay is 21 sites.
     - ``tests/test_draw.py`` (uncontacted pitch and its rule, Metal2 outside a pin fails with the cell named, no library cell draws Metal2), ``tests/test_lef.py`` (two landings per pin, no Metal2 in the committed LEF), the kit comparison study (``benches/kit_compare.py``)
   * - D13
     - The 96.6 ps ``max_transition`` of MDelay A was gated nowhere, and the plan named only REQ. ``routed`` judges DRC and LVS alone and ORFS times at tt only. A REQ net of about 20 fF on ``sg13g2_buf_1`` rises in 90 ps at tt and 140 ps at ss. MD_PC's A is driven from PC through an inverter (129 ps at ss into 12 fF), and the MDelay of INC3 stage 0 sees the INC3 PC (155 ps at ss at 23.4 fF). Each added stage adds about 2 fF to A.
     - medium
     - Every net that reaches an A pin is driven to meet its ``max_transition``. The block timing check (``sbd/sta.py``) runs OpenSTA with the kit's and our Liberty at tt and ss on the routed SPEF and fails CI on any ``max_transition`` or ``max_capacitance`` violation. It runs after every place and route and again when a stage count changes.
     - ``make timing`` on every CI run. Each REQ net is driven by ``sg13g2_buf_4``, and the worst A pin sees 48.8 ps at ss (``doc/studies/block_timing.rst``, which also compares it with ngspice). The check runs again whenever the stage count changes, since CI rebuilds the block.
   * - D14
     - ``handshake`` needs a whole ADD3 wrapper with MD_PC, which comes two steps after the latch, so its locked rows would stay pending and the Din=Dout fault would have no row that passes without it.
     - medium
     - A latch-level row, ``latch_completion.lack_after_q_ps`` at least 0. For every changed bit, with D from a source at its latest and earliest allowed times, LACK rises after Q has crossed 90%. The Din=Dout fault binds to it when the latch lands and to ``handshake`` once the wrapper exists.
     - ``latch_completion`` and the Din=Dout fault, with the latch (item 4). Pending rows ``sg13g2_sbd:spec:latch_completion`` and ``brief:fault:din_dout_tied_high``.
   * - D15
     - (a) ``mdelay_edges`` divided the reset edge by an inner stage, which a two-stage MD_PC lacks. Divided by the skewed last stage, a chain whose second stage has its reset input cut gave 1.14 (tt) and 1.08 (ss), under the 1.5 limit. (b) No bench printed ``precharge_margin.margin_ps``, and T3 named ADD3 only, not the INC3 rails.
     - medium
     - (a) The denominator is the triggering delay of an unskewed stage driven by another stage of the same chain, and a chain of fewer than three stages is measured against a replica stage in the bench. (b) ``precharge_margin`` is a bench: PC falling at the gate pin to PCDONE rising, less the slowest precharge of every ADD3 output and INC3 rail, on routed loads, at tt and ss.
     - (a) ``mdelay_edges`` divides by the third stage of ``sbd_mdelay4_1``, driven by the second (1.06 at tt, 0.95 at ss, sign-off run of 2026-12-19). The replica stage and the cut two-stage case come with MD_PC (item 6, pending row ``brief:bench:mdelay_edges:md_pc``). (b) ``precharge_margin``, with item 6, pending row ``sg13g2_sbd:spec:precharge_margin``.
