=========================================
maple_ring design review: findings
=========================================

1 Findings
==========

The design review of the plan of maple_ring, made before design work and against the requirements
alone, found the faults below. The table gives each finding with its failing case, its severity,
the fix taken into the plan and the test or run that covers it in this repository. A finding whose
cover belongs to a later step names that step, and the item stays in signoff/pending until it is
built, except the jitter testbench of the stretch row (finding 7).

.. list-table::
   :header-rows: 1
   :widths: 16 28 8 24 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1 Strings joined outputs moving in opposite directions
     - Strings from out(k) to out(k+1) of the same polarity, which an inverting stage drives
       against each other. The wrap-around strings uncrossed stopped the ring.
     - high
     - The P string of stage k runs from outP(k) to outN(k+1) and the N string from outN(k) to
       outP(k+1), including the last stage. ``maple.taps.strings`` derives every end from the
       wiring, and ``maple.netlist`` wires the ring from it.
     - tests/test_polarity.py (synthetic ring, and the same-polarity wiring that must fail);
       tests/test_tune_ring.py, test_string_ends_cross_together_on_tune_transient (tune transient
       of the ring's schematic at tt, Vctrl 0.6 V).
   * - 2 A Vctrl-gated load cannot keep the ring live over 0.3 to 0.9 V
     - A pMOS load gate on Vctrl carries 0.9 nA against 155 uA across the range at ss_1v08, so the
       ring is live only in a narrow window that moves with the corner.
     - high
     - Vctrl drives no load gate. maple_bias sets the tail current as a floor from an rppd chain
       plus a Vctrl-controlled part, and the symmetric loads are replica-biased.
     - The tune bench at all 7 corners on the ring's schematic in ``signoff run``
       (doc/studies/central_cells.rst gives the figures and the stage gain study). The refusal of a
       sizing that misses the budgets belongs to ``maple size ring``, a later step.
   * - 3 A stopped ring was counted as live
     - A balanced, stopped ring chatters around zero, which gave crossings 7.2 ps apart and a
       period that met period_fast.
     - high
     - Liveness needs 200 mV of differential swing, a steady swing (the last 4 of 8 measured
       periods within 5 % of the first 4) and a period from 0.5 to 10 ns, with crossings armed by
       50 mV of hysteresis after an .ic kick (``maple.tune``).
     - tests/test_tune.py (a case just past each limit and a 7 ps chatter);
       tests/test_tune_ring.py, test_tails_off_gives_every_point_dead (tune deck on the ring with
       VBN held at VSS prints dead_points = 7).
   * - 4 The half-resistor and unbuffered-counter faults cannot break the 0.6 LSB DNL limit
     - Halving one segment moves the crossing about 0.21 LSB and 15 fF on one tap about 0.18 LSB,
       both under 0.6 LSB.
     - high
     - The locked row dnl_sys holds systematic DNL at 0.1 LSB at tt, and each fault has a second
       entry against it.
     - The density testbench (benches/density_run.py) and the four faults of architecture
       section 7 in ``signoff run``. On the CI run of commit b735250 half_resistor and
       no_cnt_buffer_sys are caught by spec:dnl_sys, and half_resistor_dnl and no_cnt_buffer are
       listed misses against spec:dnl, with their figures in signoff/pending
       (doc/studies/density.rst, section 5).
   * - 5 The guard-ring check passed with one string's ring removed
     - The resistor group's ring still enclosed the string, so a check for any closed ring passed.
     - high
     - Rings are matched one to one to strings. The innermost closed ring round each string must
       enclose that string alone and touch VSS.
     - ``maple.checks.guard_ring`` (``make check-guard``) passes on the drawn maple_interp.
       tests/test_guard_ring.py fails a ring with a 0.2 um gap and one with a 5 nm gap, one ring
       round two strings, a ring not tied to VSS, a group ring that still encloses a string whose
       own ring was removed, and missing or garbled GDS and design files. The planted fault
       no_guard_ring (the N string drawn without its ring) is caught by the faults check of
       ``signoff run``. Two listed misses (xfail): rings tied to separate VSS islands pass, and a
       device other than a MOS gate or a poly resistor inside a ring is not seen.
   * - 6 The run-time budget could not fit CI
     - 83 simulations of about 90 s took 62 minutes on 2 cores before DRC, LVS and extraction.
     - high
     - CI within 60 minutes on 2 cores, a 5 ps maximum step, 7 tune points, a secant search for
       the operating point, and the jitter row at tt and ss_1v08 only in CI.
     - doc/run_times.rst: one timed tune run at tt on the schematic and one of the same deck on
       the extracted cells, and in section 13 .ci/run on a clean clone of commit b735250 with the
       tune, supply and density testbenches on the drawn ring and the six faults, 51 min 32 s on
       2 cores.
   * - 7 The jitter figures could not be estimated in time, and trnoise does not repeat
     - Short sliding windows give about 6 independent windows, and a binding noise row with a
       short record could flip CI.
     - medium
     - About 200 periods in one run for jitter, at least 800 independent samples for the noise
       bench, and a 1.5 us check outside CI.
     - Later step: the noise testbench is listed in signoff/pending; the jitter testbench is not
       built.

2 Second round
==============

The plan was changed after the central cells were drawn and measured. The findings below came
from a second reading of the plan against the requirements (its cases 1 to 3 are findings 8 to
10), from the measurements of the central cells, and from a reading of the changed sections. The
table is laid out as in section 1.

.. list-table::
   :header-rows: 1
   :widths: 16 28 8 24 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8 A dead counter clock passed sign-off
     - A buffer whose CNT_CLK swings only from 0.6 V to 1.0 V, or stays high, leaves every row
       met while the coarse counters never count.
     - high
     - The tune bench prints cnt_clk_fails, the live points where CNT_CLK with 20 fF does not
       cross 20 % and 80 % of VDD once each way in every period, held at 0 by a row of the
       project's own configuration.
     - ``maple.tune.clock_fault`` and the cnt_clk row of signoff/maple_ring.toml at all 7
       corners on the ring's schematic. tests/test_tune.py: a clock just past 20 % and 80 % of
       VDD on either side, a clock stuck high, one swinging from 0.6 V to 1.0 V, a glitch and
       half the ring frequency. tests/test_tune_ring.py,
       test_cut_buffer_bias_fails_the_clock_not_the_ring: the buffer's tail gate on VSS in a copy
       of the netlist gave cnt_clk_fails 7 with dead_points 0 on the source-coupled cells. For the
       inverter buffer of the complementary cells the same test is
       test_cut_buffer_pull_up_fails_the_clock_not_the_ring: the driver's pMOS gate on VDD in a copy
       of the netlist gives cnt_clk_fails 7 with dead_points 0.
   * - 9 The steady-swing test compared a window with itself
     - With 4 measured periods the first and last 4 are the same window, so a ring with stage
       gain 1.03 that loses 22 % of its swing a period counted as live.
     - high
     - ``maple.tune.measure`` takes 8 periods after 3 settling periods, compares the first 4 with
       the last 4 without overlap, and needs 200 mV over the whole 8 and over the last period
       alone. The tune bench runs each point for 12 rising edges.
     - tests/test_tune.py: test_decaying_ring_is_dead (22 % a period, with a 1.2 V kick and with a
       4 V kick that keeps 200 mV to the end), test_windows_do_not_overlap,
       test_last_period_swing_limit, test_slow_decay_just_past_the_drift_limit and
       test_needs_twelve_rising_crossings.
   * - 10 The interleaved floorplan did not give equal wires
     - Two of the 11 stage-to-stage wires span one pitch, so their strings' tap wiring is about
       half as long, and their bins come out about 0.13 LSB narrow, over the 0.1 LSB dnl_sys
       limit.
     - high
     - The two short wires and their tap wiring are lengthened to two pitches, and the extracted
       capacitance of every stage-to-stage and tap net is compared across the stages.
     - ``maple wirecap`` on the extraction of the routing trial (commit 1488bbf) and of the drawn
       ring (commit 1cc9cbe), doc/studies/ring_layout.rst, sections 3 and 5. Every inner tap,
       those of the strings at the two short connections included, carries 0.30 to 0.33 fF of the
       ring's own wiring, within 0.005 fF of its position's mean. The outputs of the stages at the
       turns (1, 6 and 11) differ from their position's mean by up to 1.14 fF, which the
       0.3 fF aim misses. dnl_sys from the crossing times of the density testbench judges them:
       0.033 LSB at tt against the 0.1 LSB limit on the CI run of commit b735250
       (doc/studies/density.rst, section 3).
   * - 11 The cells missed the current limit after extraction
     - The ring of extracted cells needed 2.62 to 3.24 mA at 1.98 ns, and more with the ring's
       own wiring, against the 2.2 mA budget.
     - high
     - Every sizing is judged on extracted cells with an estimate of the ring's wiring, and the
       design meets signoff's extraction as it stands.
     - ``make extracted-tune`` (``maple tune --extracted``) at all 7 corners, with and without the
       wiring estimate, in doc/studies/extracted_load.rst, and for each attempt of the rework with
       the wiring estimate in doc/studies/rework.rst (section 4; the design file's attempt 2 needs
       3.80 to 4.69 mA, the lowest attempt 3.05 to 3.74 mA). The trade with matching is put in
       numbers by ``maple.size.trade`` and ``maple.size.offset`` (tests/test_trade.py) and
       ``python3 doc/studies/trade.py``. Not met: out of reach together with the half-period budget
       after three attempts (doc/studies/rework.rst, section 9); listed as
       maple:budget:extracted-current and maple_ring:spec:current.
   * - 12 INL failed under mismatch while DNL was far inside its limit
     - 4 of 30 schematic samples at ss_1v08 had INL over 1.5 LSB from half periods that differ by
       1.6 LSB standard deviation.
     - high
     - A budget of 1.0 LSB standard deviation on the half-period difference at ss_1v08, reached by
       the device shapes of the pair and the biased load: pair L 0.2 um, biased load L 0.26 um.
     - ``maple probe`` (``make probe``): 40 samples at ss_1v08 on the schematic and on the
       extracted cells, and one device group at a time, in doc/studies/extracted_load.rst;
       tests/test_probe.py, test_mismatch_follows_the_group. On the reworked cells (attempt 2 of
       doc/studies/rework.rst, section 6) the 40-sample probe on the extracted cells with the
       wiring estimate gave 0.82 LSB and 39 of 40 samples passing, on commit a664a3c with that
       design file. The lin_yield row on the drawn ring remains, listed as
       maple_ring:spec:lin_yield.
   * - 13 The counter-clock rule would have emptied the no_cnt_buffer fault
     - A CNT_CLK rule inside liveness makes every point dead when CNT_CLK hangs on a CML tap, so
       the DNL rows fail with no value and the fault counts as caught.
     - high
     - CNT_CLK is judged beside liveness and gates neither liveness nor the operating point.
       ``maple.tune.measure`` reads TP0-TN0 alone.
     - The same cut-bias deck: every point stays live and the operating point is found.
       tests/test_tune.py, test_post_ignores_the_clock_of_a_dead_point. The density testbench
       finds its operating point from TP0-TN0 alone, so the no_cnt_buffer fault, with the 20 fF
       on TP0, is measured at every corner and not emptied (doc/studies/density.rst, section 5).
   * - 14 The tune bench's period count was not the liveness rule's
     - Section 6 measured 4 periods where section 2 needs 8, so a bench built to section 6 marks
       every point dead.
     - high
     - The tune bench runs every point to 12 rising edges and measures 8 periods.
     - tests/test_tune.py, test_needs_twelve_rising_crossings, and tests/test_tune_bench.py for
       the run lengths. .ci/run on a clean clone of commit 8b6428b, 2 cores, with the tune and
       supply rows judged on the drawn ring's extraction: 43 min 57 s, 54.6 core-minutes of tune
       runs (doc/run_times.rst, section 11). With the density, noise and jitter benches at their
       budgets the estimate is about 70 minutes, over the 60-minute limit, and is stated there.
   * - 15 ``maple size`` could only check its edges before extraction
     - Extraction moved the current at the operating point by 27 to 41 %, more than the margin of
       the 80 ps edge, so a sizing that met its edges in the tables missed period_fast.
     - medium
     - The design file carries the extracted load of every output and tap net, and each edge is
       checked at both supplies and again on the extracted ring.
     - Later step: ``maple size ring``. Listed as maple:cli:size-ring. The extracted loads it will
       use are measured by ``maple tune --extracted``.
   * - 16 Crossing times taken at the hysteresis threshold would bias code density
     - Times taken where the signal passes 25 mV move rising and falling crossings apart by about
       0.6 LSB at a 1 V swing.
     - medium
     - The hysteresis only arms a crossing, and its time is taken where the signal passes zero
       (``maple.wave``), in the tune bench and in ``maple.density`` alike.
     - tests/test_density.py, test_sine_crossings_are_half_a_period_apart (four phases, exactly
       half a period) and test_hand_calculation.

3 Third round
=============

The delay cell was changed from the source-coupled pair to the complementary stage after the
rework showed the old cell out of reach on current and INL together. The findings below came from
a reading of the changed plan against the requirements. The table is laid out as in section 1.

.. list-table::
   :header-rows: 1
   :widths: 16 28 8 24 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17 The opposition rule passed halves a quarter period apart
     - With rail-to-rail edges the swing of TP(0)-TN(0) is full once the halves are more than
       0.8 edge times apart, so a rule on the swings passed halves locked 90 degrees apart, and a
       mode with three edges in the ring passed the other rules.
     - medium
     - In every measured period TP(0) and TN(0) cross VDD/2 in opposite directions within one
       stage delay of each other, and the period lies within 20 and 24 times the delay from
       TP(0)-TN(0) to TP(4)-TN(4) (``maple.tune.judge``, ``opposition_fault``, ``mode_fault``).
     - tests/test_tune.py: complementary halves pass; halves in phase, lagging in phase and
       90 degrees apart fail; pair skew at 0.98 and 1.02 of the period over 22 in both pairings;
       a three-edge mode at a ratio of 7.33; ratios at 0.99 and 1.01 of 20 and 24; a glitch; a
       missing v(tp4). tests/test_tune_ring.py, test_halves_out_of_opposition_are_dead: a copy of
       the ring without keepers and with cut strings, started with the halves five stages apart,
       locks 0.37 of a period apart and is dead by the new rule only. No circuit case runs in a
       three-edge mode, because a three-edge start falls back to the fundamental within about
       1 ns in the ring and in the cut copy (doc/studies/complementary.rst, section 5).
   * - 18 The current budget was not shown to survive extraction
     - The complementary cell was chosen on schematic cells at 1.84 mA at the worst corner. With
       an extraction factor of 27 to 41 % the ring, bias and strings would reach 2.22 to 2.41 mA,
       and up to 2.56 mA with the buffer.
     - medium
     - The budget is judged on the composed extracted cells with the wiring estimate, and the
       new cell's own extraction factor is measured.
     - ``make extracted-supply`` at the 7 corners and ``maple supply --wiring estimate`` on the
       schematic cells, in doc/studies/complementary.rst, section 3.
   * - 19 Systematic DNL from code density was mostly counting noise
     - At 2,000 hits a code the largest of 88 counting errors is 0.062 LSB at the median, most of
       the 0.1 LSB dnl_sys limit, and a buffer that moves its neighbours by 0.08 LSB reads under
       the 0.05 LSB load rule about one time in ten.
     - low
     - dnl_sys and the buffer's load check are taken from sorted tap crossing times, which carry
       no counting noise.
     - The density testbench takes dnl_sys from the crossing times of its last transient A
       (``maple.density.linearity``), and the buffer's load check uses crossing times too
       (``maple.density.neighbour_shift`` in doc/studies/cntbuf.py).
       tests/test_density_bench.py, test_systematic_dnl_of_one_shifted_crossing: one crossing
       shifted by 0.09 LSB reads 0.086 LSB and passes, and by 0.11 LSB reads 0.105 LSB and fails.
       On the CI run of commit b735250 dnl_sys is 0.033 LSB at tt (doc/studies/density.rst).

4 Fourth round
==============

The bias was changed while the complementary cell was sized: the floor became the gate-source
voltage of an nMOS across an rppd chain in a loop with a start-up branch, and the header and tail
diodes became three times wider, so the mirror ratio into the stages fell from 24 to 8. A review
made apart from the change read the requirements, the plan and a description of the change, ran
cases on the cell netlists with the kit's models, and found the five faults below. The first
loop (MFSENSE 0.9/4 um, floor chain 6 x 1/15 um, start-up sensing FLOOR) is the one reviewed.

.. list-table::
   :header-rows: 1
   :widths: 16 28 8 24 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20 The floor loop did not regulate at 1.08 V
     - At ss_1v08 and Vctrl 0.3 V MFPASS had 84 mV across it against a saturation voltage of
       188 mV and MFBIAS 43 mV against 132 mV, the loop gain was -8 to -19 dB at every 1.08 V
       corner, and FLOOR followed VBP. The floor was 1.65 times larger at ff_1v32 than at ss_1v08,
       against 1.90 times for a plain rppd floor, so it still grew at fast process.
     - high
     - MFSENSE runs in weak inversion (20/1 um, 4 fingers) across a shorter chain (6 x 1/5.65 um),
       which lowers FLOOR to about 0.2 V and keeps both devices saturated.
     - ``python3 doc/studies/complementary_bias.py``: the floor is now 25.7 uA at ss_1v08 and
       23.3 uA at ff_1v32 (a plain rppd floor of the same typical value gives 17.1 and 33.4 uA),
       and the ring at Vctrl 0.3 V runs at 4.63 ns at ss_1v08 and 2.62 ns at ff_1v32 against
       6.37 and 2.26 ns with the plain floor, on the schematic cells with the wiring estimate
       (doc/studies/complementary.rst, section 2).
   * - 21 The start-up branch turned on in normal operation
     - At ss_1v08 and -20 C with Vctrl 0.9 V, FLOOR fell to about 0.28 V and MSPULL drew 17.7 uA
       into the header diode, a current set by MSSENSE's subthreshold current.
     - low
     - MSSENSE senses VBN, which lies between 0.40 and 0.79 V in every live state and at 0 V in
       the dead one.
     - The review's supply ramps of 1 ns to 10 us with Vctrl held at 0.3 V and stepped from 0 V
       at the slow, cold and fast, hot crossings, on the changed branch; the crossings of
       doc/studies/complementary.rst, section 4, all live on the extracted cells.
   * - 22 The floor loop slowed the bias settling
     - After a supply step of -50 mV at ff_1v32 with wcs resistors the period took about
       9 periods to settle with the loop against 2 with a plain floor, and a Vctrl step from 0.9
       to 0.3 V overshot FLOOR by up to 113 mV.
     - medium
     - None in the cell. The loop was remade by findings 20 and 23, and the testbenches measure
       after their settling periods. The ring's start at tt settles to 0.05 % within 8 ns with
       the mirror ratio of 8.
     - ``python3 doc/studies/complementary_bias.py``, part 2 (settling after the kick at the tt
       operating point). A supply step on the changed loop was not rerun, and is listed in
       doc/studies/complementary.rst, section 9.
   * - 23 The floor loop had 5.0 to 6.7 dB of gain margin
     - At every 1.2 V and 1.32 V corner the loop's phase reached -180 degrees at 0.64 to
       0.98 GHz, and a 50 mV supply step rang FLOOR at about 550 MHz for 6 to 10 zero crossings.
     - low
     - MFCOMP, a pMOS of 2/2 um with its gate on FGATE and its source, drain and well on VDD,
       adds about 60 fF on the loop's high-impedance node.
     - The review's loop-gain runs with 60 fF on FGATE gave 19 to 21 dB of gain margin. The
       margin of the drawn and extracted MFCOMP was not measured again.
   * - 24 The mirror-ratio change cost current
     - At the 1.98 ns point the bias drew 104 to 170 uA, 7 to 14 % of the supply current.
     - low
     - None. The ratio of 8 keeps the bias lines settling within about 4 periods of the start
       where a ratio of 24 took about 15, and the supply current stays inside its budget.
     - ``make extracted-supply`` in doc/studies/complementary.rst, section 3.

5 Documents
===========

The finding below came from a reading of the documents against the density testbench. The table
is laid out as in section 1.

.. list-table::
   :header-rows: 1
   :widths: 16 28 8 24 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25 The tap reading and the unbuilt jitter testbench went unstated
     - A sampler on TP(i) alone; the jitter row read as measured.
     - medium
     - README sections 1 and 4, the density study and finding 7 state both.
     - Documents only; no run.
