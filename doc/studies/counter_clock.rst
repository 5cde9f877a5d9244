=======================================================================
maple_ring counter clock, supply current and guard rings
=======================================================================

1 Design
========

The counter-clock buffer ``maple_cntbuf`` turns the tap pair TP0, TN0 of the ring into CNT_CLK,
a full-swing clock that drives the 20 fF of two ripple counters and their wire. An nMOS pair with
a pMOS mirror load drives an inverter and a driver inverter. The pair's tail is mirrored from the
ring's VBN, so the buffer's current follows the ring's and its bandwidth follows the ring's speed.
TP0 is on the diode side of the mirror, so the amplifier's output rises, and CNT_CLK with it, when
TP0 passes TN0. The sizes are in design/maple_ring.yaml, block ``cntbuf``, and are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - W / L (um)
   * - MINP, MINN
     - input pair on TP0, TN0
     - 0.5 / 0.13
   * - MTAIL
     - tail, gate on VBN (1/16 of a stage tail at equal length)
     - 1 / 0.25
   * - MMIRA, MMIRB
     - pMOS mirror load
     - 0.5 / 0.13
   * - MINVN, MINVP
     - inverter
     - 0.5 / 0.13, 1 / 0.13
   * - MDRVN, MDRVP
     - driver of CNT_CLK
     - 1 / 0.13, 2 / 0.13

The input pair is kept at the smallest width that switches fully on the ring's swing, because its
gates hang on a stage output. The tap swing is large (1.06 to 1.87 V peak to peak differential
on the extracted cells, section 3), so the pair steers its whole tail current and gain is not
needed. A symmetric amplifier with three mirrors gave the same full swing at 1.5 times the current
in a one-off trial on the schematic at tt, whose script was not kept, and was not chosen. The
mirror amplifier's low level sits near its tail node rather than at VSS, and CNT_CLK still
reached full swing at every point of section 3.

The cell is drawn by src/maple/layout/cntbuf.py with the kit's PCells, 7.78 um by 8.34 um, with
the pair and mirror mirrored about one centre line and the input pins on the same edge. signoff's
drc, lvs and pex checks pass on it (``signoff run``, commit c222992). signoff's extraction of the
same layout (``signoff extract``) gives 647 aF on INP and 655 aF on INN, of which 64 aF lies
between them.

maple_ring places one buffer on TP0 and TN0 with the CNT_CLK pin. The architecture places dummy
inputs on the other taps where the buffer's input and a sampler load differ. Here the extra load
moves the neighbouring bins by at most 0.023 LSB (section 2), a quarter of the systematic DNL
limit of 0.1 LSB, so no dummy inputs are drawn and the 11 stage outputs stay without the 0.65 fF
that dummies would add to each.

2 Load on tap pair 0
====================

The extra load of the buffer is judged by the bins next to both crossings of tap pair 0. The probe
deck was run at tt without mismatch at Vctrl 0.586 V (the 1.98 ns point of section 4) on the ring
of extracted cells with the wiring estimate, once as drawn and once with the buffer taken out of
maple_ring and its two 5 um stubs (0.58 fF each) out of the wiring estimate
(``python3 doc/studies/cntbuf.py --corners tt --vctrl tt=0.5860``, commit c222992). The change of
DNL of the four codes that start or end at a crossing of tap pair 0 is given below.

.. list-table::
   :header-rows: 1

   * - Code
     - Position
     - DNL change (LSB)
   * - 87
     - ends at the rising crossing of TP0-TN0
     - +0.0232
   * - 0
     - starts there
     - +0.0073
   * - 43
     - ends at the falling crossing
     - +0.0218
   * - 44
     - starts there
     - +0.0079

Every change is under the 0.05 LSB that the buffer may cost. The mean bin grew from 22.423 to
22.500 ps, because the buffer and its stubs slow stage 0, so both bins on either side of each
crossing widen. The 0.65 fF of the buffer's input and the 0.58 fF of a stub add about 2.6 % to
the 48 fF that a stage output carries (42.3 fF on the extracted cells, doc/studies/rework.rst,
section 2, and 6 fF of the wiring estimate).

3 Counter clock over the corners
================================

The tune testbench judges CNT_CLK at every live Vctrl point (``maple.tune.clock_fault``). Over each
of the 8 measured periods, from one rising crossing of TP0-TN0 to the next, CNT_CLK must complete
exactly one rise (above 80 % of VDD after being under 20 %) and one fall. A live point that fails
counts in tune.cnt_clk_fails, which the row cnt_clk of signoff/maple_ring.toml holds at 0. The
figure gates neither liveness nor the operating point.

``make extracted-tune`` (commit c222992, 23 min on 4 jobs) ran the tune testbench at the 7 corners
on the extracted cells with the wiring estimate and the buffer. Every point was live and CNT_CLK
passed at every point. The ring's figures are given below beside those of attempt 2 without the
buffer (doc/studies/rework.rst, section 5).

.. list-table::
   :header-rows: 1

   * - Corner
     - period_min (ns)
     - period_max (ns)
     - dead points
     - cnt_clk_fails
     - bin at 0.6 V (ps)
     - Vctrl at 1.98 ns (V)
   * - tt
     - 1.375
     - 5.138
     - 0
     - 0
     - 21.85
     - 0.5893
   * - tt_1v08
     - 1.585
     - 5.834
     - 0
     - 0
     - 23.69
     - 0.6358
   * - tt_1v32
     - 1.251
     - 4.600
     - 0
     - 0
     - 20.57
     - 0.5649
   * - ss_1v08
     - 1.882
     - 8.249
     - 0
     - 0
     - 30.32
     - 0.7994
   * - ss_1v32
     - 1.473
     - 6.392
     - 0
     - 0
     - 25.97
     - 0.6719
   * - ff_1v08
     - 1.348
     - 4.042
     - 0
     - 0
     - 19.08
     - 0.5177
   * - ff_1v32
     - 1.082
     - 3.316
     - 0
     - 0
     - 16.69
     - 0.4669

The buffer lengthened the shortest period at ss_1v08 from 1.875 to 1.882 ns and the mean bin at tt
from 21.77 to 21.85 ps. The fastest point, 1.082 ns at ff_1v32 and Vctrl 0.9 V, still gives
CNT_CLK full swing. The design file's tuning entry (Vctrl 0.589 V and a slope of ln(period) of
-2.15 per V at tt) was read from this run.

A deck whose buffer cannot swing is the test of design-review findings 8 and 13: with the tail gate
of MTAIL moved from VBN to VSS in a copy of the netlist, CNT_CLK stays at VDD, the tune testbench
on the ring's schematic at tt gives cnt_clk_fails 7, and every point stays live with the operating
point found (tests/test_tune_ring.py, test_cut_buffer_bias_fails_the_clock_not_the_ring, 151 s on
two processes).

4 Supply current
================

The supply testbench finds the 1.98 ns point itself and prints supply.idd_ma, the VDD current of
ring, interpolators, counter-clock buffer and bias averaged over the last 4 whole periods of the
record. Each run is one transient at a fixed Vctrl, 6 ns to settle from the .ic kick and 11 ns
recorded (benches/supply.sp). The first run is at the design file's tuning Vctrl, the second at
the Newton step from its slope, and the search goes on by secant on ln(period) until a run lies
within 1 % of 1.98 ns. The current is then interpolated to 1.98 ns between the two runs nearest it
that hold 4 whole periods. For signoff, benches/supply_run.py runs the search as a bench command
with signoff's models and netlist.

``make extracted-supply`` runs the same search on the extracted cells with the wiring estimate,
with the buffer fed through a 0 V source of its own in maple_ring to give its share. The run of
commit c222992 (5 min 23 s on 3 jobs, 2 to 4 runs a corner) gave the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vctrl (V)
     - supply.idd_ma (mA)
     - buffer (uA)
     - buffer share (%)
   * - tt
     - 0.5860
     - 4.240
     - 36.4
     - 0.86
   * - tt_1v08
     - 0.6288
     - 3.930
     - 33.7
     - 0.86
   * - tt_1v32
     - 0.5587
     - 4.442
     - 40.0
     - 0.90
   * - ss_1v08
     - 0.7990
     - 4.050
     - 34.2
     - 0.85
   * - ss_1v32
     - 0.6660
     - 4.704
     - 39.4
     - 0.84
   * - ff_1v08
     - 0.5136
     - 3.821
     - 33.7
     - 0.88
   * - ff_1v32
     - 0.4606
     - 4.136
     - 42.5
     - 1.03

The buffer takes 34 to 43 uA, under its 0.15 mA budget at every corner. The block takes 3.82 to
4.70 mA, over the 2.5 mA limit of the current row at every corner, and ring and bias alone take
3.79 to 4.66 mA against their 2.2 mA budget. Both stay unmet, out of reach together with the
half-period budget after three attempts (doc/studies/rework.rst, section 9). The buffer's share
does not change that.

In ``signoff run`` the current row is measured on the ring's schematic until the ring is drawn.
The run of .ci/run on commit de0d97e gave the figures below, all but ff_1v08 over the limit, and
cnt_clk_fails 0 at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - supply.idd_ma on the schematic (mA)
   * - tt
     - 2.702
   * - tt_1v08
     - 2.639
   * - tt_1v32
     - 2.723
   * - ss_1v08
     - 2.748
   * - ss_1v32
     - 2.942
   * - ff_1v08
     - 2.485
   * - ff_1v32
     - 2.524

The supply figure was compared once with a second simulation. At tt on the schematic the search
found Vctrl 0.4602 V and 2.6717 mA for ring and bias (the total less the buffer's 29.4 uA). A DC
operating point of the same netlist at the same Vctrl, with the ring resting at its balance, gave
2.7427 mA, 2.6 % more. Every stage draws its tail current whatever its phase, so the two agree
within the 5 % that the test allows (tests/test_supply.py,
test_ring_current_against_its_dc_balance, commit c222992). The tune testbench's
current, interpolated between its sweep points, is a third source: 4.266 mA at tt and 4.749 mA at
ss_1v32 on the extracted cells against 4.240 and 4.704 mA from the supply testbench.

5 Corner crossings
==================

The tune testbench was run once outside CI at the crossings of doc/studies/crossings.toml on the
extracted cells with the wiring estimate and the buffer (``maple tune --corner-file
doc/studies/crossings.toml --extracted build/extracted --wiring estimate``, commit c222992, 17 min
39 s with 4 corners at a time). Every point was live and CNT_CLK passed at every point. The
figures are given below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - period_min (ns)
     - period_max (ns)
     - dead points
     - cnt_clk_fails
     - Vctrl at 1.98 ns (V)
     - current there (mA)
   * - ss_1v08_m20 (ss, 1.08 V, -20 C)
     - 1.772
     - 9.149
     - 0
     - 0
     - 0.7629
     - 4.034
   * - ff_1v08_85 (ff, 1.08 V, 85 C)
     - 1.471
     - 3.517
     - 0
     - 0
     - 0.5265
     - 3.922
   * - ss_1v08_bcs (ss with bcs passives)
     - 1.842
     - 7.453
     - 0
     - 0
     - 0.7721
     - 4.055
   * - ff_1v32_wcs (ff with wcs passives)
     - 1.118
     - 3.518
     - 0
     - 0
     - 0.4838
     - 4.223

6 Guard rings
=============

``make check-guard`` runs ``maple.checks.guard_ring`` on the drawn maple_interp. An rppd unit is
found as the kit's LVS finds it (PolyRes under EXTBlock, pSD and SalBlock, with two poly heads),
units are joined into strings through their head nets, and a dummy joins the string whose row it
continues. A ring is a hole in the merged ptap (Activ with pSD, outside NWell). The smallest ring
round each string must hold that string alone, with no other string's unit, MOS gate or resistor
inside, and its diffusion must reach a VSS label. The strings are counted against the design file
(2 in maple_interp, 22 in the ring's layout once it is drawn) and matched to their rings one to
one, so an outer ring round the resistor group never stands in for a string's own ring. The check
passes on the drawn maple_interp, and the planted fault no_guard_ring, which draws the N string
without its ring, fails it with "string N0: no closed ptap ring round it".

Two cases are listed misses in tests/test_guard_ring.py. Rings tied to separate VSS islands each
pass, because the check does not ask that a cell's VSS labels be one net, and a device other than
a MOS gate or a poly resistor (a MIM capacitor) inside a string's ring is not seen.

7 Later changes
===============

The differential-pair buffer and the source-coupled cells of this study were replaced by the
inverter buffer and the complementary cells of doc/studies/complementary.rst. doc/studies/cntbuf.py
now runs on the inverter buffer. The supply testbench's second source of section 4, the DC balance
of the ring, does not apply to a ring that draws current only while it switches, and was replaced
by the tune testbench's current at the same Vctrl (tests/test_supply.py).
