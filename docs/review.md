# Review table

Every finding of the design review of the architecture has a row here, naming the test or run that covers it, or saying that the part it guards is not built yet. The issue column names the project issue that built the cover.

## Design review of the architecture

| finding | subject | covered by | issue |
|---|---|---|---|
| DR-1 | mismatch fit in the kit's own form for nfet_01v8 | The fit over a grid is not built yet (kotta:fit:nfet_01v8, kotta:fit:pfet_01v8, kotta:fit:area_scaling). The input pair's first sizes are a hand calculation with the kit's coefficient and geometry factor (kotta_sizer/mismatch.py, cells/input_pair/README.md), and `make pair-mc` checks it at that one geometry against 200 pairs of the kit's Monte Carlo in CI. tests/test_montecarlo.py checks the factor at W = 4, L = 1 by hand. | 2 (one geometry) |
| DR-2 | the 3T pixel cannot put COL at 0.95 or 1.3 V | Not built yet: the pixel and the convert bench (kotta:cell:pixel_3t, comparator:spec:delay). | |
| DR-3 | fault reruns against the CI budget | Not built yet: the offset bench, offset_systematic and the fault entries (kotta:fault:halved_input_width). | |
| DR-4 | bisection bracket and the check of both ends | Not built yet: the offset bench (comparator:spec:offset_sigma). | |
| DR-5 | falling decision at 2 mV overdrive | Not built yet: the convert bench (comparator:spec:delay). | |
| DR-6 | offset referred to COL against RAMP | Not built yet: the offset bench. The input pair's hand calculation refers its offset to COL through the CDS divider. | |
| DR-7 | VB from a reference current through a diode-connected device | Not built yet: the benches. | |
| DR-8 | second-order offset of a common-centroid array | tests/test_patterns.py checks that cc4x4 has equal second moments and that cc2x2 does not along its diagonal. The gradient bench is not built yet (comparator:spec:gradient_offset). | 2 (pattern maps only) |
| DR-9 | sizing by prediction within the test budget | Not built yet (kotta:size:comparator). | |
| DR-10 | sample counts for statistical agreement | `make pair-mc` sets its band from its own sample count, three standard errors of a sample sigma (15% at 200 pairs), which still catches a factor of 2 (tests/test_montecarlo.py). `make mc-long` is not built yet (kotta:study:mc_long). | 2 (pair-mc only) |
| DR-11 | geometry writer apart from the rule judge | `kotta-sizer geometry` writes positions from the GDS and exits 0 once it has read it, whatever it holds. tests/test_geometry.py reads a layout with a dummy deleted and expects one device fewer, not an error. The rule judge and the aabb_pattern fault are not built yet (kotta:geometry:centroids, kotta:fault:aabb_pattern). | 2 (writer only) |

## Second review of the plan

These cases were found by reading the plan and the specification. Each was checked against the plan as it stands, and each held. None of the parts involved is built yet, so each rule was entered in the part's description and on signoff/pending.

| case | finding | where the rule is |
|---|---|---|
| 1 | The offset and convert benches auto-zeroed and compared at one common mode, so the preamp's swing between the two phases was never tested. | benches/README.md, pending rows of the offset and convert figures |
| 2 | A single slice was checked, while slices abut at the 12 um pitch and plain repetition can short VDD to VSS. Alternate slices are mirrored, and an array of three abutted slices is signed off as its own cell. | cells/comparator_slice/README.md, kotta:cell:comparator_slice |
| 3 | The noise figures left out the kT/C noise frozen on the CDS capacitors when AZ falls. | cells/comparator_slice/README.md, benches/README.md, the noise_ac and noise_tran pending rows |
| 4 | A 3T pixel must be read signal first and reset second, so COL rises after auto-zero and the ramp rises during compare. | cells/comparator_slice/README.md (port table and row timing), kotta:cell:pixel_3t, kotta:cell:comparator_slice |
| 5 | With a clocked latch, the delay depended on the step's phase against the clock. | cells/comparator_slice/README.md, benches/README.md, kotta:cell:latch, comparator:spec:delay |

The kT/C figure of case 3 was checked by hand and by simulation. sqrt(kT/C) at 85 C and 100 fF is 222.4 uV. `make ktc-sample` on 2026-12-25 printed vn_switch_uv = 204.418 for a kit nfet_01v8 switch of 0.42/0.15 um at tt, and vn_resistor_uv = 222.307 for a 10 kOhm resistor onto the same capacitor, which matches the hand figure. The switch's channel noise model gives about 8% less than an ideal resistor, so the differential figure is about 289 uV with this switch, still close to the 300 uV limit before any compare-phase noise is added.
