# comparator_slice

One column of the single-slope ADC: two CDS capacitors couple COL and RAMP onto the gates of an auto-zeroed folded-cascode preamp, and a second stage with an output inverter makes the decision. The slice is drawn in xschem (comparator_slice.sch) over its own cells, and `make schematic` exports its SPICE netlist (comparator_slice.spice, generated, with the subcircuits of its own cells). In these xschem files every device pin carries a net label instead of a wire. The slice is not laid out yet. Every device is a kit device: nfet_01v8, pfet_01v8 and cap_mim_m3_1.

## Ports

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground, rails on the long edges |
| COL | input | pixel column line |
| RAMP | input | ramp from the column-shared generator, rising during compare |
| AZ | input | auto-zero phase, active high |
| VB | input | bias voltage shared by all columns, the gate of a diode-connected nfet_01v8 of W = 2 um and L = 2 um carrying 0.5 uA |
| OUT | output | low while RAMP has risen less than COL since the end of auto-zero, high once it has risen more |

The decision is continuous, so the slice has no latch clock.

## Row timing with the 3T pixel

A 3T pixel holds its exposure only on the photodiode, so it must be read signal first. Each row of 11 us runs as follows:

1. The pixel drives its signal level onto COL, and AZ is asserted for 1 us. The CDS capacitors store the signal level and the preamp's offset.
2. AZ is released and the pixel is reset. COL rises to the reset level, by up to 0.7 V for a full signal.
3. RAMP rises for 10 us. OUT goes high when RAMP has risen as far as COL did.

The preamp gates therefore rise after auto-zero. Only the gate-to-bulk and gate-to-drain capacitances hold them back, because the pair's source follows its gates, so they rise by nearly the whole common-mode step. With auto-zero at 0.6 V and both inputs then at vcm = 1.3 V, the gates go from 0.98 V to 1.64 V at tt.

## Circuit

The levels, headroom, switch resistance, branch currents, tail currents, transconductances and capacitances quoted in this section and under First sizes come from ngspice runs of one-off decks on the committed netlists on 2026-12-25 (operating points at auto-zero and transients after it, at tt, ss_hot and ff_cold with nominal devices). Those decks are not kept in the repository. The figures that a command reproduces name it: `make offset-check`, `make convert-check`, `make pixel-span` and `signoff run`.

| cell | devices (W/L in um) | role |
|---|---|---|
| cds_cap | cap_mim_m3_1, 10 x 10 | C1 from COL to G1 and C2 from RAMP to G2, top plate on the gate |
| input_pair | M1, M2, each two units of nfet 4/1 in cc2x2 (cells/input_pair) | preamp input pair, G1 on M1 |
| (in the slice) | MT, four units of nfet 2/2 | preamp tail, 1.9 uA from VB |
| (in the slice) | MS1, MS2, nfet 0.42/0.15 | auto-zero switches, G1 to Y1 and G2 to Y2 |
| load_pair | MP1, MP2, three units of pfet 2/8 each; MC1, MC2, pfet 2/0.5; MN1, MN2, nfet 0.42/16 | folded load: PMOS sources of 1.5 uA, PMOS cascodes, NMOS diode loads of 0.5 uA |
| bias | MB1, MB2, nfet 2/2; MPB, pfet 2/8; MPC, pfet 0.42/6 | VBP for the sources and VBC for the cascodes, 0.5 uA each |
| second_stage | MQ1, MQ2, nfet 2/2; ML1, ML2, pfet 2/4; MT2, four units of nfet 2/2; MIN, nfet 0.42/0.5; MIP, pfet 0.42/0.5 | differential to single-ended stage of 1.9 uA, then the output inverter |

While AZ is high, each side of the preamp is a unity-gain loop from its gate to its output, so each gate settles at its own output level and the difference between the two stores the preamp's offset on the CDS capacitors. The gates sit at the VGS of the diode loads MN, 0.98 V at tt and 1.05 V at ss_hot.

The preamp is folded because the gates rise after auto-zero. In a stage whose gates are auto-zeroed to its own drains, the input pair's VDS after a gate rise of ΔV is its VGS minus ΔV, which is negative for the 0.66 V rise at vcm = 1.3 V. The fold holds the input pair's drains at X = VBC plus the cascode's VSG (1.47 V at tt), whatever the gates do, so the pair keeps 0.56 V of VDS at the highest gate level at tt, 0.41 V at ss_hot and 0.71 V at ff_cold. A PMOS mirror load does not help either, because pfet_01v8's threshold is near 1.0 V and its diode would put the drains at 0.6 to 0.8 V. The second stage's tail has the least headroom, 0.19 V of VDS at ff_cold against its saturation voltage of 0.07 V.

The auto-zero switches are the weakest devices at ss_hot. They pass the gate level of 1.05 V with 0.75 V of gate drive against a threshold of 0.96 V (body effect included), so each is 2.2 MOhm. The loop divides that time constant by its gain, and a 100 mV difference between the gates settles to 12 nV within the 1 us of auto-zero (tt and ss_hot, nominal devices).

A rise of RAMP lifts G2, so M2 takes more of the tail, MC2 and MN2 carry less, Y2 falls and Y1 rises. MQ1 then pulls Z down and the inverter drives OUT high.

## First sizes

The sizes are a hand calculation, written into the schematics until `kotta-sizer size` writes them. The bias units carry 0.5 uA each, so the tail gives 0.97 uA to each input device, each source MP gives 1.48 uA, and each diode load MN carries the difference, 0.51 uA. Transconductances at tt are taken from data/gmid_*.csv where the length is in the table (M1 22.33 S/A at L = 1 um, so 21.6 uS, and MQ 17.0 uS) and from ngspice's operating point at auto-zero where it is not (MP 11.3 uS for the three units, MN 2.14 uS, ML 7.58 uS). For M1 and MQ the operating point gives 22.1 and 16.7 uS, within 2.3% of the table, and the calculation below uses the operating point. The preamp's gain is A1 = gm_M1 / gm_MN = 10.4.

The offset of each device pair is taken from data/pelgrom.json (`make fit`) at the unit's own W and L, referred to the preamp gates through the ratio of transconductances, and to COL through the CDS divider.

| pair | sigma of the pair's threshold difference | referred to the gates by | at the gates | at COL |
|---|---|---|---|---|
| M1, M2 | 1.823 mV (two units of 4/1) | 1 | 1.823 mV | 2.122 mV |
| MP1, MP2 | 1.182 mV (three units of 2/8, pfet) | gm_MP / gm_M1 = 0.512 | 0.605 mV | 0.704 mV |
| MN1, MN2 | 2.815 mV (0.42/16) | gm_MN / gm_M1 = 0.097 | 0.272 mV | 0.316 mV |
| second stage | 2.959 mV (MQ 2.650 mV, ML 2.896 mV times gm_ML / gm_MQ = 0.455) | 1 / A1 | 0.286 mV | 0.332 mV |
| total | | | 1.961 mV | 2.282 mV |

The cascodes MC and the tail add no offset to first order. The divider is C / (C + Cp), with C = 2 fF/um² times (10 + 0.15)² um² = 206 fF for the kit's cap_mim_m3_1, and Cp = 33.8 fF, the gate capacitance of M1's two units at the auto-zero operating point (2 x 16.74 fF) and the switch's junction. The divider is 0.859, so 1 mV at the gates is 1.164 mV at COL. The 2.28 mV leaves 1.6 mV of the 4 mV sigma row for the layout's gradients and wiring.

After auto-zero the preamp's own offset is left divided by 1 + A1, and the second stage's offset by A1, so the residual offset is expected near 0.33 mV at the gates, or 0.39 mV at COL, against the 0.5 mV stretch row.

The supply current at the auto-zero operating point is 5.96 uA at tt (6.22 uA at ss_hot, 5.75 uA at ff_cold). At tt it is made of 2.96 uA through the two sources MP, which feed the tail, 1.0 uA in the bias branches and 1.92 uA in the second stage. Z rests at 0.57 V, where the inverter draws less than 0.1 uA. VB, made from the benches' 0.5 uA reference, holds the preamp's tail at 1.939 uA at tt, 1.967 uA at ss_hot and 1.895 uA at ff_cold.

The delay at 2 mV overdrive is estimated from the stage time constants. At COL, 2 mV is 1.72 mV at the gates and 17.8 mV at Y1 - Y2. The step starts from 20 mV on the other side, where the second stage is fully steered and Y1 - Y2 stands at about -178 mV. The preamp's outputs settle with the time constant of their diode loads, C_Y / gm_MN = 65 fF / 2.14 uS = 30 ns, so Y1 - Y2 crosses zero after 30 ns times ln(196 / 17.8), which is 72 ns. The second stage's mirror pole (82 fF on ZM against 7.6 uS, 11 ns) and its slewing of Z by 0.55 V with about 300 nA add about 25 ns, for about 100 ns against the 200 ns row. A transient on the schematic with these steps, after auto-zero at 0.6 V and with the inputs at vcm = 0.95 V, gave 104 ns rising and 111 ns falling at tt, 118 and 127 ns at ss_hot, and 89 and 95 ns at ff_cold (nominal devices, in a transient written before the convert bench).

## Offset on the schematic

benches/offset.sp finds vos_mv with the auto-zero loop open and vres_mv after a full auto-zero phase, both as V(COL) - V(RAMP) at the trip point (benches/README.md). The figures below are from `signoff run signoff/comparator.toml` in `make test` on 2026-12-25 (build/signoff/comparator/spec/values.csv), 30 samples of the kit's mismatch at each corner and common mode, on the schematic.

| corner | vcm (V) | offset sigma (mV) | mean plus and minus 3 sigma (mV) | nominal offset (mV) | residual sigma (mV) |
|---|---|---|---|---|---|
| tt | 0.6 | 2.573 | -7.602, +7.838 | +0.125 | 0.365 |
| tt | 0.95 | 2.566 | -7.592, +7.805 | +0.125 | 0.350 |
| tt | 1.3 | 2.557 | -7.572, +7.772 | +0.125 | 0.344 |
| ss_hot | 0.6 | 2.528 | -7.500, +7.670 | +0.125 | 0.349 |
| ss_hot | 0.95 | 2.519 | -7.481, +7.634 | +0.125 | 0.336 |
| ss_hot | 1.3 | 2.511 | -7.459, +7.609 | +0.075 | 0.331 |
| ff_cold | 0.6 | 2.645 | -7.767, +8.101 | +0.175 | 0.422 |
| ff_cold | 0.95 | 2.634 | -7.749, +8.053 | +0.175 | 0.405 |
| ff_cold | 1.3 | 2.627 | -7.740, +8.020 | +0.175 | 0.396 |

The worst corner for every row is ff_cold at vcm = 0.6 V. The sigma is within 16% of the hand calculation's 2.28 mV, and the residual within 9% of its 0.39 mV. The samples have the same seeds at every corner, which is why the sigmas differ so little between corners. All rows, the 0.5 mV stretch row of the residual offset included, are met on the schematic. They stay on signoff/pending until the extracted slice meets them.

A first version of the slice had diode loads MN of 0.7/13 and a mirror ML of 2/2. Its preamp gain was 6.6, and the residual offset reached 0.793 mV at ff_cold and vcm = 0.6 V in the same run, with an offset sigma of 2.734 mV. The longer devices raised the gain to 10.4 and lowered the second stage's share of the offset, at the cost of 16 ns more delay at ss_hot.

`make offset-check` compares the bench with a second simulation at tt and vcm = 0.95 V. A threshold shift of plus and minus 3 mV planted on both units of M1 moves vos_mv from +0.125 mV to +3.725 and -3.475 mV, so the sign follows the COL side and the scale is 1.200 mV at COL per mV at the gates, against the divider's 1.164. With the +3 mV shift, a settled transfer (one transient per point, auto-zero open, read at its end) puts OUT's crossing of mid-supply 0.047 mV from the searched trip point. The preamp output Y1 - Y2 crosses zero 0.106 mV from it, just past the 0.1 mV that the check allows, because the second stage's systematic offset lies between the two. The second stage trips when Z reaches the inverter's threshold of 0.72 V, 0.15 V above the level of its mirror (0.57 V at tt). Through the second stage's gain of 109 that takes 1.4 mV at Y1 - Y2, which this estimate puts at 0.16 mV at COL against the 0.106 mV found. This stands on signoff/pending as kotta:miss:offset_preamp_crossing. For the mismatch sample of seed 1, OUT's crossing lies 0.019 mV from the trip point, while the preamp output crosses 0.220 mV away, which adds the second stage's own mismatch divided by A1.

The fault halved_input_width (tests/faults/halved_input_width.patch) draws M1 at half its width. It gives +23.6 mV of nominal offset at tt and vcm = 0.95 V, and signoff's fault check catches it on spec:offset_systematic.

## Delay, current and kickback on the schematic

benches/convert.sp runs one row with the 3T pixel (cells/pixel_3t) and the column source (cells/column_source) on COL, with 1 pF of wire (benches/README.md). The figures below are from `signoff run signoff/comparator.toml` in `make test` on 2026-12-25, 20 samples of the kit's mismatch at each corner and common mode, on the schematic. Each entry gives the least and the greatest of the 20 samples.

| corner | vcm (V) | delay (ns) | supply current (uA) | kickback (mV) |
|---|---|---|---|---|
| tt | 0.6 | 100.5 to 116.7 | 5.41 to 6.63 | 0.203 to 0.212 |
| tt | 0.95 | 102.0 to 118.5 | 5.38 to 6.62 | 0.210 to 0.219 |
| tt | 1.3 | 102.7 to 119.5 | 5.36 to 6.61 | 0.216 to 0.225 |
| ss_hot | 0.6 | 116.0 to 132.2 | 5.54 to 6.66 | 0.206 to 0.214 |
| ss_hot | 0.95 | 116.2 to 135.7 | 5.53 to 6.64 | 0.213 to 0.221 |
| ss_hot | 1.3 | 118.9 to 134.3 | 5.52 to 6.64 | 0.218 to 0.226 |
| ff_cold | 0.6 | 84.9 to 101.9 | 5.20 to 6.61 | 0.201 to 0.212 |
| ff_cold | 0.95 | 85.4 to 104.0 | 5.16 to 6.60 | 0.211 to 0.221 |
| ff_cold | 1.3 | 87.7 to 108.0 | 5.13 to 6.58 | 0.218 to 0.227 |

The worst delay is 135.7 ns at ss_hot and vcm = 0.95 V against 200 ns, the worst current 6.66 uA at ss_hot and vcm = 0.6 V against 10 uA, and the worst kickback 0.227 mV at ff_cold and vcm = 1.3 V against 5 mV. The pixel's follower gate was driven to 1.375 V during auto-zero and to 1.786 V after reset at tt and vcm = 0.95 V, and its select gate to 2.15 V, above the 1.8 V supply. At vcm = 1.3 V the select gate is at 2.5 V.

`make convert-check` compares each figure with a hand calculation at tt and vcm = 0.95 V with nominal devices. OUT is low before the rising step and high after it, and high before the falling step and low after it, so a rising RAMP past COL turns OUT high as the port table says. The delay of 108.3 ns is 1.33 times the 81.4 ns that the stage time constants at the auto-zero operating point give (the calculation under First sizes, with that operating point's capacitances and transconductances). The supply current over the row, 5.86 uA, is 0.98 times the sum of the slice's branch currents at that operating point. The kick when AZ falls, 0.150 mV, is 0.62 times the charge of the switch's gate overlap (0.157 fF times 1.8 V) passed through C1 onto the 1 pF of the column, 0.243 mV, because the pixel's follower restores COL while the charge arrives. The kick at the decisions is larger, about 0.21 mV, and comes from the RAMP steps coupling through the slice.

## Abutment

Slices are placed at the 12 um column pitch, and alternate slices are mirrored about their common edge, so that VDD meets VDD and VSS meets VSS. Wells and MIM plates must keep their spacing to the mirrored neighbour as well as to the slice's own edge. An array of at least three abutted slices at the stated pitch is a cell of its own, with its own schematic, and is signed off in DRC and LVS beside the single slice.

## Noise

The noise figures include the noise that auto-zero samples onto the CDS capacitors when AZ falls. The switch and the preamp in unity feedback leave about sqrt(kT/C) on each capacitor, which is 222 uV rms for 100 fF at 85 C, or 314 uV differential. The 206 fF capacitors of this slice bring that to 155 uV on each, or 219 uV differential, still most of the 300 uV noise row.
