============================================
maple_ring testbench run times
============================================

1 Tune testbench
================

Until commit 7209b64 the tune testbench ran one transient per Vctrl point, 0.3 to 0.9 V by 0.1 V,
and measured 4 periods after 3 settling periods. Each point first ran 20 ns with a 5 ps maximum
step. A point with fewer than 9 rising edges of TP0-TN0 in that run
was run again, long enough for about 9 periods and at most 90 ns, unless it had fewer than 2, in
which case its period is over 10 ns or the ring has stopped. At tt on the final sizes every point
was live, and the 0.3 and 0.4 V points were run again. Section 2 gives the run times of the
testbench as it is now.

The runs below were made on commit 1f9370c (design file of attempt 5) on the 8-core machine, with
one ngspice process on one thread per run, and with doc/studies/extracted_tune.py of commit
7209b64 (since replaced by ``maple tune``) unless the table says otherwise. The ring's own netlist is its schematic in every run, because its layout is not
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

The same two runs were repeated on commit 94b0244 (attempt 6 sizes and the second interpolator
layout): 219 s on the schematic with the sparse solver and 438 s on the extracted cells with KLU.

A single 20 ns transient at Vctrl 0.6 V took 14.6 s on the schematic and 383 s on the extracted
cells with the sparse solver, and 27 s with KLU. The two solvers gave the same period (2.17521 ns)
and supply current (2.47544 mA) on the extracted cells to the printed digits. The slow case comes
from maple_interp alone: signoff's extraction holds the body of every rppd unit as a floating net
tied to ground through 1e15 ohm with its coupling capacitors. A 2 ns transient with only the
extracted maple_interp took 28.1 s with those nets, 2.9 s with them removed and 1.9 s on the
schematic. The extracted benches of the next steps will therefore set ``.options klu``. The
single-transient figures of this section and of section 2 come from one-off runs of the same
standalone tune deck with one Vctrl point, whose small driver scripts were not kept.

2 Tune testbench with 8 measured periods
========================================

From commit 30af412 the testbench measures 8 periods after 3 settling periods, so a point needs
12 rising edges. The first point runs 30 ns, every later point 12.5 periods of the period seen
at the point before it (20 to 130 ns), and a point with too few edges is run again for 12.5 of
its own periods. The run times below are those of the runs of doc/studies/extracted_load.rst
(``maple tune``), with 7 or 8 runs at a time on the 8-core machine, so each is slower than a run
alone by the sharing of memory bandwidth.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Commit
     - Wall time a corner (s)
   * - schematic
     - 87fba98
     - 161 (ff_1v32) to 296 (ss_1v08), 212 at tt
   * - extracted cells, KLU
     - 30af412
     - 422 (ff_1v32) to 871 (ss_1v08), 599 at tt
   * - extracted cells and wiring estimate, KLU
     - 30af412
     - 409 (ff_1v32) to 1063 (ss_1v08), 704 at tt

Alone on the machine, the schematic run at tt took 164 s on commit 30af412, as long as the run
of section 1 with 4 measured periods: every point of that run except 0.3 V now needs only one
transient. The extracted runs are slowest at ss_1v08, whose slow points are run for up to 80 ns.

3 Mismatch probe
================

A probe sample is one 20 ns transient that records every tap pair from 12 ns on. With 8 samples
at a time on the 8-core machine, 40 samples took 3 min 25 s on the extracted cells (commit
0499b9d), about 40 s a sample, and about 15 s a sample on the schematic.

4 Figures after extraction
==========================

The tune figures at tt on the extracted cells (KLU) are given below beside the schematic, for the
two commits of section 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, 1f9370c
     - Extracted, 1f9370c
     - Schematic, 94b0244
     - Extracted, 94b0244
   * - period_min_ns
     - 1.166
     - 1.474
     - 1.152
     - 1.447
   * - period_max_ns
     - 3.289
     - 4.216
     - 3.358
     - 4.278
   * - dead_points
     - 0
     - 0
     - 0
     - 0
   * - bin_nom_ps
     - 19.41
     - 24.72
     - 19.42
     - 24.57
   * - vctrl_op_v
     - 0.524
     - 0.662
     - 0.527
     - 0.657
   * - idd_op_ma
     - 2.01
     - 2.86
     - 2.07
     - 2.90

The ring still tunes through 1.98 ns with every point live, but it is about 27 % slower at equal
control voltage, so its current at the operating point rises to 2.9 mA, over the 2.5 mA limit of
the current row. Replacing one cell at a time at VCTRL 0.6 V on commit 94b0244 (period 1.709 ns on
the schematic) gave 1.748 ns with the extracted maple_delay, 1.709 ns with the extracted maple_bias
and 2.123 ns with the extracted maple_interp. The second interpolator layout cut its wiring from
38.6 fF to 30.3 fF and evened the taps to within 3 %, but the ring only feels the capacitance to
VSS, and most of that sits in the heads of the rppd units (0.32 fF to VSS a head in the extraction,
two heads on every tap and middle node). With the heads alone and no wires the same transient ran
at 1.94 ns. The next step must therefore cut the capacitance to VSS of the strings, by a narrower
unit or fewer heads a string, and size the ring for the extracted load.

5 CI
====

.ci/run on a clean clone, with an empty HOME and limited to 2 cores by taskset, took 19 min 40 s
on commit 1f9370c and 17 min 21 s on commit 47b702d. On the latter, pytest took 275 s and
``signoff run`` ran the 7 tune runs in 720 s, with DRC, LVS, extraction and the tap_short fault
beside them, and ended SIGNOFF OPEN. With the tune bench of 8 measured periods, the run took
16 min 17 s on commit 85d818f: pytest took 304 s, and the specification rows of ``signoff run``
(the 7 tune runs on the schematic) 635 s against 720 s before. In the schematic runs of section 2
every point but the first needed a single transient. On the reworked cells (commit d6b4b57) the
run took 14 min 55 s: pytest took 250 s for 239 tests, and the specification rows 614 s.
With the counter-clock buffer, the supply testbench and the guard-ring check (commit de0d97e) the
run took 24 min 59 s: pytest took 542 s for 342 tests, the specification rows (7 tune and 7
supply runs on the schematic) 905 s, DRC of the four drawn cells 211 s, and the two faults 17 s.

6 Budget
========

The plan of the design review allowed 90 s per tune run. On the schematic the run now takes 161
to 296 s a corner, and on the extracted cells 422 to 871 s with KLU (section 2, 8 runs at a time).
The 7 corners on the extracted cells add up to 71 core-minutes, about 36 minutes on 2 cores,
before any density or Monte Carlo run. Once the ring is drawn, signoff runs the tune bench on its
extraction, so the ring's layout step must measure that run alone and set the tune counts from
it before the density bench is added. A 40-sample probe of the extracted cells costs about
27 core-minutes (section 3), which is the order of the lin_yield row's Monte Carlo.

7 Reworked cells
================

The attempts of doc/studies/rework.rst were run with the tune testbench at the 7 corners on the
composed extracted cells with the wiring estimate, 8 runs at a time on the 8-core machine (two
attempts side by side, 4 runs each, for attempts 1 and 2). A corner took 372 to 944 s for attempt
2 (ss_1v08 the longest, tt 586 s), about 70 core-minutes in all, as before the rework. Its
40-sample probe at ss_1v08 took 6 min 5 s with 4 samples at a time, about 37 s a sample.

``maple op`` needs 3 to 6 probe transients a corner to come within 0.2 % of 1.98 ns, each about
40 s on the extracted cells, so an operating point costs 2 to 4 core-minutes against the tune
testbench's 6 to 16.

8 Counter clock and supply
==========================

The supply testbench runs 2 to 4 transients of 17 ns a corner. ``signoff sim
signoff/maple_ring.toml supply --schematic --corner tt`` took 58 s for 4 runs on the schematic,
with other runs sharing the machine (the working tree just before commit c222992, whose record
was 10 ns, 11 ns from that commit on). ``make extracted-supply`` on commit c222992 took 5 min 23 s with 3 corners
at a time, 13.4 core-minutes for the 7 corners on the extracted cells, about 2 minutes a corner.
``make extracted-tune`` on the same commit, with the buffer in the ring, took 23 min 2 s with 4
corners at a time, 79 core-minutes, against the 70 of attempt 2 without it. The cut-bias test of
tests/test_tune_ring.py runs the 7 tune points of the schematic as 7 decks, 2 at a time, in 151 s.

9 Complementary cells
=====================

The runs of doc/studies/complementary.rst were chained on commit a3a8cef on the 8-core machine,
one thread an ngspice run; the times below are from the modification times of their outputs.

.. list-table::
   :header-rows: 1

   * - Run
     - At a time
     - Wall time
     - Per run
   * - ``maple tune`` on the extracted cells with the wiring estimate, 7 corners
     - 7
     - 9 min 30 s
     - 363 to 568 s a corner (ss_1v08 the longest), 51 core-minutes in all
   * - ``maple supply``, the same cells, 7 corners
     - 7
     - 1 min 50 s
     - under 110 s a corner
   * - ``maple op``, the same cells, 7 corners
     - 7
     - 2 min 33 s
     - under 153 s a corner
   * - ``maple probe`` at ss_1v08, 40 samples, the same cells
     - 7
     - 3 min 16 s
     - about 34 s a sample
   * - the crossings of architecture 8 (doc/studies/crossings.toml), the same cells
     - 5
     - 9 min 2 s
     -
   * - doc/studies/startup.py
     - 6
     - 8 min 8 s
     -
   * - doc/studies/keeper.py, 98 runs on the schematic
     - 6
     - 10 min 56 s
     - 11 to 131 s a run

``signoff run`` on commit d4f1b2c, with the 8 cores, took 2 min 46 s and ended SIGNOFF OPEN with
drc, lvs and pex PASS for the four drawn cells and both faults caught. .ci/run on a clean clone of
commit e3ca646, with an empty HOME and limited to 2 cores by taskset, took 18 min 33 s: pytest
took 7 min 48 s for 472 tests and 2 expected failures, the specification rows (7 tune and 7 supply
runs on the schematic) 607 s, DRC of the four drawn cells 139 s and the two faults 23 s.

The tune testbench on the complementary cells costs 51 core-minutes on the extracted cells against
the 79 of the source-coupled cells with the buffer (section 8): the faster ring needs fewer
nanoseconds of transient for the same number of periods.

10 Tune runs sized from the expected period
===========================================

From commit cde4a8b every transient of the tune testbench is sized from the period expected at
its point, so a point normally needs a single run. The 7 Vctrl points, the 5 ps maximum step and
the liveness rules are unchanged. The run lengths are set as follows.

.. list-table::
   :header-rows: 1

   * - Run
     - Length
   * - first point of the sweep
     - 12 periods of 1.3 times the period that the design file's tuning entry gives there,
       rounded up to a whole nanosecond (62 ns at 0.3 V on the design file of commit cde4a8b)
   * - every later point
     - 12 periods of the point before, taken from its first to its last rising edge of TP0-TN0
   * - a point after one with no period of at least 0.5 ns
     - as long as the first point
   * - a point with fewer than 12 rising edges
     - run again for 12.5 periods of the period seen
   * - any run
     - at most 130 ns

The liveness rule needs 12 rising crossings of TP0-TN0, for 3 settling and 8 measured periods.
After the kick the first comes about half a period in, and the 12th came 11.2 to 11.5 periods in at
every point of the runs below, so 12 periods leave half a period to spare. The period falls as
Vctrl rises, so 12 periods of the point before cover 12 of the point's own. The tuning entry gives
the tt period from 1.98 ns at its Vctrl and its slope of ln(period). At 0.3 V the composed
extracted cells run at 5.05 ns at ss_1v08 against 3.93 ns at tt, 1.29 times slower, which sets the
factor of 1.3. Above the entry's Vctrl the estimate is held at 1.98 ns, because the entry's slope
would fall far below the flattening curve there, so a deck of one fast point starts at 31 ns.
The fixed 30 ns first run and the 20 ns floor of section 2 are gone.

The table gives the wall time of ``PYTHONPATH=src taskset -c N python3 -m maple.cli tune
--extracted build/extracted --wiring estimate --corners C --jobs 1`` on the composed extracted
cells with the wiring estimate, two corners at a time, each pinned to its own core of the 8-core
machine while other jobs shared it. Before is commit e3ca646. After is the testbench of commit
cde4a8b, run on the tree of e3ca646 before the change was rebased onto 098d1dd. The extracted
cells of the two commits are the same, and the rendered decks differ only by a second ``.options
klu`` line. Every before run spent a first 30 ns transient at 0.3 V and ran that point again.
Every after run needed one transient a point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (s)
     - After (s)
     - Change
     - Transient before (ns)
     - Transient after (ns)
   * - tt
     - 428
     - 359
     - -16 %
     - 254
     - 207
   * - tt_1v08
     - 424
     - 356
     - -16 %
     - 276
     - 226
   * - tt_1v32
     - 384
     - 315
     - -18 %
     - 247
     - 194
   * - ss_1v08
     - 575
     - 450
     - -22 %
     - 346
     - 279
   * - ss_1v32
     - 411
     - 340
     - -17 %
     - 292
     - 233
   * - ff_1v08
     - 330
     - 277
     - -16 %
     - 222
     - 184
   * - ff_1v32
     - 373
     - 287
     - -23 %
     - 206
     - 161
   * - all 7
     - 2925 (48.7 core-minutes)
     - 2385 (39.8 core-minutes)
     - -18 %
     - 1844
     - 1483

The time falls less than the transient length, because each run also parses the deck, finds 7
initial solutions and writes and reads the records. The figures of the two runs agree as below.
Every point is live and CNT_CLK passes at every point in both, so dead_points and cnt_clk_fails
are 0 throughout. At the other four corners no figure moved by more than 0.02 % (period_max_ns at
ff_1v08), and vctrl_op_v and idd_op_ma moved by at most 0.01 % at any corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - period_min_ns, before and after
     - period_max_ns, before and after
     - bin_nom_ps, before and after
     - Largest change
   * - tt
     - 1.06193, 1.06193
     - 3.92802, 3.92812
     - 15.7906, 15.7906
     - 0.003 %
   * - ss_1v08
     - 1.68728, 1.68728
     - 5.05085, 5.05062
     - 25.2555, 25.2555
     - 0.005 %
   * - ff_1v32
     - 0.736441, 0.736439
     - 2.77902, 2.77970
     - 10.7943, 10.7943
     - 0.025 %

The period at 0.3 V moves most, because its settling periods are the longest. At ff_1v32 the first
periods after the kick run 11.6 %, 7.3 % and 3.3 % short, and the run that measures later reads
the longer period.

The drawn ring's extraction was run once at ss_1v08 with ``--wiring drawn`` in place of the
estimate, on the same core arrangement: 591 s on commit 098d1dd and 469 s with the sizing of commit
cde4a8b, with every figure within 0.005 %. Its period at 0.3 V is 5.20 ns, 3 % over the composed
cells, so the 62 ns first run held 11.9 of its periods and reached the 12th rising crossing at
59.6 ns. A ring another 4 % slower there would run its first point twice. The tuning entry should
therefore be read again on the drawn ring when that ring replaces the composed cells.

The supply testbench is not changed by commit cde4a8b. ``PYTHONPATH=src taskset -c N python3 -m
maple.cli supply --extracted build/extracted --wiring estimate --corners C --jobs 1`` on commit
e3ca646, one corner at a time on one core, took the times below. A transient costs 25 to 31 s
with its share of the run, and the search needs 2 to 4 of them a corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transients
     - Wall time (s)
   * - tt
     - 2
     - 62
   * - tt_1v08
     - 3
     - 87
   * - tt_1v32
     - 2
     - 59
   * - ss_1v08
     - 4
     - 109
   * - ss_1v32
     - 2
     - 72
   * - ff_1v08
     - 3
     - 79
   * - ff_1v32
     - 2
     - 51
   * - all 7
     - 18
     - 518 (8.6 core-minutes)

10.1 CI estimate
----------------

The estimate below adds the measured times to the counts of architecture section 8 for the benches
still to come. The tune and supply rows are the composed cells' times of this section, which
stand in for the drawn ring until its own runs are measured, and the drawn ring's ss_1v08 tune run
was 4 % slower. pytest is the whole suite on commit cde4a8b (``taskset -c 3,4 python3 -m pytest
-q``, 546 passed and 2 expected failures, with other jobs sharing the machine). The DRC, LVS, extraction and fault rebuilds of
``signoff run`` are taken as 4 min on 2 cores. The simulations are counted as core-minutes shared
evenly over the 2 cores, which holds because the longest run is under 8 minutes. Installs are not
counted.

.. list-table::
   :header-rows: 1

   * - Item
     - Runs
     - Per run on one core
     - Core-minutes
     - Minutes on 2 cores
   * - pytest, measured
     - 1
     - -
     - -
     - 10.1
   * - DRC, LVS, extraction and faults
     - -
     - -
     - -
     - 4.0
   * - tune, composed cells as stand-in
     - 7
     - 277 to 450 s
     - 39.8
     - 19.9
   * - supply, composed cells as stand-in
     - 7
     - 51 to 109 s
     - 8.6
     - 4.3
   * - density, budget
     - 7 + 40 samples + 14 for faults
     - 40 s
     - 40.7
     - 20.3
   * - noise, budget
     - 1
     - 60 s
     - 1.0
     - 0.5
   * - jitter, budget
     - 2
     - 300 s
     - 10.0
     - 5.0
   * - total
     -
     -
     - 100.1 of simulation
     - 64.1

The CI run does not stay under 60 minutes. With the shorter tune runs it comes to about 64 minutes
on 2 cores before installs, against about 69 minutes with the run lengths of section 2. The tune
bench takes 39.8 core-minutes against the 10.5 of the architecture's 90 s a run, and the supply
bench 8.6 against 1.75. To finish within 60 minutes the simulations must fit in 92 core-minutes
next to pytest and signoff's checks, so about 8 core-minutes must still be found among the
benches, more if the drawn ring runs slower than the composed cells at every corner.

11 Drawn ring
=============

From the ring's layout step signoff judges the tune and supply rows on its own extraction of the
drawn ring. .ci/run on a clean clone of commit 8b6428b, with an empty HOME and limited to 2 cores
by taskset, took 43 min 57 s and ended SIGNOFF OPEN. pytest took 10 min 3 s for 555 tests and 2
expected failures. Within ``signoff run`` the DRC of the five drawn cells took 429 s, the
specification rows 1994 s and the two faults 16 s, with the DRC beside the first tune runs. signoff
ran two benches at a time, one core each, so the times below are one-core times.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tune (s)
     - Supply (s), transients
   * - tt
     - 426
     - 70, 2
   * - tt_1v08
     - 476
     - 92, 3
   * - tt_1v32
     - 501
     - 58, 2
   * - ss_1v08
     - 652
     - 154, 5
   * - ss_1v32
     - 490
     - 85, 3
   * - ff_1v08
     - 406
     - 97, 3
   * - ff_1v32
     - 325
     - 95, 3
   * - all 7
     - 3276 (54.6 core-minutes)
     - 651 (10.9 core-minutes)

The drawn ring, with its own wiring and the guard rings round the MOS groups, costs 37 % more tune
time than the composed cells of section 10 (39.8 core-minutes) and 27 % more supply time. A tune
run takes 3.6 to 7.2 times the 90 s of the architecture's budget, and a supply run 4 to 10 times
its 15 s. A transient of the drawn ring advances about 1.8 s of wall time a nanosecond at the 5 ps
step (a 10 ns run at tt and 0.6 V on the extraction of commit 098d1dd took 17.5 to 18.5 s with
2008 accepted time points and none rejected),
so the cost is set by the simulated time, which the liveness rule's 12 periods a point fix.

The estimate of section 10.1 becomes the following with the measured CI run of the drawn ring.

.. list-table::
   :header-rows: 1

   * - Item
     - Minutes on 2 cores
     - Source
   * - .ci/run as it stands: installs, layouts, pytest, DRC, LVS, extraction, 7 tune and 7 supply
       runs on the drawn ring, faults
     - 44.0
     - measured above
   * - density, 7 + 40 samples + 14 for faults at 40 s
     - 20.3
     - the architecture's budget a run
   * - noise, 1 at 60 s
     - 0.5
     - the architecture's budget a run
   * - jitter, 2 at 300 s
     - 5.0
     - the architecture's budget a run
   * - total
     - about 70
     -

CI passes within 60 minutes now, at 44 minutes, but with the density, noise and jitter benches at
their budgets it would take about 70 minutes on 2 cores, over the limit. The budgets of those
benches are themselves for runs of 40 s, which the drawn ring's transients make about 5 times
longer, so the real excess is larger. The 7 Vctrl points, the 5 ps step and the liveness rule
are kept, and the tune runs are already one transient a point (section 10), so the step of the
density bench must find the time in its own runs or in the parts above.

12 Paused tune runs and supply starts by corner
===============================================

From commit e492eef every tune point is a single transient to at most 130 ns, which the deck
pauses at a first estimate, counts the rising edges of TP0-TN0 at 25 mV and resumes until it holds
the 12 rising edges of the liveness rule and half a period after the last. A short estimate
therefore costs a resume, and the rerun and the slow-corner factor of 1.3 of section 10 are gone.
The 7 Vctrl points, the 5 ps maximum step, the 3 settling and 8 measured periods and the liveness
rules are unchanged. The pauses are set as follows.

.. list-table::
   :header-rows: 1

   * - Pause
     - Time
   * - first pause of the sweep
     - 7 periods of the period that the design file's tt tuning entry gives at the first point,
       rounded up to a whole nanosecond (30 ns at 0.3 V on the design file of commit e492eef)
   * - first pause of every later point
     - 7 periods of the point before, from its first to its last rising edge
   * - first pause after a point with no period of at least 0.5 ns
     - as the sweep's first pause
   * - every further pause
     - half a period after the 12th rising edge, extrapolated from the edges seen; with one edge or
       none, the sweep's first pause
   * - any point
     - at most 130 ns and 20 resumes

tune.py reads nothing after the 12th rising edge. The last measured period, the falling edges
around the measured periods, the next stage's crossings, the current window and the CNT_CLK edges
of the last measured period all lie before it, so the half period after it is margin. The pauses
stop on a source that holds the elapsed time in nanoseconds, because a stop on the time itself sets
a breakpoint when the run is resumed, which moves the time steps after it.

The runs below were made on the drawn ring's extraction (build/extracted from ``make netlists
layout extract`` on commit fbee248) with ``PYTHONPATH=src taskset -c 2,3 python3 -m maple.cli tune
--extracted build/extracted --wiring drawn --corners tt,ss_1v08 --jobs 2``, before on commit fbee248
and after on commit e492eef, on cores 2 and 3 of the 8-core machine while other jobs used the
others. The run time is from the modification times of each corner's deck and log.

.. list-table::
   :header-rows: 1

   * - Corner
     - Simulated before (ns)
     - Simulated after (ns)
     - Change
     - Run time before (s)
     - Run time after (s)
     - Change
   * - tt
     - 218.8
     - 165.8
     - -24 %
     - 379
     - 267
     - -30 %
   * - ss_1v08
     - 294.7
     - 250.1
     - -15 %
     - 508
     - 389
     - -23 %
   * - both
     - 513.5
     - 415.9
     - -19 %
     - 887
     - 656
     - -26 %

The same tt run was repeated with ``--corners tt --jobs 1``, before on core 2 and after on core 3
at the same time. It took 433 s before and 329 s after (-24 %), with the same simulated times, so
the time follows the simulated nanoseconds and the pauses cost nothing visible. No point was run
twice in either deck. The old deck ran every point for 12 periods of the point before, so its
lengths below are close to the new lengths of the point before.

.. list-table::
   :header-rows: 1

   * - Vctrl (V)
     - tt before (ns)
     - tt after (ns)
     - ss_1v08 before (ns)
     - ss_1v08 after (ns)
   * - 0.3
     - 66.0
     - 49.0
     - 66.0
     - 63.5
   * - 0.4
     - 49.2
     - 33.8
     - 63.4
     - 53.6
   * - 0.5
     - 33.9
     - 22.8
     - 53.6
     - 37.5
   * - 0.6
     - 22.9
     - 17.6
     - 37.4
     - 28.0
   * - 0.7
     - 17.6
     - 15.2
     - 28.0
     - 24.0
   * - 0.8
     - 15.2
     - 14.0
     - 24.0
     - 22.2
   * - 0.9
     - 14.0
     - 13.4
     - 22.2
     - 21.3

The figures of the two decks are compared below. Every point is live in both, and CNT_CLK passes
at every point.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss_1v08 before
     - ss_1v08 after
   * - period_min_ns
     - 1.117742
     - 1.117739
     - 1.773051
     - 1.773050
   * - period_max_ns
     - 4.139748
     - 4.137862
     - 5.310952
     - 5.310952
   * - dead_points
     - 0
     - 0
     - 0
     - 0
   * - cnt_clk_fails
     - 0
     - 0
     - 0
     - 0
   * - bin_nom_ps
     - 16.63710
     - 16.63701
     - 26.55169
     - 26.55169
   * - vctrl_op_v
     - 0.492144
     - 0.492134
     - 0.713754
     - 0.713754
   * - idd_op_ma
     - 1.73162
     - 1.73154
     - 1.64735
     - 1.64736

The period of every point agrees within 0.1 ps except at tt 0.3 V (1.887 ps shorter after, which
is period_max_ns) and tt 0.4 V (0.473 ps shorter), with ss_1v08 0.4 V at 0.099 ps. The old records
cut half a period after their own 12th rising edge give the new periods within 0.1 fs, so the
difference lies in which periods are measured, not in the simulation. The old records of those
points held 16, 17 and 14 rising edges and were measured over their last 8 periods, while the new
deck measures the 8 after the 3 settling periods of the testbench conditions. At tt 0.3 V the periods after the kick were
3801.9, 3986.8, 4093.2, 4128.1, 4137.2 and 4139.3 ps, and 4139.6 to 4139.8 ps from the seventh on,
so the first measured period is still 11.7 ps short. From the first pause on, the resumed runs
keep the time steps of the old runs, but their recorded voltages differ by up to 0.52 uV at tt and
16 uV at ss_1v08 (at 0.3 V, near 63 ns).

The supply search starts from the corner's own entry of the design file's tuning block, and a first
run within the supply testbench's 1 % of 1.98 ns ends it, with that run's current as the figure.
The entries hold the Vctrl and the slope of ln(period) of the drawn ring at each corner, from the
runs of the before column below. ``PYTHONPATH=src taskset -c 2,3 python3 -m maple.cli supply
--extracted build/extracted --wiring drawn --jobs 2`` took the times below, before with the search
of commit fbee248 and after on commit e492eef. The drawn ring has no buffer instance to feed apart,
and commit fbee248 stops on it, so both runs used the change of commit e492eef that leaves the buffer
in the ring, as signoff's supply command does.

.. list-table::
   :header-rows: 1

   * - Corner
     - Runs before
     - Time before (s)
     - Runs after
     - Time after (s)
     - idd_ma before
     - idd_ma after
   * - tt
     - 2
     - 58
     - 1
     - 38
     - 1.7126
     - 1.7128
   * - tt_1v08
     - 3
     - 85
     - 1
     - 36
     - 1.5587
     - 1.5587
   * - tt_1v32
     - 2
     - 59
     - 1
     - 31
     - 1.8960
     - 1.8963
   * - ss_1v08
     - 5
     - 171
     - 1
     - 30
     - 1.6418
     - 1.6418
   * - ss_1v32
     - 3
     - 100
     - 1
     - 28
     - 1.8475
     - 1.8475
   * - ff_1v08
     - 3
     - 103
     - 1
     - 30
     - 1.5753
     - 1.5755
   * - ff_1v32
     - 3
     - 123
     - 1
     - 28
     - 1.9655
     - 1.9652
   * - all 7
     - 21
     - 700 (11.7 core-minutes)
     - 7
     - 221 (3.7 core-minutes)
     -
     -

The first runs after lay at 1.9787 to 1.9805 ns, and the current moved by at most 0.02 %. A run
took 26 to 47 s with other jobs on the machine, against 31 s on average in the CI run of section
11.

Through signoff, ``taskset -c 2,3 signoff sim signoff/maple_ring.toml tune supply --corner tt -j 2``
on commit e492eef ran the new tune deck on signoff's own extraction of the drawn ring in 302 s, with
the figures of ``maple tune`` above to the printed digits (period_max_ns 4.1379, vctrl_op_v
0.49213), and the supply bench in one run of 29 s (idd_ma 1.7128). Every specification row at tt
was met.

12.1 CI estimate
----------------

Only tt and ss_1v08 were run with both tune decks. Scaled by their simulated time (-19 %) or run
time (-26 %), the 54.6 core-minutes of the CI run of section 11 become 40 to 44, and the supply
bench at 7 runs of 31 s takes about 3.6 core-minutes against 10.9. Together this saves about 18
to 22 core-minutes, 9 to 11 minutes on 2 cores, so the 44.0 minutes of section 11 become about 33
to 35 minutes before the density, noise and jitter benches. This is an estimate from the runs
above, not a CI run.

13 Code-density testbench
=========================

The density testbench of the study of the code-density testbench adds 7 nominal runs, 40 mismatch
samples at ss_1v08 and 16 runs for the four faults to ``signoff run``. A transient of the drawn
ring costs about 1.9 s of one core a simulated nanosecond at the 5 ps step (section 11), so its
lengths were set as short as the testbench conditions allow. Transient A settles for 3 periods and
records 2.8, which hold the two whole periods that the kick's phase places there. Transient B
settles for 3 and records 1.5, which hold one. The search starts at each corner's own 1.98 ns point
from the design file and accepts the first run within 3 % of 1.98 ns, so every nominal run and
every sample of the CI run below needed one transient A. A sample runs no transient B, because
only lin_ok is judged on it. The sampler takes 176,000 hits, 2,000 a code, which keeps the counting
noise of one bin at 0.022 LSB, and 25 ns strobe pairs. One vvp run of the sampler takes about
2.8 s, about a tenth of a sample.

``taskset -c 6 maple mc ring --runs 2 --seed 1 --jobs 1 --extracted build/extracted --wiring
drawn`` on commit 4cf8d7f ran two samples at ss_1v08 on one core, with the other cores busy, in
47.8 s, 23.9 s a sample.

.ci/run on a clean clone of commit b735250, with an empty HOME and limited to 2 cores by taskset,
took 51 min 32 s and ended SIGNOFF OPEN with every row of the density testbench met. pytest ran
beside ``signoff run`` (``make test``) and took 19 min 42 s for 708 tests and 2 expected failures,
sharing the two cores with signoff's first runs. Within ``signoff run`` the DRC took 30 s, LVS and
extraction 16 s each, the specification rows 2630 s and the faults 436 s. signoff ran two benches
at a time, so the times below are one-core times, longer where pytest shared the cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Total (s)
     - A run (s)
   * - tune, 7 corners
     - 7
     - 3433
     - 252 to 709
   * - supply, one transient a corner
     - 7
     - 241
     - 31 to 38
   * - density, nominal, transients A and B
     - 7
     - 366
     - 46 to 59
   * - density, mismatch samples at ss_1v08, transient A
     - 40
     - 1168
     - 23 to 39
   * - faults: the four density faults, tap_short and no_guard_ring
     - 16 density runs and two layout builds
     - 436 of wall time
     - signoff ran more than two at a time

The tune runs took 3433 s against the 2400 to 2640 s estimated in section 12.1, because pytest
ran on the same two cores through the first 20 minutes. CI passes within 60 minutes, at 51.5 minutes. The
noise bench (one run of 60 s) and the jitter bench (two runs of 300 s) of the architecture's
budget would add about 6 minutes on 2 cores, which leaves about 2 minutes of the hour.
