Second simulations of figures that sign-off does not repeat
===========================================================

Sign-off simulates every Liberty table again at one grid point and at any sharp bend, and it runs our benches itself. Two kinds of figure that we report are not simulated again by it. The datasheet delays are read between grid points, and the REQ falling energy of ``sbd_pc_1`` is noted by sign-off as not simulated, since no allowed input sequence shows it. Each is compared once with a direct ngspice run on the netlist that ``signoff extract`` writes, at tt (1.20 V, 25 C). The MDelay bench figures have their own comparison in the study of the MDelay stages.

Both comparisons are pytest tests and run in every ``make check``, after ``make views``.

.. list-table::
   :header-rows: 1
   :widths: 30 20 15 15 20

   * - Figure
     - Test
     - Liberty or datasheet
     - Direct run
     - Bound
   * - ``sbd_mdelay4_1`` A to Z rise, 96.6 ps input, 10 fF
     - ``tests/test_datasheet_point.py``
     - 395.2 ps
     - 399.0 ps
     - within 5%
   * - ``sbd_mdelay4_1`` A to Z fall, 96.6 ps input, 10 fF
     - ``tests/test_datasheet_point.py``
     - 85.2 ps
     - 87.2 ps
     - within 5%
   * - ``sbd_pc_1`` REQ falling energy, 96.6 ps input, greatest over the states
     - ``tests/test_passive_energy.py``
     - 1.34 fJ
     - 1.31 fJ
     - within 10%

The datasheet point lies on the last point of MDelay's slew index (96.6 ps) and between two load points (1 and 23.4 fF), so the first two rows test the load interpolation as well as the tables. The Liberty values are 1.0% (rise) and 2.3% (fall) below the direct run. The direct run also requires the rise to be more than twice the fall, which a swapped edge would break. The rise is 4.6 times the fall.

For the energy, the direct run sets each state in which REQ can fall without moving PC (RN and ACK each at 0 and 1, with PC held high in the state RN = 1, ACK = 0), integrates the supply current over 1 ns from the start of the edge and subtracts the charge of the quiet nanosecond before it. The three states with PC low give 1.29 to 1.31 fJ, the greatest in the state RN = 0, ACK = 0, and the state with PC held high gives 0.65 fJ. The characteriser takes its window and its leakage differently, so the two are not expected to agree exactly. Liberty is 2.2% above the direct run.

The values above are from the run of 2026-12-19 on the redrawn cells, with the views rebuilt from them and the slew index of MDelay ending at 96.6 ps. Both tests pass.
