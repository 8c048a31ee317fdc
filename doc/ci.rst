CI and the cost of the benches
==============================

.ci/run installs the project's Python packages into build/venv and runs the README's test command, ``make test``, which runs each step in turn and prints its wall time as it ends. CI must end within 60 minutes on two cores (kotta-sizer architecture, CI). This page gives the measured time of each step, the cost of the offset and convert benches against the benches of the fourth review, and the signoff run projected on the extracted slice, which is not built yet.

Measured on two cores
---------------------

Every run is on this machine (8 cores, 23 GB), pinned to two cores with ``taskset -c 0,1``, in a fresh clone with an empty HOME. The first is commit 19f49ec, the last of issue 21, with each target of ``make test`` run and timed in turn, as ``make test`` now does itself; the others are .ci/run on commit c3b8117 and, at the sizes of ``kotta-sizer size``, on e4be6bc, which printed the times below. A step of the architecture's table holds these targets: build is ``make all`` and ``make check-generated`` (netlists, layouts, geometry, the fit, the gm/ID tables and the delay correction); pytest and the project's own checks are ``make pytest`` to ``make pending``.

==================================== ========== ================= ================= =================
step                                 budget     19f49ec           c3b8117           e4be6bc
==================================== ========== ================= ================= =================
install (``make venv``)              3 min      26 s              26 s              50 s
build                                4 min      236 s             202 s             217 s
pytest and the project's own checks  8 min      541 s             204 s             351 s
signoff run                          40 min     1212 s            598 s             477 s
whole                                60 min     33 min 36 s       17 min 10 s       18 min 15 s
==================================== ========== ================= ================= =================

At e4be6bc pytest took 103 s, of which the short search of tests/test_size.py is the largest new part, ``make predict-check`` 63 s with its 60 Monte Carlo operating points of the diode load's current, and ``make latch-check`` 96 s. The full search of ``make size`` is not part of CI (13 min 39 s on two cores, doc/sizing.rst).

Everything outside the signoff run took 7 min 12 s at c3b8117, against 15 min allowed. Most of the build is ``kotta-sizer fit``, which rebuilds data/pelgrom.json from 1000 pairs at each of 16 geometries of both devices so that ``make check-generated`` can fail on a difference; it is kept. The project's own checks fell because ``make predict-check`` runs 60 offset samples where it ran 200 (274 s to 33 s), ``make latch-check`` 60 samples where it ran 100 (134 s to 80 s), and ``make predict-check`` reads the runs of ``make slice-op`` and ``make convert-check`` instead of running the same decks again. The signoff run fell with the benches' cost.

The fourth review measured 39 min 21 s for .ci/run on two cores at its own commit, with 22 min in the signoff run.

The benches on one core
-----------------------

``make bench-cost`` runs each bench alone on one core, at vcm = 1.3 V on the Monte Carlo sample of seed 1 at each corner, twice, and prints the lesser CPU time of the ngspice process. The figures below are from its run on core 5 at commit c3b8117, while cores 0 and 1 ran CI; between runs of ``make bench-cost`` on this machine a bench's time differed by up to about 10%, which is why each bench is timed twice and the lesser time kept.

========== ========== =================== ======= ==============
bench      corner     fourth review (s)   now (s) times cheaper
========== ========== =================== ======= ==============
offset     tt         4.19                1.82    2.30
offset     ss_hot     3.81                1.78    2.14
offset     ff_cold    4.17                1.86    2.24
convert    tt         6.68                3.04    2.20
convert    ss_hot     8.38                3.10    2.71
convert    ff_cold    6.95                3.04    2.29
slow_ramp  tt         2.62 (unchanged)
slow_ramp  ss_hot     2.58 (unchanged)
slow_ramp  ff_cold    2.52 (unchanged)
========== ========== =================== ======= ==============

Over the three corners the offset bench is 2.23 times cheaper and the convert bench 2.40 times. Both keep every step of the search as a decision of OUT (benches/README.md). The offset bench's searches take 8 and 6 decisions where the narrow brackets hold, against 14 each before, and its vos_mv decisions last 2.1 us instead of 4 us. The convert bench's trip search takes 8 decisions against 14, and its follower search rewrites PD with alter instead of resetting the circuit before each of its 50 operating points, since a reset reads the circuit again. What is left of the offset bench is the reading of the kit's models, three resets and the operating point that starts each decision; the convert bench keeps its row of 11 us at steps of 2 ns.

The same figures
----------------

``make bench-compare`` runs the benches of the fourth review (benches/review4) and the present ones on signoff's own decks of the last ``make signoff``, with the same models, seeds and netlists, and writes every figure of both into data/bench_compare.csv. signoff runs the convert bench on samples only, so its nominal runs take the header of the nominal offset run at the same point. A figure is the same when the two differ by no more than its resolution: 0.05 mV for vos_mv and vres_mv, one step of the row (2 ns) for delay_ns, and the last printed digit for the figures that no search sets (az_error_mv, ivdd_ua, kick_mv and transitions). In this run every such figure came out equal in every printed digit. Its run on this machine read the signoff run that ``make signoff`` made at commit 22349e0 (the benches there differ from the present ones in comments only, which signoff drops):

=========== ======================================================= ============ ========= ============
bench       runs                                                    figure       the same  one cell off
=========== ======================================================= ============ ========= ============
offset      90 samples at vcm = 1.3 V, 9 nominal, 9 of the fault    vos_mv       107       1
offset      the same 108                                            vres_mv      108       0
offset      the same 108                                            az_error_mv  108       0
convert     60 samples at vcm = 1.3 V, 9 nominal                    each figure  69        0
=========== ======================================================= ============ ========= ============

The one run a cell off is the fault halved_input_width at tt and vcm = 0.95 V, 23.525 mV before and 23.575 mV now, within the search's resolution of 0.05 mV. No run differs by more than its resolution, so no kotta:miss:bench_compare row stands. Over the 108 offset runs, vos_mv took 8 decisions in 83, 9 in 18 (an end decided again at 10 ns) and 13 or 14 in 7 (the fallback); vres_mv 6 in 97, 7 in 2, and 14 or 15 in the 9 runs of the fault, whose residual lies outside the narrow bracket. The convert bench took 8 decisions in 54 of its 69 runs, 9 in 11 and 21 in 4. The estimates' constants, 1.25 mV at COL per mV at the gates and the widths of the narrow brackets, were set by reading the figures of a signoff run with the benches of the fourth review on these same seeds. They move the count of decisions and not the figure, since a bracket that does not hold falls back to the full one, so the counts above come from the seeds that the constants were read from.

The extracted slice, projected
------------------------------

The same run of ``make bench-cost`` timed the offset bench at tt on the slice with three input pairs: without its dummy units (50 kit instances in the slice), as drawn (62) and as signoff extracts it from the GDS (62 instances with the wiring's capacitances). The extracted pair cost 0.981 of the drawn one, and the 12 dummies 1.67% of a run each. The capacitances of Magic's extraction join nets that the schematic has and add no node, so the projection takes the extraction factor as 1 where it measures less. The legal arrays with their rings hold about 128 kit instances (kotta-sizer architecture, CI), 66 more than the schematic, which gives a factor of 1 + 66 x 1.67% = 2.11 on every bench run.

========== ============================================ ============ ================= =================
bench      runs in one signoff run                      s per run    CPU, schematic    CPU, extracted
========== ============================================ ============ ================= =================
offset     270 samples, 9 nominal, 9 halved_input_width 1.82         8.7 min           18.4 min
convert    180 samples                                  3.06         9.2 min           19.3 min
slow_ramp  9 nominal, 9 transparent_latch               2.57         0.8 min           1.6 min
noise      3                                            not built
gradient   1                                            not built
all built                                                            18.7 min          39.3 min
========== ============================================ ============ ================= =================

On two cores the built benches take 9.3 min of the signoff run on the schematic, where the whole signoff run measured 598 s, and a projected 19.7 min on the extracted slice. With the 7 min 12 s outside the signoff run, the extracted slice's CI is projected at about 27 min plus the signoff run's extraction, DRC and LVS of the whole slice and the noise and gradient benches, none of which exists yet, against the 60 min allowed. The first extracted slice is timed before the benches are fixed (kotta:cell:comparator_slice).

Monte Carlo outside CI
----------------------

``make mc-long`` runs ``make predict-check`` at 300 offset samples and ``make latch-check`` at 300 samples (DR-20); doc/sizing.rst and cells/latch/README.md give its figures. CI runs each at 60.
