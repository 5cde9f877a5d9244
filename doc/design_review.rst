=========================================
maple_ring design review: findings
=========================================

1 Findings
==========

The design review of the plan of maple_ring, made before design work and against the requirements
alone, found the faults below. The table gives each finding with its failing case, its severity,
the fix taken into the plan and the test or run that covers it in this repository. A finding whose
cover belongs to a later step names that step, and the item stays in signoff/pending until it is
built.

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
     - Liveness needs 200 mV of differential swing, a steady swing (last 4 periods within 5 % of
       the first 4) and a period from 0.5 to 10 ns, with crossings taken with 50 mV of hysteresis
       after an .ic kick (``maple.tune``).
     - tests/test_tune.py (a case just past each limit and a 7 ps chatter);
       tests/test_tune_ring.py, test_tails_off_gives_every_point_dead (tune deck on the ring with
       VBN held at VSS prints dead_points = 7).
   * - 4 The half-resistor and unbuffered-counter faults cannot break the 0.6 LSB DNL limit
     - Halving one segment moves the crossing about 0.21 LSB and 15 fF on one tap about 0.18 LSB,
       both under 0.6 LSB.
     - high
     - The locked row dnl_sys holds systematic DNL at 0.1 LSB at tt, and each fault has a second
       entry against it.
     - Later step: code density, its systematic DNL test and the two faults. Listed in
       signoff/pending (maple_ring:spec:dnl_sys, maple_ring:faults).
   * - 5 The guard-ring check passed with one string's ring removed
     - The resistor group's ring still enclosed the string, so a check for any closed ring passed.
     - high
     - Rings are matched one to one to strings. The innermost closed ring round each string must
       enclose that string alone and touch VSS.
     - maple_interp draws one closed ptap ring per string (layout generator). The check and its
       failing test layouts belong to a later step, listed as maple:check:guard-ring.
   * - 6 The run-time budget could not fit CI
     - 83 simulations of about 90 s took 62 minutes on 2 cores before DRC, LVS and extraction.
     - high
     - CI within 60 minutes on 2 cores, a 5 ps maximum step, 7 tune points, a secant search for
       the operating point, and the jitter row at tt and ss_1v08 only in CI.
     - doc/run_times.rst: one timed tune run at tt on the schematic and one of the same deck on
       the extracted cells.
   * - 7 The jitter figures could not be estimated in time, and trnoise does not repeat
     - Short sliding windows give about 6 independent windows, and a binding noise row with a
       short record could flip CI.
     - medium
     - About 200 periods in one run for jitter, at least 800 independent samples for the noise
       bench, and a 1.5 us check outside CI.
     - Later step: the noise and jitter testbenches, listed in signoff/pending.
