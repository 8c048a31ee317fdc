Design review table
===================

Every finding of the design review of the architecture (DR-1 to DR-21) and every case of the second review of the plan (cases 1 to 5) has a row here. A row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it, or the pending row that stands while the part it guards is not built. The issue column names the project issue that built the cover.

Severity was judged by reading each finding:

============ ==============================================================
severity     meaning
============ ==============================================================
high         a signed-off block could miss a row
medium       a figure could be wrong, but a later check catches it
low          neither, such as a check that fails for the wrong reason or a budget overrun
============ ==============================================================

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27 8

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Issue
   * - DR-1
     - A single mismatch coefficient over the grid misses nfet_01v8 by up to 2x, because the kit multiplies the threshold shift by a factor of W and L. The sizing stage would favour narrow units.
     - medium
     - Fit each device type in the kit's own form, predict every unit at its own W and L, and report the current-factor term as a residual.
     - ``make fit`` fits each device in its own form over 16 geometries with 1000 pairs each and prints every residual; ``make check-generated`` rebuilds data/pelgrom.json in CI and ``make fit-check`` judges it against the pending list (doc/mismatch_fit.rst). tests/test_fit.py recovers a known coefficient from synthetic pairs, fails a factor of 2, and compares the committed fit with the model text by hand. ``make pair-mc`` checks the prediction at the input pair's geometry against 200 pairs. The plain area law misses for small nfet units as the finding says (kotta:miss:area_scaled_nfet_01v8), and the pfet current-factor term is not zero within one standard error (kotta:miss:current_factor_pfet_01v8).
     - 2 (one geometry), 7 (fit)
   * - DR-2
     - The 3T pixel cannot put COL at 0.95 or 1.3 V, so the convert bench has no valid operating point at those common modes.
     - high
     - The convert bench drives the follower and select gates from sources found by a bounded search and fails when COL is not within 1 mV of vcm. The pixel's own span is reported and its shortfall listed.
     - benches/convert.sp finds the follower gate levels for COL at 0.6 V and at vcm by two bisections and prints no figure when COL ends more than 1 mV away. tests/test_convert.py lowers the search's ceiling so that COL ends 0.7 mV short (figures printed) and 1.3 mV short (no figure). ``make pixel-span`` prints the pixel's own span, and its 757 mV shortfall at ff_cold is listed as kotta:miss:pixel_span (cells/pixel_3t/README.md).
     - 9
   * - DR-3
     - Fault reruns aimed at offset_3sigma push signoff to about 66 min on two cores.
     - low
     - The fault targets the binding row offset_systematic (9 nominal runs), the kit is loaded by include lines, and the first extracted slice is timed before the benches are fixed.
     - Include lines: ``make bench-fit`` loads the kit by ``.lib`` and by the runner's include lines and prints the same first pair (-3.4912 mV both ways) at 2784 times less wall time a pair on 8 workers; tests/test_spice.py checks that the section's lines hold no ``.lib``. The fault halved_input_width is a [[fault]] on offset_systematic, and ``signoff run`` catches it on the schematic, where M1 at half width gives +23.6 mV of nominal offset at tt and vcm 0.95 V (cells/comparator_slice/README.md). The first extracted slice is not built yet, so its timing is not known (kotta:cell:comparator_slice).
     - 7 (include lines), 8 (fault)
   * - DR-4
     - A bracket narrower than the offset clips every sample, and partial clipping shows a sigma of 4.4 mV as 3.8 mV.
     - high
     - A bracket of at least plus and minus 102.4 mV resolved to 0.05 mV in a fixed count of steps, with both ends checked first and no figure printed when they agree.
     - benches/offset.sp and benches/convert.sp search on the grid of a bracket of plus and minus 102.4 mV in cells of 0.05 mV. A narrow bracket placed by an estimate is tried first, and where OUT does not decide its ends as the port table says, the search falls back to the full bracket's end on that side and prints no figure when that end does not decide as it should either (DR-18). tests/test_offset.py raises COL through a copy of the bench by 101.5 mV (the narrow bracket fails, and the trip point is found from the full bracket's end) and by 103.5 mV either way (no figure, so the run fails); tests/test_convert.py does the same to RAMP. In copies whose decisions come from stated trip points, both files check the no-figure messages at 103 mV either way.
     - 8
   * - DR-5
     - The falling decision was measured at 20 mV of overdrive, so a falling delay of 250 ns at 2 mV would pass.
     - high
     - The slice's latch is one-shot (cells/latch), so OUT has one decision in a row, the rise at the crossing, and falls only on the latch's reset. The step goes from 20 mV below the trip point to 2 mV above it, and OUT must stay low before the step and high after it until the reset.
     - benches/convert.sp steps RAMP from 20 mV below the trip point to 2 mV above it, takes delay_ns from that step, then moves RAMP back to 20 mV below the trip point and up past it again, and prints the count of OUT's transitions from the release of RST to its next assertion; the project's row transitions holds it to exactly 1 at every corner and vcm with 20 samples each. ``make convert-check`` checks OUT low before the step, high after it, high with RAMP back below the trip point, high before the reset and low after it, counts the transitions a second time from the waveform, and compares the delay with the stage time constants and the latch's regeneration. tests/test_convert.py plants a transparent latch in a copy and finds 3 transitions.
     - 9, 12 (one-shot latch)
   * - DR-6
     - The offset was referred to the preamp gates. Through the CDS divider a gate sigma of 3.2 mV is 4.1 mV at the inputs, so vos_mv would pass while the slice fails.
     - high
     - Both offsets are referred to COL against RAMP, with the auto-zero loop held open for vos_mv.
     - benches/offset.sp searches V(COL) - V(RAMP) with AZ held low and the gates set by .ic to the sample's mean auto-zero level. ``make offset-check`` plants plus and minus 3 mV on M1 and finds 1.200 mV at COL per mV at the gates against the divider's hand figure of 1.164, and compares the search with a settled transfer of OUT and with the preamp output's own zero crossing, each within 0.1 mV (cells/comparator_slice/README.md).
     - 8
   * - DR-7
     - A fixed VB gives 0.27 uA at ss -40 C and 2.56 uA at ff 85 C against 1.13 uA at tt, far outside the signed-off corners.
     - medium
     - Every bench makes VB from a fixed reference current through a diode-connected kit device, and the crossing study runs the extra corners.
     - benches/offset.sp and benches/convert.sp make VB from 0.5 uA through a diode-connected nfet_01v8 of the slice's sink unit, and the convert bench feeds the column source from a 2 uA reference. At the auto-zero operating point the preamp's tail carries 1.939 uA at tt, 1.967 uA at ss_hot and 1.895 uA at ff_cold (``make slice-op``, cells/comparator_slice/README.md). The crossing study is not built yet (kotta:study:crossings).
     - 8 (offset bench), 9 (convert bench)
   * - DR-8
     - Under a large gradient, cc2x2 and a checkerboard leave 0.7 to 3.7 mV of second-order offset because the two devices' second moments differ.
     - medium
     - cc4x4 is drawn as rows ABBA, BAAB, BAAB, ABBA. The gradient bench prints the odd part as dvos_mv and the even part beside it, and the geometry checker reports second moments.
     - tests/test_patterns.py checks that cc4x4 has equal second moments and that cc2x2 does not along its diagonal. ``kotta-sizer rules`` prints each device's second moments read from the built GDS (``make rules``, doc/geometry.rst), where input_pair's cc2x2 shows xy moments of -3.300 and 3.300 um² and input_pair_cc4x4's are equal; tests/test_matching.py checks that the line is printed and gates nothing. The gradient bench is not built yet (comparator:spec:gradient_offset).
     - 2 (pattern maps), 23 (moments from the GDS)
   * - DR-9
     - Sizing with delay and kickback found by simulation needs about 600 convert runs, 13 to 29 min on two cores.
     - low
     - Delay and kickback are predicted from the gm/ID tables and the CDS divider, and only the chosen point is simulated.
     - ``kotta-sizer predict`` predicts offset, residual, current, delay, kick, area and the search's constraints from sizes/comparator_slice.toml in well under a second, with no simulation (doc/sizing.rst). ``make predict-check`` holds its offset, residual, current and delay within 5% of the README's hand figures at tt, and its kick over the row within 25% of the convert bench's at tt and vcm = 0.95 V (0.1858 against 0.2026 mV), with AZ's fall and RAMP's step by hand and RST's assertion through a transfer fitted by ``make delay-fit``. tests/test_predict.py and tests/test_kick.py cover its inputs, its worst-corner choice and the kick's band. ``kotta-sizer size`` (``make size``) searches with the predictor alone and simulates only the points it may choose: 20 convert samples at ss_hot for each, one of them at the chosen sizes (doc/sizing.rst). tests/test_size.py runs a short search twice in CI and checks that it repeats exactly and meets its limits.
     - 13, 14 (search)
   * - DR-10
     - A 20% agreement on 30 samples fails about one seed in eight for an exact predictor.
     - low
     - The 20% agreement is held against 300 samples of ``make mc-long``, and each statistical check in CI uses a band set from its own sample count that still catches a factor of 2.
     - ``make pair-mc`` uses three standard errors of a sample sigma (15% at 200 pairs), and tests/test_montecarlo.py checks that the band still fails a factor of 2. ``make fit`` holds its coefficients to three standard errors of the fit and its area ratios to three standard errors of two sample sigmas (9.5% at 1000 pairs each); tests/test_fit.py checks both bands just inside and just past each edge. ``make predict-check`` compares the predicted offset sigma of the slice with 60 samples of the offset bench in CI, in a band of 27.6% from that count, and ``make mc-long`` with 300 samples in a band of 12.3%, inside the 20% of the finding (2.435 mV against 2.337 mV, doc/sizing.rst). The 300 samples per signoff row that the architecture also gives ``make mc-long`` are not built yet (kotta:study:mc_long).
     - 2 (pair-mc), 7 (fit), 13 (predict-check), 22 (60 samples in CI, mc-long)
   * - DR-11
     - A geometry command that exits non-zero on an off-centre pair makes the aabb_pattern fault fail its own build, which is no catch.
     - low
     - The geometry writer exits 0 once it has read the GDS, and a separate rule judge exits 1 on a broken rule.
     - tests/test_geometry.py reads a layout with one dummy deleted and expects one device fewer, not an error. ``kotta-sizer rules`` is the separate judge, which exits 1 on a broken rule and 2 when it cannot judge (tests/test_matching.py, test_command_exit_codes). The deleted_dummy fault's build rebuilds the position file with the writer and its command, ``make rules``, fails with "dummy ring incomplete" in signoff's faults check. The aabb_pattern fault is not built yet (kotta:fault:aabb_pattern).
     - 2 (writer), 23 (judge, deleted_dummy)
   * - DR-12
     - A one-shot latch reset while AZ is high is released at the preamp's balance, with the residual offset deciding before the pixel's reset level arrives, and the same reset would close the loop in the offset bench.
     - high
     - The latch has its own reset port RST, held until COL has settled at its reset level and RAMP has stepped 20 mV below its auto-zero level. The offset bench releases it for each decision with AZ low.
     - cells/latch and the port table of cells/comparator_slice/README.md. benches/convert.sp and benches/slow_ramp.sp step RAMP 20 mV below 0.6 V at 2 us and release RST at 2.5 us, after COL has settled; benches/offset.sp releases RST at 3 us, after COL and RAMP have reached vcm, and leaves AZ low for vos_mv, so halved_input_width still gives its full offset and signoff's fault check catches it on offset_systematic. The row transitions checks that OUT is low until the crossing.
     - 12
   * - DR-13
     - The auto-zero nfet of 0.42/0.15 um barely conducts at ss_hot, and the benches hid it by starting auto-zero from settled gates.
     - high
     - The auto-zero switches are transmission gates of an nfet_01v8 and a pfet_01v8 of 0.42/0.15 um, with AZB from an inverter in the slice. Every bench starts auto-zero with the preamp gates raised by the previous row's 0.7 V swing.
     - ``make slice-op`` prints the switch's resistance at the auto-zero level: the nfet alone 202 kOhm at tt and 2.19 MOhm at ss_hot, the transmission gate 40 kOhm and 38 kOhm. benches/offset.sp prints az_error_mv, the worse gate difference left at the end of auto-zero from G1 alone raised and from both raised, and the project's row az_error holds it under 0.08 mV at the gates (0.093 mV at COL) at every corner and vcm with 30 samples each. ``make offset-check`` compares the loop's settling time constant with the switch's resistance and the gate capacitance by hand at tt, ss_hot and ff_cold. benches/convert.sp and benches/slow_ramp.sp start from the same raised gates. benches/convert.sp also starts AZ's rise, through the row's driver, from G1 0.49 V below and above its level, and COL's kick there misses the kickback row (comparator:spec:kickback/schematic).
     - 12, 40
   * - DR-14
     - The stage time constants give 81 ns where the schematic gives 108 ns nominal and 136 ns for the worst sample at ss_hot, so a search held to 200 ns by the hand delay could choose a point that simulates near 330 ns.
     - high
     - The predictor carries a delay correction fitted from the worst sample at ss_hot and holds the corrected delay to the row with a margin. The latch's terms are calculated by hand and simulated once.
     - ``make delay-fit`` (in ``make check-generated``) writes data/delay_correction.json from 20 convert samples at ss_hot and vcm = 1.3 V: 138.5 ns worst against 101.2 ns predicted, a factor of 1.369. ``make delay-fit`` now fits on the hand sizing, staged in a folder of its own, against the delay with the diode loads' current at three sigma of the mirrors' mismatch: 138.5 ns against 127.8 ns, a factor of 1.084. ``make predict-check`` holds the nominal delay within 5% of ``make convert-check``'s hand figure (103.8 against 102.8 ns at tt at the chosen sizes) and the loads' current sigma against 60 Monte Carlo operating points. ``make latch-check`` sets the latch's regeneration, threshold sigma, trip and kick beside their hand figures over a simulation at three corners, and its regeneration at ss_hot, below its band, is listed as kotta:miss:latch_regeneration. ``kotta-sizer size`` holds the corrected delay to 165 ns, 17.5% under the row, and accepts a point only when 20 samples at ss_hot stay within 180 ns; at the chosen sizes they gave 176.5 ns against 153.8 ns corrected, and the signoff run's worst was 180.5 ns (doc/sizing.rst). With each own cell's extracted netlist in the schematic slice, the convert bench misses the row at ss_hot and at tt with vcm = 1.3 V, in a run no make target holds, so the delay stays listed (comparator:spec:delay).
     - 13, 14 (margin, simulation of the best points), 41 (the drawn cells' miss)
   * - DR-15
     - MP has three units per device and MN, MQ and ML one each, so none can be drawn in a pattern, and legal long-L loads with rings take most of the 3000 um2.
     - high
     - Every matched array has a unit count that forms its pattern, the ring may use shorter dummies at the L ends of long units, the area model uses only legal forms, and the legal hand topology's area is reported before the first layout.
     - sizes/comparator_slice.toml states each array's pattern and ring. ``kotta-sizer predict`` and ``kotta-sizer schematic-check`` report the four unformable arrays, each listed as a kotta:pattern row, and the check fails on a missing or stale row (tests/test_schematic_sizes.py, tests/test_sizes.py). The area model (``make area-check``) matches the three drawn pair cells and puts the hand topology in legal patterns at 3500 um2, with MP 14.05 um and MN 11.69 um wide, over the strip (doc/sizing.rst). ``kotta-sizer size`` offers only splits whose unit count forms the pattern, and the chosen sizes form every pattern (cc2x2 for all five arrays, 2564 um2 by the area model, every array within the strip); their kotta:pattern rows are gone and tests/test_sizes.py holds the committed slice to it.
     - 13, 14 (resizing)
   * - DR-16
     - One kit instance of several fingers draws 20 to 50% less nfet_01v8 offset than the same fingers as separate instances, so the schematic's Monte Carlo would read lower than the predictor.
     - medium
     - The sizes file and the netlists write one kit instance per finger (nf = 1), and whether Magic merges fingers is recorded once from an extracted multi-finger pair.
     - ``kotta-sizer netlist --sizes`` writes each unit's fingers as separate instances of nf = 1 into the schematics, and ``kotta-sizer schematic-check`` in ``make check-generated`` fails an exported instance with nf other than 1 (tests/test_schematic_sizes.py). The predictor divides each pair's sigma by the root of its instance count, and ``make mc-long`` agrees with 300 schematic samples within 4.2%. The chosen sizes draw MP's units in two fingers, each a kit instance of its own. ``signoff extract signoff/comparator.toml load_pair`` on the cell writer's load_pair, whose MP units are each one generator call of two fingers, gives every finger as its own device of W = 0.89 um and L = 7.13 um, four for MP1 and four for MP2: Magic does not merge the fingers, so the extraction, the schematic and the predictor follow one geometry (doc/layout.rst).
     - 13, 15 (the extracted pair)
   * - DR-17
     - CI took 39 min 21 s on two cores on the schematic, and the legal arrays with their rings hold about three times the kit instances, so the signoff run on the extracted slice could take about 66 min.
     - low
     - The extraction factor is measured now on the extracted input_pair, the offset and convert benches are made at least 2 times cheaper, and a projected table stands beside the measured one.
     - ``make bench-cost`` times the offset bench on the slice with the input pair as drawn, without its dummies and as signoff extracts it, on one core, and projects the signoff run on the extracted slice from the cost of a kit instance and the extraction factor; doc/ci.rst gives both tables, each naming its run. tests/test_benchcost.py checks the count of kit instances, the runs of a signoff run from the specification, and the cost ratios' failures.
     - 22
   * - DR-18
     - Twelve halvings of the 204.8 mV bracket and its two ends are 14 transients per figure, and interpolating Y1 - Y2 alone put one sample's trip point 0.186 mV from the searched one.
     - low
     - Every step stays an OUT decision. An estimate places a narrow bracket whose ends OUT proves, with the full bracket as the fallback, and decisions before the last four halvings step at most 20 ns.
     - benches/offset.sp places a bracket of 64 cells for vos_mv by the auto-zero difference through the CDS divider, and of 16 cells for vres_mv by vos_mv less that difference; benches/convert.sp tries 64 cells about vcm. The last four halvings step at most 10 ns, and an end of the last cell proved at 20 ns is decided again at 10 ns. In copies whose decisions come from stated trip points, tests/test_offset.py and tests/test_convert.py check the narrow path (8 and 6 decisions for the offset bench, 8 for the convert bench), a coarse decision that differs and is decided again, and the fallback. ``make bench-cost`` measures both benches at least 2 times cheaper (doc/ci.rst).
     - 22
   * - DR-19
     - The convert bench's 11 us row at steps of 2 ns is its floor, and fewer halvings of the trip search leave up to 0.2 mV of overdrive error, about 6 ns of delay.
     - low
     - The trip search keeps its resolution, and the follower search is made cheaper first.
     - The follower search's cost was its resets, each of which reads the circuit again: benches/convert.sp rewrites PD with alter and keeps its 24 halvings, so COL sits where it did. Its trip search keeps the 0.05 mV cell and the row keeps its steps of 2 ns; ``make bench-compare`` finds every delay of its 69 convert runs equal to the bench of the fourth review (doc/ci.rst).
     - 22
   * - DR-20
     - ``make predict-check`` ran 200 offset samples and ``make latch-check`` 100 in CI, where the specification asks for 20 to 60.
     - low
     - In CI each statistical check runs at most 60 samples with its band set from that count, and ``make mc-long`` runs the larger counts.
     - kotta_sizer/predict.py and kotta_sizer/latch.py run 60 samples by default, in a band of three standard errors of a sample sigma (27.6% at 60), and tests/test_predict.py and tests/test_latch.py check that this band fails a factor of 2. ``make mc-long`` runs both at 300 samples, and doc/sizing.rst and cells/latch/README.md give its figures. ``make compare-hand``, also in ``make mc-long``, compares the chosen sizes with the hand sizing over 200 common seeds (1.939 against 2.469 mV, doc/sizing.rst).
     - 22, 14 (compare-hand)
   * - DR-21
     - The auto-zero common mode left from the 0.7 V start is about twenty times larger at ss_hot than at ff_cold, and the latch kicks Z within the last halvings, so a shortcut proved at one corner misses what it changes.
     - medium
     - A cheaper bench is proved on every sample of the three corners at vcm = 1.3 V and on the halved_input_width runs, with its last four halvings at steps of at most 10 ns.
     - ``make bench-compare`` runs the benches of the fourth review (benches/review4) and the new ones on the decks of the last ``make signoff``: the 90 offset samples and 60 convert samples at vcm = 1.3 V of the three corners, the 9 nominal runs of each bench and the 9 runs of halved_input_width, and judges every figure against its resolution and signoff/pending (data/bench_compare.csv, doc/ci.rst). A variant that read OUT 0.3 us after the release changed a sample's figures at ss_hot beyond the resolution while it was being built, and it was not kept: the offset bench keeps the old bench's times from the inputs' move to the read.
     - 22
   * - Case 1
     - The offset and convert benches auto-zeroed and compared at one common mode, so the preamp's swing between the two phases was never tested.
     - high
     - Auto-zero at COL = RAMP = 0.6 V, then both moved to vcm, which tests a rise of 0, 0.35 and 0.7 V.
     - benches/offset.sp auto-zeroes at 0.6 V and moves both inputs to vcm before each decision. ``signoff run`` measures the offset rows at vcm of 0.6, 0.95 and 1.3 V at every corner on the schematic, where the gates rise from 0.98 V to 1.64 V at tt (``make slice-op``). benches/convert.sp does the same with the pixel driving COL.
     - 4 (rule only), 8 (offset bench), 9 (convert bench)
   * - Case 2
     - Only a single slice was checked, while slices abut at the 12 um pitch and plain repetition can short VDD to VSS.
     - high
     - Alternate slices are mirrored, and an array of three abutted slices is signed off as its own cell.
     - Not built yet. The rule is in cells/comparator_slice/README.md, kotta:cell:comparator_slice and kotta:cell:slice_array.
     - 4 (rule only)
   * - Case 3
     - The noise figures left out the kT/C noise frozen on the CDS capacitors when AZ falls, about 314 uV differential at 100 fF and 85 C.
     - high
     - The noise bench adds the noise sampled with AZ asserted to the compare-phase noise, and each transient trial starts from it.
     - ``make ktc-sample`` checks the sampled noise of one switch against the hand figure (below). The noise bench is not built yet (kotta:stretch:noise_ac, kotta:stretch:noise_tran).
     - 4 (rule and sample deck)
   * - Case 4
     - A 3T pixel must be read signal first and reset second, so COL rises after auto-zero and the preamp gates rise with it.
     - high
     - The port table and row timing in cells/comparator_slice/README.md set the order, and the benches follow it.
     - benches/convert.sp auto-zeroes with the pixel's follower at its signal level (COL at 0.6 V) and then steps it to its reset level (COL at vcm), so the gates rise as in the row. The offset bench follows the same order. The layout is not built yet (kotta:cell:comparator_slice).
     - 4 (rule only), 8 (offset bench), 9 (convert bench)
   * - Case 5
     - With a clocked latch, the delay depends on the step's phase against the clock, so one phase can miss the worst case.
     - high
     - The latch is one-shot, not clocked (cells/comparator_slice/README.md gives the reason), so no clock phase exists to step at. What case 5 asks of a clocked latch, that OUT holds between edges, becomes for the one-shot latch that OUT rises exactly once in a row and holds until the reset. The rule for a clocked latch stays in benches/README.md.
     - The project's row transitions holds benches/convert.sp's count of OUT's transitions to exactly 1 at every corner and vcm with 20 samples each, with RAMP moved back below the trip point after the decision. The row slow_ramp_transitions holds benches/slow_ramp.sp, a ramp of 1 mV in 6 us through the trip point with 300 uV rms of noise on RAMP, to exactly 1 at every corner and vcm. The deliberate test bug transparent_latch is a [[fault]] on slow_ramp_transitions.
     - 4 (rule only), 9 (no clock), 12 (one-shot latch)

Sampled noise of case 3
-----------------------

sqrt(kT/C) at 85 C and 100 fF is 222.4 uV. ``make ktc-sample`` on 2026-12-25 printed vn_switch_uv = 204.418 for a kit nfet_01v8 switch of 0.42/0.15 um at tt, and vn_resistor_uv = 222.307 for a 10 kOhm resistor onto the same capacitor, which matches the hand figure. The switch's channel noise model gives about 8% less than an ideal resistor, so the differential figure is about 289 uV at the gates with this switch. The noise rows are input-referred, and the CDS divider makes the same noise larger at COL.
