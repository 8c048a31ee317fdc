# Testbenches

The benches are plain ngspice decks that instantiate comparator_slice by name and print their figures as `name = number`. signoff supplies the models, corner, seed and the extracted netlist. The offset and convert benches are built, and the noise and gradient benches are not built yet. The rules below are part of their definition and apply from their first version.

## Offset

benches/offset.sp makes VB from 0.5 uA through a diode-connected nfet_01v8 of one sink unit (DR-7). COL and RAMP sit at 0.6 V while the slice auto-zeroes and then move to vcm plus and minus dv/2. Each decision is read from OUT at the end of a transient of 6 us, and the search for the trip point starts from dv of -102.4 and +102.4 mV, which must decide OUT high and low as the port table says. Twelve halvings then bring the bracket to 0.05 mV, and the figure is its middle (DR-4). For vos_mv AZ stays low, and both preamp gates start by .ic at the mean of the levels that the same sample reaches with AZ high, so the stored offset is not there (DR-6). For vres_mv AZ is high for the first microsecond. Every decision of a run keeps the run's mismatch, since alterparam and reset do not draw again.

`make offset-check` runs the bench through the project's runner with the header that signoff would give it, and checks the sign and scale of a planted threshold shift and the search against a settled transfer (cells/comparator_slice/README.md).

## Convert

benches/convert.sp loads the slice's COL with the project's 3T pixel (cells/pixel_3t), the column source (cells/column_source) at 2 uA and 1 pF of wire. The slice has its own supply, and the pixel, the column source and the 0.5 uA that makes VB hang on another, so that ivdd_ua holds the slice alone. The pixel cannot put COL at vcm (DR-2), so its follower gate PD is driven by a bench source, and its select gate sits at vcm + 1.2 V or at the supply if that is higher. Two bisections of 24 operating points each find the follower gate levels that put COL at 0.6 V and at vcm, and the run prints no figure when COL ends more than 1 mV from either. The bench prints both levels, and the select gate's level when it is above the supply.

The row is 11 us long. AZ is high for the first microsecond with COL and RAMP at 0.6 V, the pixel's signal level. The follower gate steps to its reset level at 1.5 us and COL rises to vcm. The trip point is found first, as the RAMP level at which OUT is high at 4 us, from vcm plus and minus 102.4 mV in 12 halvings, with both ends decided first. In the row RAMP then rises to 20 mV below the trip point and steps to 2 mV above it at 4 us, rises to 20 mV above it and steps to 2 mV below it at 8 us, and rises past it from 9.5 us to the end. delay_ns is the worse of the two delays from a step to OUT's crossing of mid-supply (DR-5), and ivdd_ua is the slice's supply current averaged over the whole row. kick_mv is the largest excursion of COL from its level just before each event, in the half microsecond after AZ falls and in the windows of the three decisions. The slice has no clock, so there are no clock phases to step at (second review, case 5).

`make convert-check` runs the bench at tt and vcm = 0.95 V with nominal devices and compares each figure with a hand calculation from the operating point (cells/comparator_slice/README.md). `make pixel-span` prints the pixel's own column span at each corner.

## Input swing between auto-zero and compare

The pixel gives its signal level first (cells/comparator_slice/README.md), so every offset and convert bench auto-zeroes with COL and RAMP at 0.6 V, the low end of the input range. After AZ is released, both are moved to {vcm} before the trip-point search or the step. The three common modes then test a rise of 0, 0.35 and 0.7 V at the preamp's inputs, and not three copies of the same bias.

## Clocked latch

If the slice's latch is clocked, the convert bench steps the input at several phases of the clock, including a step just too late for an edge, and delay_ns is the worst of them. The bench also checks that OUT holds between edges.

## Noise

The noise bench runs .noise twice. The first run has AZ asserted and integrates the differential noise on the CDS capacitors over the full band, which is the noise frozen when AZ falls. The second runs in the compare phase as the plan describes. vn_ac_uv is the root sum of squares of the two. In the transient, each trial starts with a random initial offset of that sampled noise, and trnoise sources sized from the compare-phase density drive the input.

## Samples

benches/ktc_sample.sp is a study deck, not a signoff bench. It opens a kit nfet_01v8 switch onto one 100 fF capacitor at 85 C and integrates the sampled noise (`make ktc-sample`).
