Sizes file and predictor
========================

Every size of the comparator slice stands in sizes/comparator_slice.toml, and ``kotta-sizer predict`` predicts the slice's figures from that file without simulating. The search of the next stage (kotta:size:comparator) will steer by these predictions, so each is checked here against a hand calculation and a simulation first. The figures on this page come from the commands that each paragraph names, run on 2026-12-25 on a machine with 8 cores.

Sizes file
----------

The file lists every device of the slice's own cells (input_pair, the slice's tail, switches and AZ inverter, load_pair, second_stage, bias and latch) with its cell, its net map (D, G, S, B), model, W_finger, L, fingers and multiplier, the CDS capacitor of cds_cap, and each matched array with its pattern and dummy ring. Its first line says that it was written from the hand sizes of cells/comparator_slice/README.md. The pair cells' own files (sizes/input_pair.toml and its ABBA and cc4x4 variants) follow the same format, and the slice's file must agree with sizes/input_pair.toml.

A device of M units of F fingers is drawn as M x F kit instances of nf = 1, named NAME when there is one and NAME_0 upwards otherwise, because the kit scales nfet_01v8's threshold mismatch by a factor of each instance's W and L (DR-16). ``kotta-sizer netlist --sizes sizes/comparator_slice.toml`` writes W, L, nf = 1 and mult = 1 into those instances of the xschem schematics, adds or removes instances with their pin labels when a count changes, and leaves the topology to the schematic. ``make check-generated`` runs it, exports the netlists with xschem, and ``kotta-sizer schematic-check`` compares the export instance by instance (nodes, W, L, nf, mult and no instance left over) with the file. A diff in cells/ after the writer, or a disagreement in the check, fails CI.

Four arrays of the hand sizes cannot be drawn in their patterns (DR-15). Each is printed by ``kotta-sizer predict`` and ``kotta-sizer schematic-check`` and stands on signoff/pending as a kotta:pattern row until the search resizes it. The check fails when such an array has no row, and when a row stands for an array that forms its pattern.

============================ ========= ============================ ===============
array                        pattern   units per device             needed
============================ ========= ============================ ===============
load_pair MP1, MP2           cc4x4     3 of pfet 2/8                8
load_pair MN1, MN2           ABBA      1 of nfet 0.42/16            2
second_stage MQ1, MQ2        cc2x2     1 of nfet 2/2                2
second_stage ML1, ML2        cc2x2     1 of pfet 2/4                2
============================ ========= ============================ ===============

The latch's cross-coupled pair is not a matched array, because it only holds what the set gate has decided and its mismatch moves no threshold.

Predictor
---------

The predictor takes each device's point from the gm/ID tables (doc/mismatch_fit.rst) at its own W per finger and L, at the specification's corners:

* Currents. The 0.5 uA reference of the benches (a diode nfet of 2/2) sets VB. The tail, the second stage's tail and the bias branches mirror it, the sources MP mirror MPB, and each mirror's current is moved by its gds times the difference of its own VDS from the table's 0.9 V. The diode load MN carries the difference of MP and half the tail. The supply current is the sum of the branches from VDD.
* Levels. The gates at auto-zero sit at MN's VGS. The input pair's and the second stage's sources sit one VGS below their gates and the cascode's one VSG above VBC, each VGS with the body effect of its own source level from data/body_*.csv.
* Offset. Each pair's sigma comes from data/pelgrom.json at its unit's own W and L, divided by the square root of its instance count, and is referred to the preamp gates by gm_MP / gm_M1, gm_MN / gm_M1, 1 / A1 for the second stage and 1 / (A1 A2) for the latch's set gate, exactly as the slice README's budget does. The divider C / (C + Cp) refers it to COL, with C from the capacitor's sides and Cp the whole gate capacitance of M1, overlaps included. The residual divides the preamp's share by 1 + A1.
* Delay. Y1 - Y2 settles from the 20 mV step to 2 mV of overdrive with C_Y / gm_MN, then come the mirror's pole, Z slewing a quarter of the supply onto the set gate (its gates taken at Z's rest level with RST low), and the latch's regeneration. This is the hand calculation of ``make convert-check``, with table values for simulated ones. The corrected delay multiplies it by the factor of data/delay_correction.json.
* Kick. Each event of the row that moves COL, and the largest of them, as the convert bench takes it (see Kick over the row).
* Constraints. The input pair's VDS at vcm = 1.3 V against 2 / (gm/ID), with the gates raised by 0.7 V times C / (C + 2 Cgd) and the fold node held by the cascode. The auto-zero loop's slow time constant, from the transmission gate's on-conductance (data/switch_*.csv) and the two-node loop of ``make offset-check``, counted in the 1 us phase against ln(700 mV / 0.08 mV) = 9.08. Each array's width across the strip from the area model, against 11.4 um (the 12 um strip less the shared rails).

``kotta-sizer predict`` prints the worse end over tt, ss_hot and ff_cold of each figure, and ``--corner`` one corner.

Predicted against simulated
---------------------------

At the hand sizes, at tt, ``kotta-sizer predict --corner tt`` against the hand figures of the slice README (``make slice-op`` for the offset budget and the current, ``make convert-check`` for the delay, each from its own simulated operating point) and against the schematic's figures of ``signoff run`` in ``make test`` at tt and vcm = 0.95 V (build/signoff/comparator/spec/values.csv). ``make predict-check`` fails when one of the first four predictions lies more than 5% from its hand figure.

=========================== ========== ========== ======================================== ============
figure                      predicted  by hand    signoff run, schematic, tt, vcm 0.95 V   predicted / signoff
=========================== ========== ========== ======================================== ============
offset sigma at COL (mV)    2.337      2.317      2.575 (30 samples)                       0.908
residual sigma (mV)         0.3996     0.3938     0.353 (30 samples)                       1.13
supply current (uA)         5.858      5.862      5.744 (mean of 20 samples)               1.020
delay, uncorrected (ns)     85.41      83.6       111.4 (mean of 20), 120.5 (worst)        0.767
delay, corrected (ns)       116.9                 120.5 (worst of 20)                      0.970
kick over the row (mV)      0.1858                0.2011 (mean of 20)                      0.924
=========================== ========== ========== ======================================== ============

Against the operating point of ``make slice-op`` with nominal devices, each entry predicted / simulated:

============================================ ============== ============== ==============
figure                                       tt             ss_hot         ff_cold
============================================ ============== ============== ==============
gates at auto-zero (V)                       0.975 / 0.981  1.035 / 1.047  0.922 / 0.923
input pair's VDS at vcm 1.3 V (V)            0.529 / 0.556  0.387 / 0.410  0.675 / 0.706
transmission gate (kOhm)                     40.6 / 40.3    40.3 / 38.3    31.1 / 31.1
A1                                           10.28 / 10.36  11.05 / 11.21  9.17 / 9.21
============================================ ============== ============== ==============

The predicted headroom errs low by 5%, because the body table raises the input pair's VGS a little more at fixed current than the kit does (doc/mismatch_fit.rst).

``make predict-check`` also runs 60 Monte Carlo samples of the offset bench at tt and vcm = 0.95 V through the project's runner (seeds 1 to 60, auto-zero open), the most that the specification allows a statistical check in CI (DR-20). They gave an offset sigma of 2.669 mV at COL (mean -0.026 mV) against 2.337 mV predicted, a ratio of 1.142, inside the band of 0.724 to 1.276 that three standard errors of a sample sigma give at 60 samples; that band fails a factor of 2. ``make mc-long`` runs the same check at 300 samples (seeds 1 to 300): 2.435 mV (mean +0.036 mV), a ratio of 1.042, inside its band of 0.877 to 1.123 and the 20% of DR-10. The hand figures of the check are read from the runs of ``make slice-op`` and ``make convert-check`` where those were made on the same netlists, and run again where not.

Kick over the row
-----------------

The convert bench reports the largest excursion of COL from its settled value in four windows of the row: after AZ falls, after RST is released, from RAMP's step to 2 mV past the trip point through the decision, and after RST is asserted. The predictor models each event that moves COL as a charge landing on G1, whose move the CDS capacitor C shares with the column load C_col (the 1 pF wire), faster than the pixel's follower can answer::

    dV_COL = Q C / (C C_col + C_G (C + C_col))

where C_G is M1's whole gate capacitance, overlaps included.

* AZ's fall. Q is the difference of the auto-zero nfet's and pfet's gate-drain overlaps at the auto-zero level, times the supply, because the pfet's charge returns one inverter later.
* The step. RAMP's step of 22 mV lifts G2 by 22 mV times C / (C + C_G). The pair's common source follows half of that, divided by 1 + gmb / gm, with gmb / gm the slope of the threshold against source bias in data/body_nfet_01v8.csv at the source's level, and Q is M1's gate-source capacitance (cgs_w of the gm/ID tables, the intrinsic part and its overlap) times that move. The fold node X1 also rises, but it charges through the cascode's source conductance while COL peaks, so M1's gate-drain overlap is left out.
* RST's assertion. The set node S swings the supply onto Z (the latch's kick onto Z, 86.5 mV at tt), and Z reaches COL through MQ1 in triode, the fold node and M1. No hand model here follows that path, so its transfer is fitted from the convert bench, as the delay's correction is (see below).
* RST's release moves no node that reaches COL, because S stays low while Z stands high, and the bench's window reads 0 mV. It is not predicted.

``make predict-check`` runs the convert bench with nominal devices at tt and vcm = 0.95 V, at the probe's finer steps of 0.1 ns, and fails when the predicted kick over the row lies more than 25% from the bench's, a band that fails a factor of 2 either way. It gave, on 2026-12-25:

=========================== ========== ================ ==========
event                       predicted  convert bench    ratio
=========================== ========== ================ ==========
AZ's fall (mV)              0.1062     0.1181           0.899
RST's release (mV)                     0
the step and decision (mV)  0.1858     0.2026           0.917
RST's assertion (mV)        0.06916    0.0611           1.132
over the row (mV)           0.1858     0.2026           0.917
=========================== ========== ================ ==========

The step sets the row's kick at every corner. The predictor takes the pair at its auto-zero point, while the bench's step comes at vcm, so the prediction does not follow the growth of the signoff run's kick with vcm (0.186 to 0.197 mV at tt and vcm 0.6 V, 0.201 to 0.218 mV at 1.3 V, cells/comparator_slice/README.md). Its worst over the corners is 0.1946 mV at ff_cold (``make predict``) against the signoff run's worst of 0.219 mV at ss_hot and vcm 1.3 V. Both lie more than 20 times under the 5 mV row.

Delay correction
----------------

The stage time constants leave out the slew of Y1 - Y2 from the far side of the step and the mismatch of the samples, so the predicted delay is multiplied by a correction (DR-14). ``make delay-fit`` (``kotta-sizer delay-fit``, also run by ``make check-generated``) runs the convert bench at ss_hot and vcm = 1.3 V for 20 Monte Carlo samples (seeds 1 to 20), takes the worst delay, 138.5 ns, and divides it by the delay that the predictor gives for the same sizes at ss_hot, 101.2 ns. The factor, 1.369, is written to data/delay_correction.json with every sample's delay. The search is to hold the corrected delay, 138.5 ns at the hand sizes, to the 200 ns row with a margin, and to simulate its best points at ss_hot before it chooses.

The same 20 runs give the kick after RST's assertion. Its worst sample, 0.065 mV at COL, over the latch's kick onto Z that the predictor gives at ss_hot, 81.3 mV, is the reset transfer of 7.993e-4, written to data/kick_correction.json with every sample's figure. The predicted kick of RST's assertion is the latch's kick onto Z at each corner times that transfer.

The latch's terms
-----------------

Each term of the latch is set beside its hand calculation and one simulation of ``make latch-check`` (benches/latch_op.sp, the latch behind a stand-in for the second stage, nominal devices, and 300 samples of tt_mm in ``make mc-long``; CI runs 60).

================================================ ========== ========== ===========
figure at tt                                     predicted  by hand    simulated
================================================ ========== ========== ===========
regeneration of Q - QB, 0.1 V to 0.9 V (ns)      0.443      0.412      0.262
set gate's threshold sigma on Z (mV)             22.09      15.56      16.44
kick onto Z as the set node rises (mV)           86.5       65.5       75.1
================================================ ========== ========== ===========

The predictor takes the regeneration with the pair's pfets at the whole supply, because MSET pulls QB down before Q rises and the nodes cross near ground. The simulation is faster than both, because MSET keeps pulling QB while MXP1 charges Q, and at ss_hot the hand figure misses its band (0.319 ns measured against 0.564 ns, kotta:miss:latch_regeneration). The regeneration is under 1% of the delay. The predictor keeps the README's bound for the threshold, both unit sigmas in quadrature, while the hand figure of ``make latch-check`` weighs each device by its share of the set gate's transconductance. Through A1 A2 the term is about 0.02 mV at the gates either way. The predicted kick counts the overlaps of the set gate and leaves out the charge of its channels, and it is a kick onto Z, which the second stage's gain keeps away from COL.

Area
----

The area model (kotta_sizer/area.py, over the named kit rules of kotta_sizer/rules.py) predicts each array from its unit pitch, the dummy ring in its legal form, the tap ring, the nwell of pfet arrays and the routing channels of each row, and each group of unmatched devices as a band with its taps. It stacks the cells along the strip, capacitors at the bottom, with a channel between bands. ``make area-check`` compares it with the drawn pair cells: input_pair 273.1 um2, input_pair_abba 292.7 um2 and input_pair_cc4x4 384.1 um2, each equal to its GDS's outline, because the model takes the pitch terms of the pair writer itself. The turned and pfet forms are drawn by no cell yet and are unchecked.

At the hand sizes the total is not predicted, because four arrays cannot form their patterns. Drawn in legal patterns by DR-15's rule (the units per device set to the pattern's count at the same W/L), the slice comes to 14.65 x 238.92 um, 3500 um2, over the 3000 um2 row, and two arrays are wider than the strip:

============================ ============================= ================ ===========
array                        legal form                    width x height   area (um2)
============================ ============================= ================ ===========
load_pair MP1, MP2           cc4x4 of 8 x pfet 0.75/8      14.05 x 42.34    594.9
load_pair MN1, MN2           ABBA of 2 x nfet 0.42/32      11.69 x 38.63    451.6
second_stage MQ1, MQ2        cc2x2 of 2 x nfet 1/2         10.79 x 14.83    160.0
second_stage ML1, ML2        cc2x2 of 2 x pfet 1/4         11.08 x 22.94    254.2
============================ ============================= ================ ===========

MP alone sets the strip's width of 14.65 um. MN's legal form needs L = 32 um, which the kit does not model (its nfet_01v8 and pfet_01v8 reach L = 20 um), so the search must change MN's W/L itself. The area is judged by the specification's rows only on the drawn slice (comparator:spec:width and area on signoff/pending).
