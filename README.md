# kotta-sizer

kotta-sizer sizes and lays out matched analog blocks on SkyWater SKY130 (sky130A under PDK_ROOT). It treats input-referred offset, area and supply current as one problem, choosing transistor sizes, the M x F x W_finger split and the placement pattern together from the kit's own mismatch models. It is proved on the comparator slice of a single-slope column ADC for an image-sensor readout, where the comparator's offset sets the column fixed-pattern noise.

The first cell built is the comparator's input pair, drawn in a common-centroid pattern with a dummy ring and signed off in DRC, LVS and extraction. The slice's other own cells (the CDS capacitor, the load pairs, the second stage, the bias, the latch, the tail and the auto-zero switches) are drawn from the slice's sizes by `kotta-sizer cell` and signed off the same way, each as its own cell (doc/layout.rst). The mismatch coefficients are fitted to the kit's own Monte Carlo and the gm/ID tables are written for the corners of the specification (doc/mismatch_fit.rst). The whole slice is drawn as an xschem schematic (cells/comparator_slice): CDS capacitors, a folded-cascode preamp auto-zeroed through transmission gates, a gain stage and a one-shot latch (cells/latch), with the 3T pixel and the column source as its neighbours. `kotta-sizer size` chooses the slice's sizes, the split of each matched array into units and fingers and its pattern from the front of predicted offset, area and supply current, starting from the hand sizing in sizes/comparator_slice_hand.toml (doc/sizing.rst). signoff measures its offset, delay, current, kickback and auto-zero rows and the count of OUT's transitions on that schematic with benches/offset.sp, benches/convert.sp and benches/slow_ramp.sp at every corner and common mode. The kickback row fails there: when AZ rises, the auto-zero loop returns each preamp gate to its level long before the 1 us phase ends and draws the CDS capacitor's change of charge through COL, which moves by up to 40.0 mV against the 5 mV row. signoff/pending lists the row as out of reach at the present CDS capacitor and 1 us auto-zero phase, with that figure. The slice's own layout, which places those cells in the strip, and the other benches are listed as open items in signoff/pending.

## Set-up

On a fresh clone, with python3.11, Magic, ngspice, xschem and the sky130A kit under PDK_ROOT, two commands do everything. PDK_ROOT defaults to /opt/pdk, both in the Makefile and in kotta-sizer run directly. Each makes the virtual environment under build/venv on its first run.

| command | what it does |
|---|---|
| `make` | the main job: exports the netlists of comparator_slice, pixel_3t and column_source from their schematics, writes the netlist and Magic script of each pair cell (input_pair, input_pair_abba, input_pair_cc4x4) from sizes/CELL.toml, runs Magic to write build/gds/CELL.gds, and reads the device positions back from each GDS into build/geometry/CELL.json |
| `make test` | the tests: builds every netlist and layout, checks that the committed generated files are up to date, runs pytest, the matching rules on the pair cells and the documents' centroid cases, the wiring balance, the pair's Monte Carlo, the checks of the offset and convert benches, the slice's study decks and the pixel's span, prints signoff/pending and runs `signoff run signoff/comparator.toml` |

CI runs .ci/run, which installs what the project uses and then runs `make test`, printing the wall time of each step as it ends. doc/ci.rst gives the measured time of each step on two cores, the benches' cost, and the signoff run projected on the extracted slice.

## Sign-off

The project needs the machine's `signoff` command, configured by signoff/comparator.toml. signoff/comparator.limits.toml is the locked specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, the list of figures not met and parts not built yet.

## Commands

| command | make target | writes |
|---|---|---|
| `kotta-sizer netlist --cell CELL` | `make netlist` | cells/CELL/CELL.spice |
| `kotta-sizer netlist --sizes sizes/comparator_slice.toml` | `make check-generated` | writes W, L, nf and mult (W, L and MF of the capacitor) of every device in sizes/comparator_slice.toml into the schematics of the slice's own cells, adding or removing one kit instance per finger as the count requires; the input pair has no schematic of its own, so its sizes file (input_pair.toml) must stand beside the slice's |
| | `make schematic` | cells/CELL/CELL.spice of comparator_slice, pixel_3t and column_source, exported by xschem from their schematics |
| `kotta-sizer schematic-check` | `make check-generated` | compares the exported cells/comparator_slice/comparator_slice.spice with sizes/comparator_slice.toml instance by instance, checks the input pair against sizes/input_pair.toml, and judges each array whose unit count cannot form its pattern against its kotta:pattern row in signoff/pending |
| `kotta-sizer layout --cell CELL` | `make layout` | layout/CELL.tcl from sizes/CELL.toml (`--script-only`), and build/gds/CELL.gds drawn by Magic from that script (`--from-script`) |
| `kotta-sizer cell --name CELL` | `make layout` | one of the slice's own cells from sizes/comparator_slice.toml and the floorplan layout/cells.toml: layout/CELL.tcl and the abstract build/abstracts/CELL.json (`--script-only`), and build/gds/CELL.gds drawn by Magic (`--from-script`); prints the cell's width against the 11.4 um inside the rails and refuses a wider cell before Magic runs (doc/layout.rst) |
| `kotta-sizer geometry --cell CELL` | `make positions` | build/geometry/CELL.json, each device's gate centre, W, L, the axis of its channel and its source-drain order, read from the GDS with KLayout |
| `kotta-sizer rules POSITIONS` | `make rules` | judges every matched array of a position file against the matching rules of doc/geometry.rst (each unit's W and L against its device's, centroids, ABBA sums, dummy ring and ties, orientation, second moments); exits 1 on a broken rule and 2 when it cannot judge |
| | `make document-cases` | draws the reference documents' three centroid cases from tests/cases/geometry into build/cases and judges them; the four-to-one case prints one FAIL, its centroids off-centre, and the target says that this verdict is the expected one and fails on any other |
| `kotta-sizer pattern NAME` | | prints a unit map (ABBA, cc2x2, cc4x4) with its dummy ring |
| `kotta-sizer balance --cell CELL` | `make balance` | compares, for every matched array of the cell, the wiring capacitance of its two halves (the nets that differ between its two devices) in build/extracted/CELL.spice, which `signoff extract signoff/comparator.toml CELL` writes, against 0.05 fF; a coupling is set against its image under the mirror of every array of the cell; a miss must stand on signoff/pending as kotta:miss:balance_CELL_DEVICE1_DEVICE2, and a listed row that is met fails; `make balance` extracts the pair cells, load_pair and second_stage first |
| `kotta-sizer pair-mc --cell CELL` | `make pair-mc` | runs the pair in the kit's Monte Carlo and compares its offset sigma with the prediction |
| `kotta-sizer fit` | `make fit` | data/pelgrom.json, the threshold-mismatch fit of nfet_01v8 and pfet_01v8 from the kit's tt_mm Monte Carlo, and build/pelgrom.png |
| `kotta-sizer fit-check` | `make fit-check` | judges the committed fit against signoff/pending without simulating |
| `kotta-sizer gmid` | `make gmid` | data/gmid_nfet_01v8.csv and data/gmid_pfet_01v8.csv at the specification's corners over L and W, data/body_*.csv (threshold against source-bulk bias) and data/switch_*.csv (on-conductance at VDS = 0 against the passed level) |
| `kotta-sizer bench-fit` | `make bench-fit` | prints the cost a pair of one ngspice run per pair with `.lib` against the runner; a benchmark, not a gate |
| `kotta-sizer strong-probe` | `make strong-probe` | prints the fit's two current densities compared pair by pair at one seed; a probe, not a gate |
| `kotta-sizer offset-check` | `make offset-check` | compares the offset bench's trip point with a settled transfer, checks the sign of a planted threshold shift, and compares the auto-zero loop's settling with the switch's resistance and the gate capacitance by hand; each judged line starts with pass or FAIL and names its band |
| `kotta-sizer convert-check` | `make convert-check` | compares the convert bench's delay, the latch's regeneration, supply current and kick with hand calculations, counts OUT's transitions a second time and checks the decision's sense; each judged line starts with pass or FAIL and names its band |
| `kotta-sizer slice-op` | `make slice-op` | study deck: prints the slice's levels, currents, transconductances and capacitances at each corner and the offset budget by hand |
| `kotta-sizer latch-check` | `make latch-check` | study deck of the latch alone: its threshold on Z and that threshold's sigma over 60 samples, its regeneration and its kick onto Z, against hand calculations |
| `kotta-sizer area-check` | `make area-check` | compares the area model with the drawn area of the three pair cells, prints the slice's area at its hand sizes and in legal patterns, then compares the model with every drawn own cell of the slice within 10% (the slice's top-level devices against tail and az_switches together); a cell outside the band must stand on signoff/pending as kotta:miss:area_model_CELL, and a listed row that is met fails |
| `kotta-sizer predict [SIZES] [--corner C]` | `make predict` | prints the slice's figures predicted from its sizes file (the slice's only, not a pair cell's), the worst of the three corners or one corner, then judges every constraint that `kotta-sizer size` holds (each array's pattern and width, the rows it predicts, the headrooms and the auto-zero time) with its limit and a pass or FAIL word; exits 1 when a broken constraint is not listed on signoff/pending |
| `kotta-sizer size` | `make size` | outside CI: searches the slice's sizes from sizes/comparator_slice_hand.toml with NSGA-II, splits the arrays of the best points with Optuna, simulates them at ss_hot, and writes sizes/comparator_slice.toml, sizes/input_pair.toml, data/front_comparator_slice.csv and build/front.png |
| `kotta-sizer compare-hand` | `make compare-hand` | outside CI: the chosen sizes against the hand sizing, offset sigma over 200 common Monte Carlo seeds, area and supply current; exits 1 unless the chosen sizes dominate |
| `kotta-sizer delay-fit` | `make delay-fit` | data/delay_correction.json, the worst convert delay of 20 samples at ss_hot on the hand sizing over its predicted delay, and from the same runs data/kick_correction.json, the worst kick on COL after RST's assertion over the predicted kick onto Z |
| `kotta-sizer predict-check` | `make predict-check` | compares the prediction at tt with the hand figures of `make slice-op` and `make convert-check` within 5%, reading those two targets' runs where they were made on the same netlists, its kick over the row with the convert bench's within 25%, the diode load's current sigma and the offset sigma with 60 Monte Carlo samples each |
| | `make signoff` | `signoff run signoff/comparator.toml` on the main job's build |
| | `make pending` | prints signoff/pending |
| | `make clean` | removes build/, with the virtual environment |
| | `make mc-long` | outside CI: `make predict-check` and `make latch-check` at 300 samples (DR-20) and `make compare-hand` at 200 |
| `kotta-sizer az-rise` | `make az-rise` | study deck (benches/az_rise.sp): COL's kick after AZ's rise at tt, ss_hot and ff_cold with nominal devices, from both gates raised and from G1 below and above its level, on the slice as drawn and on three study variants of its auto-zero switches with ideally driven gates, with G1's distance from its level when AZ falls, beside an even draw of C1's charge over the whole phase by hand and the kickback row |
| `kotta-sizer pixel-span` | `make pixel-span` | prints the 3T pixel's own column span at each corner and judges its shortfall to the input range against signoff/pending |
| | `make ktc-sample` | prints the kT/C noise of one auto-zero switch onto a 100 fF capacitor and of a 10 kOhm resistor onto the same, each beside sqrt(kT/C) by hand at the deck's 85 C with its ratio; ngspice's whole output stays in build/ktc/run.log, and a missing model library or an ngspice error is printed and fails the target |
| `kotta-sizer bench-cost` | `make bench-cost` | prints the CPU time on one core of the offset, convert and slow-ramp benches, against the benches of the fourth review (benches/review4), the offset bench on the input pair as drawn, without its dummies and as extracted, and the signoff run projected on the extracted slice; a benchmark, not a gate |
| `kotta-sizer bench-compare` | `make bench-compare` | data/bench_compare.csv, every figure of the offset and convert benches against those of the fourth review on the decks of the last `make signoff`, judged against signoff/pending |

On bad input, including an operating system's error on a path, a command prints one line starting with `kotta-sizer:` and exits 1; `kotta-sizer rules` exits 2 when it cannot judge. Each option's help (`kotta-sizer COMMAND --help`) gives its default. A command that runs ngspice prints, before its runs, what it runs and how many at a time, then a line as each corner or labelled run ends or after each 20 runs.

The committed files in cells/, layout/ and data/ are generated, and their first line (in data/pelgrom.json its generator key) names the generator, except layout/cells.toml, the hand-written floorplan of the slice's own cells. sizes/comparator_slice.toml and sizes/input_pair.toml are written by `make size`, whose run is too long for CI, and their first line gives its seeds and counts; `make check-generated` writes the schematics, netlists and layout scripts from them. sizes/comparator_slice_hand.toml and the pair variants are hand-written. The schematics of the slice's own cells hold the topology, and their device sizes are written from sizes/comparator_slice.toml, so a size is changed in that file and not in xschem.

## Layout of the repository

| folder | contents |
|---|---|
| kotta_sizer/ | the Python package |
| cells/ | one folder per cell, with its schematic and description |
| sizes/ | sizes of each cell |
| layout/ | generated Magic Tcl, and the hand-written floorplan cells.toml |
| data/ | the generated mismatch fit and gm/ID tables |
| benches/ | ngspice decks and the rules of the testbenches; benches/review4 keeps the offset and convert benches of the fourth review for `make bench-cost` and `make bench-compare` |
| signoff/ | signoff configuration, the locked limits and the pending list |
| tests/ | pytest files, with cases/ written here and fixtures/ taken from elsewhere |
| doc/ | design_review.rst, the design review table with a severity and cover for each finding; mismatch_fit.rst, the fit, the runner's benchmark and the gm/ID tables; sizing.rst, the predictor and the search of the sizes; geometry.rst, the position file and the matching rules; layout.rst, the slice's own cells; ci.rst, CI's time and the benches' cost |
