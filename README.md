# maple-ring

maple-ring sizes, draws and signs off differential ring-oscillator delay lines with passive
interpolation, the fine stage of a time-to-digital converter for fast photodetector readout. The
first block, `maple_ring`, is built in IHP SG13G2 at 1.2 V. It contains 11 inverting differential
delay stages in a ring, a 4-way rppd interpolator between neighbouring stage outputs, a
counter-clock buffer on one tap pair and its own bias. With 11 stages, 4 taps and 2 edges the ring gives 88 codes a period, so the 22.5 ps target
bin sets a period of 1.98 ns and a stage delay of 90 ps.

## 1 Design

Each stage (`maple_delay`) is a complementary differential stage: two CMOS inverters, OUTP driven
from INP and OUTN from INN, share one nMOS tail (gate VBN) and one pMOS header (gate VBP), and a
weak keeper of two small inverters back to back holds OUTP and OUTN apart. The outputs swing from
rail to rail, and the stage draws current only while it switches. The bias (`maple_bias`) turns
VCTRL into a control current through a degenerated nMOS, adds a floor current so that the ring
stays live at the bottom of the control range, and mirrors the sum from the header diode at VBP
into the tail diode at VBN. The floor is the gate-source voltage of a long nMOS across an rppd
chain, so it grows where the process is slow and shrinks where it is fast, and a start-up branch
pulls VBP down while the floor node is low. VCTRL drives no stage gate.

The P string of stage k runs from outP(k) to outN(k+1), and the N string from outN(k) to
outP(k+1), so both ends of a string move in the same direction one stage delay apart. Each string
(`maple_interp`) has 4 equal segments, each made of two rppd units placed A B C D D C B A, with a
dummy unit at each end and its own ptap guard ring.

Each tap pair is read differentially, as the sign of TP(i) - TN(i), and every DNL and INL figure
holds for that reading. A sampler that compares one tap of a pair with a fixed threshold, such as a
standard-cell flip-flop on TP(i) alone, misses the specification's DNL limit at several corners.

The counter-clock buffer (`maple_cntbuf`) turns the tap pair TP0, TN0 into CNT_CLK, a full-swing
clock for the coarse counters. Three inverters run from TN0 to CNT_CLK, so CNT_CLK rises with TP0,
and TP0 drives a copy of the first two, so both taps carry the same load.

The whole block (`maple_ring`) is drawn from the design file like its cells. The stages stand in
one row in the interleaved order 1 11 2 10 3 9 4 8 5 7 6, so that the wire from stage 11 back to
stage 1 is no longer than the others, with one row of string pairs above and one below. Every tap
pin sits on the block's edge next to its string, in floorplan order, and every nMOS, pMOS and
resistor group stands in its own guard ring. The block measures 228.2 x 49.3 um (11,246 um2).

The cells are listed below.

| cell | contents | views |
|---|---|---|
| maple_delay | one differential stage | schematic, layout |
| maple_bias | V-to-I with floor current and start-up, header and tail diodes | schematic, layout |
| maple_interp | P and N strings of one stage | schematic, layout |
| maple_cntbuf | counter-clock buffer on TP0, TN0 | schematic, layout |
| maple_ring | 11 maple_delay, maple_bias, 11 maple_interp, maple_cntbuf | schematic, layout |

The sizes have one source, design/maple_ring.yaml. The schematics in cells/, the testbenches in
benches/ and the layouts in build/gds/ are all rendered from it. The cell netlists and the
testbenches are committed, and CI renders them again and fails if they differ. The design file
also holds the Vctrl of the 1.98 ns point and the slope of the logarithm of the period there, at tt
and at each corner of the specification. The supply testbench starts its search from the corner's
entry, and the tune testbench times the first pause of its sweep from the tt entry.

signoff runs three testbenches on its own extraction of the drawn ring. The tune testbench sweeps Vctrl from 0.3 to 0.9 V and
judges each point live by the rules of the plan's testbench conditions, among them that TP0 and TN0
cross VDD/2 in opposite directions within one stage delay and that the period is 20 to 24 times
the delay from TP0-TN0 to TP4-TN4. It prints the period figures, the dead points and
cnt_clk_fails, the number of live points at which
CNT_CLK does not cross 20 % and 80 % of VDD once each way in every measured period. That figure is
held at 0 by a row of signoff/maple_ring.toml and gates neither liveness nor the operating point.
Each tune point is one transient, paused at a first estimate and resumed until it holds the 12
rising edges of TP0-TN0 that the liveness rule needs and half a period after the last, or
reaches 130 ns, so a short estimate costs a resume and never a second transient.
The supply testbench (benches/supply_run.py, a signoff command) finds the 1.98 ns point by a
secant search on the logarithm of the period and prints supply.idd_ma, the VDD current averaged
over 4 periods there. A first run within 1 % of 1.98 ns ends the search, and its own current is
then the figure.

The code-density testbench (benches/density_run.py, a signoff command) starts at the corner's
1.98 ns point from the design file and takes the Newton step from its tuning slope, then a secant
step, until a transient (transient A) runs within 3 % of 1.98 ns. Each transient settles for 3
periods and records the next 2.8, which hold two whole periods. The crossing times of all 44 tap
pairs in both directions give the bins directly, and from them dnl_sys, the largest distance of a
bin from the mean of its tap position over the 11 stages. The same times, averaged over the two
periods, feed the behavioural Verilog model of the ring (views/verilog/maple_ring.v), which the
sampler testbench benches/density_sampler.v runs in Icarus Verilog with 176,000 hits at uniform
random times over 10 of its periods (2,000 a code, seed 1). The sampler decodes the 44 tap
states into one of 88 codes with a table of the states, counts the periods with two counters on
CNT_CLK (one on each edge), and takes a second sample 25 ns after each hit, as the reference
design's two calibration strobes do. The code histogram gives dnl_max_lsb and inl_max_lsb, and
the strobe interval over the mean code count gives the code-density bin. Transient B then starts
at the same Vctrl from a kick on the middle stage's output in the other sense, and its period over
88 is the frequency bin, against which bin_agree_pct is taken. A mismatch sample is judged on
lin_ok alone, so it runs no transient B.

The figures of the density testbench are listed below.

| figure | meaning |
|---|---|
| dnl_max_lsb, inl_max_lsb | largest \|DNL\| and \|INL\| from code density, INL without the mean removed |
| inl_fit_max_lsb | largest \|INL\| with its mean removed, for information |
| lin_ok | 1 when both stay within 0.6 and 1.5 LSB, else 0 |
| dnl_sys_lsb | systematic DNL from the crossing times |
| dnl_cross_max_lsb, half_diff_lsb | largest \|DNL\| and the half-period difference from the crossing times |
| bin_cd_ps, bin_freq_ps, bin_agree_pct | code-density bin, frequency bin of transient B and their difference |
| vctrl_op_v, period_ns, runs | the operating point, transient A's period and the number of A transients |

## 2 Use

Two commands cover the work.

| command | result |
|---|---|
| `make ring` | installs the package, renders netlists and layouts, extracts the drawn cells, runs `signoff run signoff/maple_ring.toml` |
| `make test` | runs `make check-guard` and `make extract`, then pytest beside `signoff run signoff/maple_ring.toml` whole, then prints pytest's log and signoff/pending |

The last line of `make ring` is signoff's verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, signoff/pending, which CI prints.
Their run times on a clean clone are given below, and doc/run_times.rst gives the parts.

| command | run time on 2 cores | run |
|---|---|---|
| `make ring` | 30 min before the density testbench, not measured since | clean clone of commit 95fb5e8, empty HOME, `taskset -c 2,3 make ring` |
| `make test` | about 51 min | .ci/run on a clean clone of commit b735250 took 51 min 32 s, installs and layouts included |

`make test` needs no `make install`. The Makefile runs the package from the clone as
`PYTHONPATH=src python3 -m maple.cli`, and tests/conftest.py puts src/ first on the tests' path, so
only NumPy, PyYAML, pytest and KLayout's Python module must be importable. The console script
`maple` exists only after `make install`.

Other targets are `make install`, `make netlists`, `make layout`, `make signoff`,
`make extract` and `make check-guard`, which runs `maple.checks.guard_ring` on the drawn
maple_interp and on the drawn maple_ring: every string must lie inside its own closed ptap ring, which encloses no other
string or device and reaches VSS, with the rings matched one to one to the strings of the design
file. The netlists and layouts are made again whenever the name or the content of the chosen design
file changes (build/design.stamp), so `make layout DESIGN=other.yaml` draws other.yaml even when
it is older than the layouts in build/gds. Four more targets run studies outside CI on the drawn
cells.

| command | result |
|---|---|
| `make extracted-tune [WIRING=none]` | the tune testbench at the 7 corners on the ring's schematic over the extracted cells, with an estimate of the ring's own wiring |
| `make extracted-supply [WIRING=none]` | the supply testbench at the 7 corners on the same composition, with the counter-clock buffer fed apart to give its share |
| `make probe [NETLIST=extracted] [VCTRL=0.6672] [SEED=1] [MISMATCH=inverter]` | 40 mismatch samples (SAMPLES) at ss_1v08 (CORNER) and one VCTRL with the seeds SEED to SEED + 39, giving DNL, INL, the half-period difference and the yield. Without VCTRL the corner's operating point on the chosen netlist is found first, as by `make op`. |
| `make op [CORNERS=tt,ss_1v08] [NETLIST=extracted]` | the VCTRL, current, swing, crossing slope and bins at the 1.98 ns point of each corner, found by a secant search on the mismatch probe's deck from the design file's tuning entry |

They call the package's own commands, `maple tune`, `maple supply`, `maple probe` and `maple op`, which run plain ngspice
with one thread a run and take `--jobs` for the number of runs at a time. `maple probe` takes
`--seed` for the first seed and finds the operating point itself when `--vctrl` is left out.

The probe is meant to run at the 1.98 ns point. At ss_1v08 that point is 0.6672 V on the extracted
cells with the wiring estimate (`maple op` at commit a3a8cef, in the study of the complementary
cells, section 3.3) and 0.5487 V on the schematic (`maple op --corners ss_1v08` at commit e3ca646).
`NETLIST=extracted` and the two extracted targets run `make extract` first, and so do `make ring`,
`make test` and CI.

The wiring estimate is on by default with the extracted cells and off on the schematic. This holds
for the Makefile, whose WIRING=estimate is passed only with the extracted cells, and for the
commands, which take the estimate when `--extracted` is given without `--wiring`. WIRING=none or
`--wiring none` leaves it out. The estimate reads the drawn cells in build/gds. WIRING=drawn or
`--wiring drawn` replaces the composition by the flat extraction of the drawn ring
(build/extracted/maple_ring.spice), which holds the ring's own wiring.

`--extracted build/extracted` reads signoff's extraction, which `make extract` writes, so
`make extract` must run before such a command is typed by hand. Without it the command stops with
the line `maple: build/extracted: no such folder of extracted cells; run make extract first`.
The extracted cells are simulated with ngspice's KLU solver, because the floating rppd bodies of the extraction
make the default solver about 14 times slower.

## 3 Tools

The project needs the tools below. They are on the machine, except the Python packages, which
`make install` and .ci/run install.

| tool | use |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction and specification rows |
| ngspice 45 | simulation, with the kit's OSDI models |
| KLayout | layout generators (klayout.db with the kit's SG13_dev PCells) and the kit's DRC and LVS decks |
| Magic, Netgen | extraction and matching inside signoff |
| IHP SG13G2 kit | under $PDK_ROOT (default /opt/pdk) |
| Icarus Verilog 13 | the behavioural ring model and the code-density sampler (iverilog, vvp) |
| Python 3.11 | the `maple` package, with NumPy, PyYAML and pytest |

The package `maple` has the console script `maple`, with the commands `render`, `tune`, `supply`,
`probe`, `op`, `wirecap`, `mc` and `cal`; `tune`, `supply` and `op` take `--corner-file` for corners outside the specification, such as
the crossings of doc/studies/crossings.toml. `maple.size.trade` and `maple.size.offset` hold the arithmetic of the trade between the
ring's current and its half-period spread, and the stage offset from the kit's mismatch, which
`maple size ring` will use. The design file names its delay-cell architecture (`complementary`, or
`source_coupled` for the earlier cells kept in tests/cases/source_coupled.yaml), and every command
takes `--design`. `maple wirecap` reads the flat extraction of the whole ring
(build/extracted/maple_ring.spice), subtracts what the extracted cells put on each tap net, and
tabulates the ring's own wiring on the 88 tap nets by tap position, with every net more than
0.3 fF from the mean of its position marked, against the wiring estimate of the composition.
It exits 0 when the table is made, whether the aim is met or not.

`maple mc ring --runs 40 --vdd 1.08 --seed 7` runs the code-density testbench on mismatch samples
with the seeds 7 to 46 at the specification's corner of that supply and process (`--process`, ss
by default), with the netlist options of the other commands and `--jobs`. It prints each sample's
operating point, |DNL|, |INL| and lin_ok, the yield against the specification's 0.95, and
histograms of |DNL| and |INL|. `maple cal --period 25ns --mean-code 1844.94` prints the mean bin
of a calibration, the interval over the mean code count, here 13.551 ps. The commands
`maple lut`, `maple size` and `maple cace` are not built yet and are listed in signoff/pending.

## 4 Specification and open items

The specification is the locked file signoff/maple_ring.limits.toml, which signoff/maple_ring.toml
includes. Every row, cell, view, command and fault that is not met or not built yet is a row of
signoff/pending, with its reason. The jitter testbench of the stretch row is not built, so that row
has no figure, and as a stretch row it is not on the pending list. The complementary cells of
section 1, their bias, their figures on the extracted cells and their comparison with the
source-coupled cells are in doc/studies/complementary.rst. The earlier studies describe the
source-coupled cells that came before: doc/studies/central_cells.rst, extracted_load.rst, rework.rst
and counter_clock.rst. The layout of the whole ring, the capacitance of its tap nets and its figures
after extraction are in doc/studies/ring_layout.rst. The code-density testbench, its behavioural
sampler, its figures at the seven corners and under mismatch, the four faults it carries and the
second sources of its figures are in doc/studies/density.rst. The measured run times are in
doc/run_times.rst, and doc/design_review.rst lists each design-review finding and the test or run
that covers it.
