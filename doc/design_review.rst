Design review table
===================

Every finding of the design review of the architecture (DR-1 to DR-11) and every case of the second review of the plan (cases 1 to 5) has a row here. A row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it, or the pending row that stands while the part it guards is not built. The issue column names the project issue that built the cover.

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
     - benches/offset.sp checks both ends of a bracket of plus and minus 102.4 mV before 12 halvings to 0.05 mV, and prints no figure when the ends do not decide as the port table says. tests/test_offset.py raises COL through a copy of the bench by 101.5 mV (the trip point is found) and by 103.5 mV either way (no figure, so the run fails).
     - 8
   * - DR-5
     - The falling decision was measured at 20 mV of overdrive, so a falling delay of 250 ns at 2 mV would pass.
     - high
     - The second step goes from 20 mV above the trip point to 2 mV below it, and delay_ns is the worse of the two.
     - benches/convert.sp steps RAMP from 20 mV below the trip point to 2 mV above it and from 20 mV above to 2 mV below, and prints the worse delay. tests/test_convert.py overdrives each step in turn to 20 mV and checks that delay_ns is the other, slower decision. ``make convert-check`` checks that OUT turns high on the rising step and low on the falling one, and compares the delay with the stage time constants.
     - 9
   * - DR-6
     - The offset was referred to the preamp gates. Through the CDS divider a gate sigma of 3.2 mV is 4.1 mV at the inputs, so vos_mv would pass while the slice fails.
     - high
     - Both offsets are referred to COL against RAMP, with the auto-zero loop held open for vos_mv.
     - benches/offset.sp searches V(COL) - V(RAMP) with AZ held low and the gates set by .ic to the sample's mean auto-zero level. ``make offset-check`` plants plus and minus 3 mV on M1 and finds 1.200 mV at COL per mV at the gates against the divider's hand figure of 1.164, and compares the search with a settled transfer of OUT within 0.1 mV. The preamp output's own zero crossing lies 0.106 mV from the trip point, which is listed as kotta:miss:offset_preamp_crossing (cells/comparator_slice/README.md).
     - 8
   * - DR-7
     - A fixed VB gives 0.27 uA at ss -40 C and 2.56 uA at ff 85 C against 1.13 uA at tt, far outside the signed-off corners.
     - medium
     - Every bench makes VB from a fixed reference current through a diode-connected kit device, and the crossing study runs the extra corners.
     - benches/offset.sp and benches/convert.sp make VB from 0.5 uA through a diode-connected nfet_01v8 of the slice's sink unit, and the convert bench feeds the column source from a 2 uA reference. At the auto-zero operating point the preamp's tail carries 1.939 uA at tt, 1.967 uA at ss_hot and 1.895 uA at ff_cold, from one-off operating-point decks on the committed netlist (cells/comparator_slice/README.md). The crossing study is not built yet (kotta:study:crossings).
     - 8 (offset bench), 9 (convert bench)
   * - DR-8
     - Under a large gradient, cc2x2 and a checkerboard leave 0.7 to 3.7 mV of second-order offset because the two devices' second moments differ.
     - medium
     - cc4x4 is drawn as rows ABBA, BAAB, BAAB, ABBA. The gradient bench prints the odd part as dvos_mv and the even part beside it, and the geometry checker reports second moments.
     - tests/test_patterns.py checks that cc4x4 has equal second moments and that cc2x2 does not along its diagonal. The gradient bench is not built yet (comparator:spec:gradient_offset).
     - 2 (pattern maps only)
   * - DR-9
     - Sizing with delay and kickback found by simulation needs about 600 convert runs, 13 to 29 min on two cores.
     - low
     - Delay and kickback are predicted from the gm/ID tables and the CDS divider, and only the chosen point is simulated.
     - Not built yet (kotta:size:comparator).
     -
   * - DR-10
     - A 20% agreement on 30 samples fails about one seed in eight for an exact predictor.
     - low
     - The 20% agreement is held against 300 samples of ``make mc-long``, and each statistical check in CI uses a band set from its own sample count that still catches a factor of 2.
     - ``make pair-mc`` uses three standard errors of a sample sigma (15% at 200 pairs), and tests/test_montecarlo.py checks that the band still fails a factor of 2. ``make fit`` holds its coefficients to three standard errors of the fit and its area ratios to three standard errors of two sample sigmas (9.5% at 1000 pairs each); tests/test_fit.py checks both bands just inside and just past each edge. ``make mc-long`` is not built yet (kotta:study:mc_long).
     - 2 (pair-mc), 7 (fit)
   * - DR-11
     - A geometry command that exits non-zero on an off-centre pair makes the aabb_pattern fault fail its own build, which is no catch.
     - low
     - The geometry writer exits 0 once it has read the GDS, and a separate rule judge exits 1 on a broken rule.
     - tests/test_geometry.py reads a layout with one dummy deleted and expects one device fewer, not an error. The rule judge and the fault are not built yet (kotta:geometry:centroids, kotta:fault:aabb_pattern).
     - 2 (writer only)
   * - Case 1
     - The offset and convert benches auto-zeroed and compared at one common mode, so the preamp's swing between the two phases was never tested.
     - high
     - Auto-zero at COL = RAMP = 0.6 V, then both moved to vcm, which tests a rise of 0, 0.35 and 0.7 V.
     - benches/offset.sp auto-zeroes at 0.6 V and moves both inputs to vcm before each decision. ``signoff run`` measures the offset rows at vcm of 0.6, 0.95 and 1.3 V at every corner on the schematic, where the gates rise from 0.98 V to 1.64 V at tt. The convert bench is not built yet (comparator:spec:delay).
     - 4 (rule only), 8 (offset bench)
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
     - A clocked latch has a fixed period, the convert bench steps at several phases including just too late for an edge, takes the worst delay, and checks that OUT holds between edges.
     - The slice's decision is continuous, with no clock (cells/second_stage), so no phase exists to step at. The rule stays in cells/comparator_slice/README.md and benches/README.md for a clocked latch.
     - 4 (rule only), 9 (no clock)

Sampled noise of case 3
-----------------------

sqrt(kT/C) at 85 C and 100 fF is 222.4 uV. ``make ktc-sample`` on 2026-12-25 printed vn_switch_uv = 204.418 for a kit nfet_01v8 switch of 0.42/0.15 um at tt, and vn_resistor_uv = 222.307 for a 10 kOhm resistor onto the same capacitor, which matches the hand figure. The switch's channel noise model gives about 8% less than an ideal resistor, so the differential figure is about 289 uV with this switch, close to the 300 uV limit before any compare-phase noise is added.
