# Testbenches

The benches are plain ngspice decks that instantiate comparator_slice by name and print their figures as `name = number`. signoff supplies the models, corner, seed and the extracted netlist. The offset, convert and slow-ramp benches are built, and the noise and gradient benches are not built yet. The rules below are part of their definition and apply from their first version.

## Offset

benches/offset.sp makes VB from 0.5 uA through a diode-connected nfet_01v8 of one sink unit (DR-7). COL and RAMP sit at 0.6 V, the auto-zero level, and then move to vcm plus and minus dv/2. The latch's reset RST is released for each decision 0.8 us after both inputs have reached their levels, with AZ untouched (DR-12), and OUT is read 1 us after the release. For vos_mv AZ stays low, and both preamp gates start by .ic at the mean of the levels that the same sample reaches with AZ high, so the stored offset is not there (DR-6); with no auto-zero phase to wait for, its inputs move from 0.1 to 0.3 us. For vres_mv AZ is high for the first microsecond, and both gates start 0.7 V above their auto-zero levels, where a compare at vcm = 1.3 V leaves them in the previous row (DR-13); its inputs move from 1.2 to 2.2 us. az_error_mv is the worse of two gate differences left at the end of that microsecond, measured against the difference of the auto-zero levels: from both gates raised (the first decision of vres_mv) and from G1 alone raised, in a transient of auto-zero only. Every decision of a run keeps the run's mismatch, since alterparam, alter and reset do not draw again.

Each figure is searched on the grid of the full bracket of plus and minus 102.4 mV, in cells of 0.05 mV (DR-4, DR-18). An estimate places a narrow bracket first: for vos_mv the auto-zero difference of the gates referred to COL by the CDS divider (1.25 mV at COL per mV at the gates), within 1.6 mV; for vres_mv the vos_mv just found less that difference, since auto-zero stores it, within 0.4 mV. OUT must decide the narrow bracket's ends high and low. Where an end does not, the search falls back to the end of the full bracket on that side, which must decide as the port table says, or the run prints no figure and fails. Halvings then end at one cell, and the figure is its middle, which for a decision that turns once is the cell that twelve halvings of the full bracket find. The ends and the halvings of a bracket wider than 16 cells step at most 20 ns; the last four halvings step at most 10 ns, since with longer steps ngspice can settle the latch in either of its stable states, and an end of the last cell decided at 20 ns is decided again at 10 ns. A run prints how many decisions each search took: 8 for vos_mv and 6 for vres_mv when the narrow bracket holds, against 14 each in the bench of the fourth review.

The times from the end of the inputs' move to the release and the read are those of the bench of the fourth review. At ss_hot the trip point still drifts after the move, so a decision read earlier gives another figure; a variant tried while this bench was built, which read OUT 0.3 us after the release, moved a sample's vos_mv beyond the resolution, and it was not kept. benches/review4/offset.sp and benches/review4/convert.sp keep the benches as they were at the fourth review; signoff does not run them. `make bench-cost` times both versions of each bench on one core, and `make bench-compare` runs both on the decks of the last `make signoff` and compares every figure (doc/ci.rst).

`make offset-check` runs the bench through the project's runner with the header that signoff would give it, and checks the sign and scale of a planted threshold shift, the search against a settled transfer, and the auto-zero loop's settling against the switch's resistance and the gate capacitance by hand (cells/comparator_slice/README.md).

## Convert

benches/convert.sp loads the slice's COL with the project's 3T pixel (cells/pixel_3t), the column source (cells/column_source) at 2 uA and 1 pF of wire. The slice has its own supply, and the pixel, the column source and the 0.5 uA that makes VB hang on another, so that ivdd_ua holds the slice alone. The pixel cannot put COL at vcm (DR-2), so its follower gate PD is driven by a bench source, and its select gate sits at vcm + 1.2 V or at the supply if that is higher. Two bisections of 24 operating points each find the follower gate levels that put COL at 0.6 V and at vcm, and the run prints no figure when COL ends more than 1 mV from either. PD's source is rewritten by alter before each operating point, without a reset, which would read the circuit again. The bench prints both levels, and the select gate's level when it is above the supply. The preamp gates start 0.7 V above the auto-zero levels of the first bisection's operating point, as the previous row leaves them (DR-13).

AZ comes from the row's driver, a sky130_fd_sc_hd__buf_2 of the kit's standard library on the column's supply, whose input has 1 ns edges. The driver's SPICE netlist is included from the kit by signoff ([spice] in signoff/comparator.toml) and by the project's runner. Its devices stand after the slice in the deck, so each seed draws the slice's mismatch as it did before the driver was added. AZ is held high for the bisections, and every transient starts with AZ low and COL settled at the signal level, so AZ's rise is an event of the row. Before the row, two transients of the auto-zero phase alone start from G1 0.49 V below and 0.49 V above its auto-zero level with G2 at its own. That is a signal 0.55 V (the pixel's span) above or below the previous row's, seen at G1 through the CDS divider, while G2 returns with RAMP.

The row is 11 us long. AZ rises at the start and is high for the first microsecond with COL and RAMP at 0.6 V, the pixel's signal level. The follower gate steps to its reset level at 1.5 us and COL rises to vcm. RAMP steps 20 mV below its auto-zero level at 2 us, and the latch's reset RST, high since the start, is released at 2.5 us (DR-12). The trip point is found first, as the level that RAMP must rise to from 3 to 3.5 us for OUT to be high at 4 us, on the grid of vcm plus and minus 102.4 mV in cells of 0.05 mV, as in the offset bench: the narrow bracket of plus and minus 1.6 mV about vcm, where the residual offset leaves the trip point, then the full bracket's end on a side where it does not hold, the same steps of at most 20 ns before the last four halvings and 10 ns for those, and no figure when the full bracket's ends do not decide as RAMP below and above COL do. Because OUT is read 0.5 us after RAMP arrives, the search finds the trip point only where the decision takes less than 0.5 us; where a decision near the trip point takes longer, the level found lies above the trip point, and the step lands more than 2 mV beyond it. In the row RAMP then rises to 20 mV below the trip point by 3.5 us, steps to 2 mV above it at 4 us, falls back to 20 mV below it from 6.5 to 8 us and rises to 50 mV above it by 9.5 us; RST is asserted again at 10.5 us. delay_ns is the time from the step to OUT's crossing of mid-supply, the slice's only decision in a row (DR-5, case 5). transitions counts OUT's crossings of mid-supply from the release of RST to its next assertion, and must be 1. ivdd_ua is the slice's supply current averaged over the whole row, with the latch's decision and both edges of its reset. kick_mv is the largest excursion of COL from its level just before each event: in the auto-zero phase after AZ rises, from each of the three starts of the gates, in the half microsecond after AZ falls, after RST is released, in the 2.5 us after the step and in the half microsecond after RST is asserted. The run prints each window's excursion.

`make convert-check` runs the bench at tt and vcm = 0.95 V with nominal devices, with the row stepped at most 0.1 ns, and compares each figure with a hand calculation from the operating point, the latch's regeneration with the cross-coupled pair's time constant, and the bench's count of transitions with a count of OUT's waveform (cells/comparator_slice/README.md). `make pixel-span` prints the pixel's own column span at each corner.

## Slow ramp

benches/slow_ramp.sp drives COL from a source, 0.6 V during auto-zero and vcm after 1.6 us, so that nothing but RAMP moves near the crossing. RAMP steps 20 mV below 0.6 V at 2 us, RST is released at 2.5 us, and RAMP rises to vcm - 0.5 mV by 3.5 us and then by 1 mV in 6 us to vcm + 0.5 mV, with 300 uV rms of gaussian noise added by a source that draws a new value every 10 ns. The noise is trrandom, which repeats with the run's seed, and not trnoise, which signoff's own help (signoff help spec) says does not repeat, so that a fixed seed gives the same noise in every run. transitions counts OUT's crossings of mid-supply from the release of RST to its next assertion at 10.5 us. The preamp gates start 0.7 V above their auto-zero levels, as in the other benches.

## Study decks

benches/slice_op.sp is a study deck, not a signoff bench: `make slice-op` runs it at tt, ss_hot and ff_cold through the project's runner and prints the levels, currents, transconductances and capacitances that cells/comparator_slice/README.md quotes, and the offset budget by hand from data/pelgrom.json.

benches/az_rise.sp is a study deck of AZ's rise alone. It holds the convert bench's column load and AZ driver, puts COL at the signal level of 0.6 V, measures the column's resistance there with 0.1 uA pushed in and drawn out, and runs the auto-zero phase from both gates 0.7 V above their levels and from G1 0.49 V below and above its level. `make az-rise` runs it at tt, ss_hot and ff_cold with nominal devices on the slice as drawn and on three study variants, in which the runner gives each auto-zero switch's gate a port of its own and adds weak transmission gates beside the switches, all driven by ideal sources from the deck's parameters. It prints COL's kick and G1's distance from its level when AZ falls, and beside them the kick of C1's charge drawn evenly over the whole phase by hand.

benches/latch_op.sp is a study deck of the latch alone. Z is driven through a resistance and capacitance that stand for the second stage's output, taken from the auto-zero operating point of benches/slice_op.sp at each corner. `make latch-check` runs it at tt, ss_hot and ff_cold with nominal devices and over 60 samples of tt_mm (seeds 1 to 60), and `make mc-long` over 300. It measures the set gate's threshold on Z and its sigma, the regeneration of Q - QB, and the step on Z as the set node rises, and compares each with its hand figure.

## Input swing between auto-zero and compare

The pixel gives its signal level first (cells/comparator_slice/README.md), so every offset and convert bench auto-zeroes with COL and RAMP at 0.6 V, the low end of the input range. After AZ is released, both are moved to {vcm} before the trip-point search or the step. The three common modes then test a rise of 0, 0.35 and 0.7 V at the preamp's inputs, and not three copies of the same bias.

## Clocked latch

The slice's latch is one-shot. If a slice's latch is clocked, the convert bench steps the input at several phases of the clock, including a step just too late for an edge, and delay_ns is the worst of them. The bench also checks that OUT holds between edges.

## Noise

The noise bench runs .noise twice. The first run has AZ asserted and integrates the differential noise on the CDS capacitors over the full band, which is the noise frozen when AZ falls. The second runs in the compare phase as the plan describes. vn_ac_uv is the root sum of squares of the two. In the transient, each trial starts with a random initial offset of that sampled noise, and trnoise sources sized from the compare-phase density drive the input.

## Samples

benches/ktc_sample.sp is a study deck, not a signoff bench. It opens a kit nfet_01v8 switch onto one 100 fF capacitor at 85 C and integrates the sampled noise (`make ktc-sample`).
