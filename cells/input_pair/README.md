# input_pair

The input pair of the comparator's preamp: two matched nfet_01v8 devices, M1 and M2, with a shared source. Each device is split into equal units placed in a common-centroid pattern inside a ring of dummy units, and a substrate tap ring surrounds the array. The pair is drawn by `kotta-sizer layout` from sizes/input_pair.toml and its schematic is written by `kotta-sizer netlist` from the same file.

## Ports

| port | use |
|---|---|
| D1, D2 | drains of M1 and M2 |
| G1, G2 | gates of M1 and M2 |
| S | shared source, to the tail |
| VSS | substrate tap ring and every dummy terminal |

D1, D2, G1, G2 and S are labelled on metal 3 at the vertical links. VSS is labelled on the metal 1 of the tap ring.

## Layout

Every unit is a magic::gencell call with one finger, the gate contact at the bottom and the same orientation. The units of each row share metal 2 tracks for the source, the two drains and the two gates. The two halves swap track positions on alternate rows (D1 above the source track and G1 nearer the channel in one row, D2 and G2 in the next), and a metal 2 shield tied to VSS runs between rows and above and below the array, so that every row sees the same neighbours. Five vertical links in metal 3 join the rows, each spanning every track so that all have the same length. The links of M1 (D1 and G1) sit at the left edge of the array and those of M2 (D2 and G2) at the right edge, at mirrored positions about the array's middle, and the source link runs down the middle. A dummy's gate, source and drain are joined in metal 1 and tied to the tap ring.

| cell | pattern | units per device | W x L per unit (um) | outline (um) | signed off |
|---|---|---|---|---|---|
| input_pair | cc2x2 | 2 | 5.82 x 0.96 | 10.67 x 32.50 | drc, lvs, pex |
| input_pair_abba | ABBA | 2 | 4 x 1 | 15.23 x 19.22 | drc, lvs, pex |
| input_pair_cc4x4 | cc4x4 | 8 | 2 x 1 | 15.23 x 25.22 | drc, lvs, pex |

input_pair is the array that the slice uses, at the sizes that `kotta-sizer size` chose (doc/sizing.rst); W and L are multiples of 10 nm, because the writer places each unit by its half-widths. input_pair_abba and input_pair_cc4x4 keep the hand sizing's units of 4 um by 1 um: the first draws the pair as ABBA, and the second draws each device as eight units of 2 um by 1 um. Both are signed off so that every pattern of the tool is proven in layout. Both are wider than the 12 um column pitch, so the slice cannot place them side by side as drawn. The outlines were read from the GDS that `make layout` wrote on 2026-12-26.

## Wiring balance

The preamp gates rise after auto-zero (cells/comparator_slice/README.md), so a difference in wiring capacitance between G1 and G2 turns a common-mode step into a differential one. With a CDS capacitor C of 100 fF and about 50 fF of other capacitance Cp on each gate, a gate step of V·C/(C + Cp) differs between the halves by V·C·ΔCp/(C + Cp)², which is 3.1 mV per fF at the gates for V = 0.7 V and 4.7 mV per fF at COL. `make balance` extracts each cell with `signoff extract` and compares, for D1 against D2 and G1 against G2, the total wiring capacitance and every coupling against its mirror image. The worst difference must stay within 0.05 fF, about 0.23 mV at COL. The same check covers the slice's other matched arrays in load_pair and second_stage (doc/layout.rst).

| cell | worst difference | figure |
|---|---|---|
| input_pair | G1-S against G2-S | 0.031 fF |
| input_pair_cc4x4 | G1-S against G2-S | 0.018 fF |
| input_pair_abba | D1-VSS against D2-VSS | 0.950 fF, listed as kotta:miss:balance_input_pair_abba |

The figures are from `make balance` on 2026-12-26, input_pair at the chosen sizes. ABBA has a single row, so its drain tracks cannot swap places, and D1 lies nearer the shield than D2. Its gate totals still agree within 0.001 fF. With alternating tracks and shields but each link spanning only its own tracks, input_pair showed 0.875 fF for D1-G1 against 1.183 fF for D2-G2, because the D2 link was 4.4 um longer than the D1 link.

## Hand sizing

The search of `kotta-sizer size` started from two units of nfet 4/1 per device, a hand calculation that this section keeps with its figures of 2026-12-25; the chosen units are 5.82/0.96, and `make pair-mc` gives them 1.516 mV over 200 pairs (seeds 1 to 5) against 1.512 mV predicted on 2026-12-26. The kit draws the threshold mismatch of nfet_01v8 per instance and multiplies the whole threshold shift by a factor of W and L (design review DR-1):

g(W, L) = (0.008·8/L + 0.992)(0.035·7/W + 0.965)(0.001·56/(W·L) + 0.999)

`make fit` (doc/mismatch_fit.rst) fits the pair coefficient in this form to the kit's own Monte Carlo: A_VT = 4.698 ± 0.026 mV·um for a pair, 4.698/sqrt(2) = 3.322 mV·um for one device. One unit of W = 4 um and L = 1 um has g = 1.098 and a threshold sigma of 3.322/sqrt(4)·1.098 = 1.82 mV. A device of two units in parallel has 1.82/sqrt(2) = 1.29 mV, so the pair's gate-referred offset sigma is sqrt(2)·1.29 = 1.82 mV.

The offset limit is taken at COL, through the divider of the CDS capacitor onto the gate. A device of 8 um by 1 um has about 44 fF of gate capacitance in saturation, two thirds of its 8.3 fF/um² oxide capacitance (toxe of 4.148 nm in the kit's model), so with 100 fF capacitors the pair's 1.82 mV becomes about 2.6 mV at COL. That leaves sqrt(16 - 6.9) = 3.0 mV of the 4 mV sigma row for the loads and the latch. L = 1 um keeps the length factor at 1.06 and the pair in moderate inversion near 1 uA, and four columns of units at 2.2 um fit the 12 um pitch with the tap ring. The width and the CDS divider are this calculation only. The gate-referred sigma was checked in the kit's own Monte Carlo (the tt_mm section) by `make pair-mc`, which diode-connects copies of the committed schematic at 1 uA per device and takes the spread of V(G1) - V(G2), in decks of 40 pairs through the project's runner with the kit's ngspice init file. The run on 2026-12-25 gave 1.828 mV over 200 pairs (seeds 1 to 5) against the predicted 1.823 mV, inside the 15% band that 200 samples allow. The same command with 400 pairs (seeds 1 to 10) gave 1.905 mV, 4.5% high. An earlier run of the same seeds without the kit's init file gave 1.994 mV: the init file changes the draws, and the runner now always writes it.

The gates of the pair move after auto-zero by the column's swing times the divider. With the 3T pixel read signal first, that is a rise of up to about 0.5 V (cells/comparator_slice/README.md), which the preamp's loads must leave room for.
