============================================
maple_ring testbench run times
============================================

1 Tune testbench
================

The tune testbench runs one transient per Vctrl point, 0.3 to 0.9 V by 0.1 V. Each point first
runs 20 ns with a 5 ps maximum step. A point with fewer than 9 rising edges of TP0-TN0 in that run
is run again, long enough for about 9 periods and at most 90 ns, unless it has fewer than 2, in
which case its period is over 10 ns or the ring has stopped. At tt on the final sizes every point
is live, and the 0.3 and 0.4 V points are run again.

The runs below were made on commit 1f9370c (design file of attempt 5) on the 8-core machine, with
one ngspice process on one thread per run, and with doc/studies/extracted_tune.py unless the table
says otherwise. The ring's own netlist is its schematic in every run, because its layout is not
drawn yet. "Extracted" means that maple_delay, maple_bias and maple_interp are the netlists of
``signoff extract`` (build/extracted/, wiring capacitance only). Other single-thread runs shared the
machine, which is why the two schematic runs differ.

.. list-table::
   :header-rows: 1

   * - Run
     - Netlist
     - Solver
     - Wall time (s)
   * - ``signoff sim signoff/maple_ring.toml tune --schematic --corner tt``
     - schematic
     - sparse (ngspice default)
     - 164
   * - extracted_tune.py tt --schematic
     - schematic
     - sparse
     - 201
   * - extracted_tune.py tt --schematic --klu
     - schematic
     - KLU
     - 202
   * - extracted_tune.py tt --klu
     - extracted
     - KLU
     - 394
   * - extracted_tune.py tt
     - extracted
     - sparse
     - stopped unfinished after 31 min of CPU time

A single 20 ns transient at Vctrl 0.6 V took 14.6 s on the schematic and 383 s on the extracted
cells with the sparse solver, and 27 s with KLU. The two solvers gave the same period (2.17521 ns)
and supply current (2.47544 mA) on the extracted cells to the printed digits. The slow case comes
from maple_interp alone: signoff's extraction holds the body of every rppd unit as a floating net
tied to ground through 1e15 ohm with its coupling capacitors, and with those nets removed the same
transient ran as fast as the schematic. The extracted benches of the next steps will therefore set
``.options klu``.

2 Figures after extraction
==========================

The tune figures at tt from the extracted run with KLU are given below beside the schematic run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted cells
   * - period_min_ns
     - 1.166
     - 1.474
   * - period_max_ns
     - 3.289
     - 4.216
   * - dead_points
     - 0
     - 0
   * - bin_nom_ps
     - 19.41
     - 24.72
   * - vctrl_op_v
     - 0.524
     - 0.662
   * - idd_op_ma
     - 2.01
     - 2.86

The ring still tunes through 1.98 ns with every point live, but it is about 27 % slower at equal
control voltage, so its current at the operating point rises to 2.86 mA, over the 2.5 mA limit of
the current row. Replacing one cell at a time at Vctrl 0.6 V (period 1.708 ns on the schematic)
gave 1.762 ns with the extracted maple_delay, 1.708 ns with the extracted maple_bias and 2.122 ns
with the extracted maple_interp. The interpolator's wiring (about 42 fF a cell, against 40 fF of
sampler load a stage) is therefore the first thing the next layout step must cut.

3 CI
====

.ci/run on a clean clone of commit 1f9370c, with an empty HOME and limited to 2 cores by taskset,
took 19 min 40 s in all. Of that, pytest took 237 s and ``signoff run`` ran the 7 tune runs in
897 s, with DRC, LVS, extraction and the tap_short fault beside them.

4 Budget
========

The plan of the design review allowed 90 s per tune run. The schematic run takes about twice that
and the run on extracted cells, with KLU, four times, mostly because the slow points at 0.3 and
0.4 V are run again for up to 90 ns. With 7 corners, a tune run on the extracted ring costs about
46 core-minutes, about 23 minutes on 2 cores, before any density or Monte Carlo run. The next steps
must therefore shorten the tune points (a first run near 9 periods of the expected period from the
design file's tuning slope, in place of a fixed 20 ns and a rerun) and set their counts from these
figures before the density bench is added.
