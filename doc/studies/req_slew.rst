REQ edge rate and the matching margin
=====================================

In each wrapper REQ drives two different gates. SBD_PC (``sbd_pc_1``) raises PC, which starts the ADD3 evaluation and so the path to the latch D pins. MDelay (``sbd_mdelay4_1``) starts the matched delay to CK. The two gates switch at different input voltages, so a slow REQ edge starts them at different times, and the matching margin (REQ to CK minus REQ to D) moves with the REQ transition time. This note measures by how much, and which end of the permitted range is the worse one.

Past PC and Z the two paths no longer see REQ. SBD_PC's output inverter makes its own PC edge, and MDelay's chain makes its own CK edge, so the change of (REQ to Z) - (REQ to PC) is the whole change of the margin.

Method
------

``benches/req_slew.py`` runs the schematics of both cells with the kit's models at tt (1.20 V, 25 C) and ss (1.08 V, 125 C).

- Edge decks. One REQ net drives REQ of SBD_PC and A of MDelay. REQ is a straight ramp of 18.6 ps or 1.263 ns from 20% to 80%, the ends of the characterisation grid. ACK is held at 0. RN rises at 200 ps with REQ low, so PC starts at 0, and REQ rises at 1 ns. PC and Z each carry 20 fF. Delays are taken from REQ at 50% to PC and to Z at 50%, and the deck also measures MDelay's inner stage (N2 rise to N3 rise).
- Threshold decks. Each input is swept by ``.dc`` in 1 mV steps from the state in which it acts in the protocol, and its threshold is the input voltage at which the output crosses half the supply. For REQ of SBD_PC, PC is held at 0 by a nodeset before the sweep, because the cell holds state. MDelay's A is read both at N1 (the first stage) and at Z.

We also ran the edge deck at 50, 100, 200, 400 and 800 ps at both corners to see the trend between the two ends, calling ``edge_deck`` and the bench's ``run`` for each transition time.

The figures below are from the run of 2026-12-19 on the redrawn cells. SBD_PC now has REQ and PC next to Y in the NMOS stack, 0.74 um stack devices and a 0.30 um holding pull-up. MDelay has 0.56 um inverter PMOS and a new last stage.

Results
-------

.. list-table:: REQ rising, 20 fF on PC and Z
   :header-rows: 1

   * - Corner
     - REQ 20-80%
     - REQ to PC (ps)
     - REQ to Z (ps)
     - Z - PC (ps)
     - N2 to N3 (ps)
   * - tt
     - 18.6 ps
     - 152.9
     - 362.7
     - 209.7
     - 68.9
   * - tt
     - 1.263 ns
     - 335.9
     - 746.9
     - 411.0
     - 93.0
   * - ss
     - 18.6 ps
     - 242.0
     - 582.0
     - 340.0
     - 111.3
   * - ss
     - 1.263 ns
     - 510.7
     - 1040.9
     - 530.2
     - 131.6

Between the fast and the slow edge, (REQ to Z) - (REQ to PC) grows by 201.3 ps at tt and by 190.2 ps at ss. It grows with every step of the transition time (tt: 209.7, 212.6, 218.4, 227.5, 251.8, 322.8 and 411.0 ps from 18.6 ps to 1.263 ns, ss: 340.0, 342.3, 348.2, 360.2, 381.0, 439.5 and 530.2 ps), so neither end hides a minimum in between.

.. list-table:: Switching thresholds (DC)
   :header-rows: 1

   * - Input, direction
     - Output
     - tt (V)
     - tt (of VDD)
     - ss (V)
     - ss (of VDD)
   * - SBD_PC REQ rising, ACK 0, RN 1, PC 0
     - PC rises
     - 0.533
     - 44.5%
     - 0.477
     - 44.2%
   * - SBD_PC ACK rising, REQ 1, RN 1
     - PC falls
     - 0.585
     - 48.7%
     - 0.527
     - 48.8%
   * - SBD_PC RN falling, REQ 1, ACK 0
     - PC falls
     - 0.580
     - 48.3%
     - 0.522
     - 48.4%
   * - MDelay A rising
     - N1 rises
     - 0.657
     - 54.8%
     - 0.592
     - 54.9%
   * - MDelay A rising
     - Z rises
     - 0.657
     - 54.8%
     - 0.593
     - 54.9%

MDelay holds no state, so its DC threshold is the same for A falling.

Discussion
----------

Two effects delay MDelay more than SBD_PC on a slow edge.

- MDelay's first stage is a NAND2 with both inputs on A, two series NMOS against two parallel PMOS, and switches at 54.8% of VDD at tt. SBD_PC's REQ gates a 0.74 um stack device against a 0.30 um holding pull-up (0.50 and 0.84 um before the redraw) and switches at 44.5% (51.1% before). The gap is 10.3% of VDD at tt and 10.6% at ss, against 3.6% before the redraw. On the 2.1 ns full ramp of the slow edge that alone is about 217 ps at tt.
- Every later stage also has A in its NMOS stack. While A is still rising, the chain ripples through partly open devices, so the inner stage grows from 68.9 to 93.0 ps at tt and from 111.3 to 131.6 ps at ss. In the trend it stays at its fast-edge value up to 200 ps at tt and up to 400 ps at ss.

The threshold estimate alone is a little more than the whole change measured on the edge decks (217 against 201.3 ps at tt, 224 against 190.2 ps at ss), so it gives the size of the effect rather than an exact split between the two. A slow REQ edge therefore widens the matching margin, and the fastest edge is still the worst case for T2. For the rule on the wrapper pins this gives:

- The matching row is run with the fastest REQ transition that the wrapper accepts (18.6 ps on the characterisation grid), since the margin is smallest there.
- The margin sets no maximum REQ transition, since it grows by 190 to 201 ps up to 1.263 ns. The maximum is set by MDelay instead. Its reset edge needs A within 96.6 ps (finding F1 of the review of the first two cells), and A now carries that ``max_transition`` in Liberty. Between 18.6 and 100 ps the margin grows by about 9 ps at tt and 8 ps at ss (209.7 to 218.4 ps and 340.0 to 348.2 ps in the trend above).

Not covered
-----------

- Schematics only, with 20 fF on PC and Z. The wrapper's routed loads and the extracted cells will shift the numbers, and the matching row on routed loads is where the margin itself is gated.
- Only the rising REQ edge was run. The falling edge resets MDelay and reaches SBD_ACK, and belongs to the handshake bench.
- The D path past PC (ADD3, the latch setup) was not simulated. It sees REQ only through PC, whose edge SBD_PC makes itself.
