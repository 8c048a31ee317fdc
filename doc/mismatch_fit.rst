Mismatch fit and gm/ID tables
=============================

The sizing stage predicts the offset of every unit from a coefficient fitted to the kit's own statistical models, never from a textbook value (architecture: Mismatch fit; design review DR-1). This page says how the fit and the gm/ID tables are made, what the last runs on this machine gave, and which figures miss. Every figure names the command that made it; all were run on 2026-12-25 on a machine with 8 cores.

The runner
----------

kotta_sizer/spice.py is the project's one ngspice runner. It copies the ``.param`` and ``.include`` lines of a section of the kit's combined model library into each deck, with the paths resolved, instead of a ``.lib`` line, and writes the kit's ngspice init file with ``set num_threads=1`` into each deck's own folder. Samples are split over decks of 50 pairs, each with its own fixed seed, and the decks run on a pool with one worker per core the process may use.

``make bench-fit`` runs nfet_01v8 pairs at W = 1 um, L = 1 um under tt_mm from the first seed 700001, once as one ngspice process per pair with ``.lib`` (20 pairs, one after another) and once through the runner (1000 pairs). Its run gave:

.. list-table::
   :header-rows: 1

   * - route
     - pairs
     - wall a pair
     - CPU a pair
     - workers
   * - one process per pair, ``.lib``
     - 20
     - 3974 ms
     - 3971 ms
     - 1
   * - runner, decks of 50 pairs
     - 1000
     - 1.43 ms
     - 8.75 ms
     - 8
   * - runner, decks of 50 pairs, ``taskset -c 0,1 kotta-sizer bench-fit --single 2 --pooled 1000 --workers 2``
     - 1000
     - 4.55 ms
     - 8.76 ms
     - 2

The ratio of wall time a pair is 2784 on 8 workers and 1092 on 2; the ratio of CPU time a pair is 454 (565 in the two-core run, whose ``.lib`` side had only 2 pairs). The goal of at least 300 is met on both counts. The first pair of each route has the same seed and gave -3.4912 mV by ``.lib`` and -3.4912 mV by include lines, so the include lines load the same models (DR-3).

The same seeds give other draws without the kit's init file: the first pair of ``make pair-mc``'s first deck moved from 2.07 mV to -1.98 mV when the init file was added, run by hand on the deck that ``make pair-mc`` wrote. The runner therefore always writes it.

The fit
-------

``make fit`` (``kotta-sizer fit``) runs, for each of nfet_01v8 and pfet_01v8, a grid of W = 0.5, 1, 2, 4 um by L = 0.5, 1, 2, 4 um, all inside the kit's bins (checked against the bin limits of the kit's FET models before any run). Each geometry has 1000 bare diode-connected pairs under tt_mm at a fixed current density (0.3 uA per square for nfet_01v8, 0.1 uA for pfet_01v8, gm/ID about 20 and 16), and 300 pairs at a second density in strong inversion (8 uA and 2.5 uA per square, gm/ID about 7). The coefficient is fitted in the kit's own form: for nfet_01v8 the coefficient times the geometry factor of kotta_sizer/mismatch.py, for pfet_01v8 the plain law. Only the coefficient is fitted, weighted on each geometry's variance, with its standard error A/sqrt(2 Σ(n-1)). data/pelgrom.json holds every geometry's sigma, prediction, residual and seeds; build/pelgrom.png plots sigma against 1/sqrt(WL) with the fitted curve.

============ =========================== ======================= ===============================
device       fitted A_VT of a pair       model text by hand      worst residual
============ =========================== ======================= ===============================
nfet_01v8    4.6981 ± 0.0263 mV·um       sqrt(2)·3.356 = 4.746   -4.43% (-1.98 SE), W 0.5, L 1
pfet_01v8    8.1906 ± 0.0458 mV·um       sqrt(2)·5.856 = 8.282   -6.84% (-3.06 SE), W 0.5, L 1
============ =========================== ======================= ===============================

Both agree with the model text within three standard errors (1.8 and 2.0 standard errors); tests/test_fit.py makes that comparison on the committed file, and recovers a known coefficient from synthetic pairs while failing one twice as large.

The current-factor term is the variance left in the strong-inversion run after the threshold term, referred to a current factor through ID/gm and weighted over the grid. It must be zero within its standard error:

============ =============================== =================================
device       A_beta² after the threshold      judgement
============ =============================== =================================
nfet_01v8    -0.102 ± 0.374 %²·um²            zero within one standard error
pfet_01v8    +0.994 ± 0.680 %²·um²            1.46 standard errors: listed as kotta:miss:current_factor_pfet_01v8
============ =============================== =================================

``make strong-probe`` runs 50 pairs at W = L = 0.5, 1 and 4 um of each device with the same seed (4242) at both densities and compares the offsets pair by pair. In its run the strong-inversion offsets were the moderate-inversion offsets times a scale, with a correlation of 1.000000 and less than 0.1% of the rms left over: nfet_01v8 0.9983, 1.0092 and 1.0168, pfet_01v8 0.9920, 1.0111 and 1.0210 at the three sizes. The kit draws no current factor of its own; its threshold shift weighs a little more in strong inversion on large units and a little less on small ones. By hand, a scale of 1.0210 at W = L = 4 um adds 4.2% of the threshold variance, which through ID/gm at gm/ID = 7.06 is 0.042 · 8.19² · (7.06·10⁻³)² · 10⁴ = 1.4 %²·um² of A_beta², and a scale below 1 on small units takes some away; the weighted pfet figure of +0.994 lies between. The term the fit reports is this bias dependence of the threshold's weight, not an independent current factor, and the one-standard-error rule still lists the pfet figure as unmet.

The area checks take four times the gate area two ways, each against the band of three standard errors that two runs of 1000 pairs allow (9.5%):

============ ======================================= =========================================================
device       four units at W = 1, L = 1 um            W and L doubled from 0.5 um
============ ======================================= =========================================================
nfet_01v8    0.5027 of one unit's sigma, inside       0.3318, -33.6% from half: listed as kotta:miss:area_scaled_nfet_01v8
pfet_01v8    0.4859, inside                           0.5103, +2.1%, inside
============ ======================================= =========================================================

The nfet departure is the geometry factor: it is 3.99 at W = L = 0.5 um and 1.35 at W = L = 1 um, so the kit's own form predicts a ratio of 0.338, and the plain law's half does not hold for small nfet units. The row stays listed because the plain check misses, as the issue asks.

``make fit`` took 54 s wall on 8 cores (5 min 20 s user, 1 min 22 s system CPU) and 2 min 59 s wall under ``taskset -c 0,1 make fit`` on two cores, against the goal of five minutes on two cores. A second run on 8 cores wrote a file equal byte for byte to the first. CI rebuilds it in ``make check-generated`` and compares it with the committed file; ``make fit-check`` judges the committed file against signoff/pending without simulating.

gm/ID tables
------------

``make gmid`` (``kotta-sizer gmid``) sweeps VGS from 0 to the corner's supply in 20 mV steps at VDS = 0.9 V (the pfet mirrored, source and bulk at the supply) for W = 0.42, 1 and 4 um and L = 0.15, 0.25, 0.5, 1, 2, 4, 8, 16 and 20 um, at the specification's corners as signoff/comparator.limits.toml names them (tt at 27 C, ss at 85 C, ff at -40 C). The kit models no L beyond 20 um. Each instance has nf = 1 and the drain and source geometry that the xschem schematics give every kit instance. It writes gm/ID, ID/W, gm/gds, Cgg/W, the gate-source capacitance Cgs/W (intrinsic with its overlap), the gate-drain overlap Cgd/W, the drain junction Cdb/W and fT into data/gmid_nfet_01v8.csv and data/gmid_pfet_01v8.csv, keeping the points from gm/ID's peak on where gm/ID falls. Cgg is the kit model's intrinsic gate capacitance plus its three overlap capacitances. The lookups in kotta_sizer/gmid.py take a point by gm/ID, by ID/W or by VGS, interpolate in log L and log W between the grid's lengths and widths, and fail outside the table, so a finger wider than 4 um or a unit longer than 20 um is refused.

The same run writes data/body_nfet_01v8.csv and data/body_pfet_01v8.csv, the threshold against the source-bulk reverse bias from 0 to 1.2 V, which the lookups add to VGS when given a source above its bulk, and data/switch_nfet_01v8.csv and data/switch_pfet_01v8.csv, the channel conductance at VDS = 0 of a 0.42 um wide switch against the level that it passes (gate at the supply for the nfet and at 0 for the pfet, bulk at its rail). At the auto-zero levels of the slice these give the transmission gate within 0.5% of the resistances that ``make slice-op`` prints (tests/test_gmid.py).

Lookups at W = 4 um and L = 1 um from the committed tables:

============ ======== ======== ============ ======== ============ ===========
device       corner   gm/ID    ID/W (A/um)  gm/gds   Cgg/W (F/um)  fT (Hz)
============ ======== ======== ============ ======== ============ ===========
nfet_01v8    tt       10       4.52e-6      145      5.94e-15     1.21e9
nfet_01v8    tt       20       3.84e-7      165      5.22e-15     2.34e8
nfet_01v8    ss_hot   10       3.50e-6      149      5.76e-15     9.66e8
nfet_01v8    ff_cold  10       6.61e-6      141      6.17e-15     1.70e9
pfet_01v8    tt       10       1.16e-6      336      5.25e-15     3.52e8
pfet_01v8    ss_hot   10       8.34e-7      340      4.95e-15     2.68e8
pfet_01v8    ff_cold  10       1.68e-6      329      5.58e-15     4.80e8
============ ======== ======== ============ ======== ============ ===========

tests/test_gmid.py compares gm from the operating point with the difference of ID over a 10 mV step of VGS (within 2%), reads ID/W back from the table at that point, and checks ID/W at gm/ID = 10 against the square law from the kit's mobility and oxide thickness for both devices (within a factor of 1.5, and nfet at least 2.5 times pfet, so a swapped device fails).
