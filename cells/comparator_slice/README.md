# comparator_slice

One column of the single-slope ADC: two CDS capacitors couple COL and RAMP onto the gates of a folded-cascode preamp, auto-zeroed through transmission gates, and a second stage drives a one-shot latch that makes the decision. The slice is drawn in xschem (comparator_slice.sch) over its own cells, and `make schematic` exports its SPICE netlist (comparator_slice.spice, generated, with the subcircuits of its own cells). In these xschem files every device pin carries a net label instead of a wire. The slice is not laid out yet. Every device is a kit device: nfet_01v8, pfet_01v8 and cap_mim_m3_1.

## Ports

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground, rails on the long edges |
| COL | input | pixel column line |
| RAMP | input | ramp from the column-shared generator, rising during compare |
| AZ | input | auto-zero phase, active high |
| RST | input | the latch's reset, active high; held from the start of auto-zero until COL has settled at its reset level and RAMP has stepped 20 mV below its auto-zero level, never released by AZ alone (DR-12) |
| VB | input | bias voltage shared by all columns, the gate of a diode-connected nfet_01v8 of W = 2 um and L = 2 um carrying 0.5 uA |
| OUT | output | low from the release of RST until RAMP has risen more than COL since the end of auto-zero, then high until RST is asserted again |

## The latch's form

The latch is one-shot, not clocked (cells/latch). In a single-slope column the ramp crosses each column's level once in a row, and the column's counter takes its code at the one edge of OUT. A continuous comparator can turn OUT several times while a slow, noisy ramp crosses, and each extra edge is a wrong code. A clocked latch gives one decision per clock edge, but it needs a clock in every column at the rate of the code's time resolution, and it adds up to a clock period of phase-dependent delay (second review, case 5). The one-shot latch needs no clock: its set gate turns it over at the first crossing, its cross-coupled pair holds the decision whatever the preamp does afterwards, and only the row's reset returns OUT low. That gives exactly one edge in a row, which the rows transitions and slow_ramp_transitions hold.

## Row timing with the 3T pixel

A 3T pixel holds its exposure only on the photodiode, so it must be read signal first. Each row of 11 us runs as follows:

1. RST is high. The pixel drives its signal level onto COL, and AZ is asserted for 1 us. The CDS capacitors store the signal level and the preamp's offset.
2. AZ is released and the pixel is reset. COL rises to the reset level, by up to 0.7 V for a full signal.
3. RAMP steps 20 mV below its auto-zero level, and RST is released once COL has settled.
4. RAMP rises. OUT goes high when RAMP has risen as far as COL did, and stays high until RST is asserted for the next row.

The preamp gates therefore rise after auto-zero. Only the gate-to-bulk and gate-to-drain capacitances hold them back, because the pair's source follows its gates, so they rise by nearly the whole common-mode step. With auto-zero at 0.6 V and both inputs then at vcm = 1.3 V, the gates go from 0.981 V to 1.639 V at tt (`make slice-op`). The next row's auto-zero starts from there, so every bench starts auto-zero with the gates 0.7 V above their auto-zero levels (DR-13).

## Circuit

The levels, headroom, switch resistances, branch currents, tail currents, transconductances, gains and capacitances quoted in this section and under First sizes are printed by `make slice-op` (benches/slice_op.sp, a study deck run at tt, ss_hot and ff_cold with nominal devices, at the auto-zero operating point and after COL and RAMP rise to 1.3 V). The other figures name the command that prints them.

| cell | devices (W/L in um) | role |
|---|---|---|
| cds_cap | cap_mim_m3_1, 10 x 10 | C1 from COL to G1 and C2 from RAMP to G2, top plate on the gate |
| input_pair | M1, M2, each two units of nfet 4/1 in cc2x2 (cells/input_pair) | preamp input pair, G1 on M1 |
| (in the slice) | MT, four units of nfet 2/2 | preamp tail, 1.9 uA from VB |
| (in the slice) | MS1, MS2, nfet 0.42/0.15, with MS1P, MS2P, pfet 0.42/0.15 | auto-zero transmission gates, G1 to Y1 and G2 to Y2 |
| (in the slice) | MAZN, nfet 0.42/0.15; MAZP, pfet 0.42/0.15 | inverter from AZ to AZB for the pfets of the transmission gates |
| load_pair | MP1, MP2, three units of pfet 2/8 each; MC1, MC2, pfet 2/0.5; MN1, MN2, nfet 0.42/16 | folded load: PMOS sources of 1.5 uA, PMOS cascodes, NMOS diode loads of 0.5 uA |
| bias | MB1, MB2, nfet 2/2; MPB, pfet 2/8; MPC, pfet 0.42/6 | VBP for the sources and VBC for the cascodes, 0.5 uA each |
| second_stage | MQ1, MQ2, nfet 2/2; ML1, ML2, pfet 2/4; MT2, four units of nfet 2/2 | differential to single-ended stage of 1.9 uA onto Z |
| latch | set gate MSN1, MSN2, MSP1, MSP2; MSET; MRST; cross-coupled MXN1, MXP1, MXN2, MXP2; output MON, MOP (cells/latch) | one-shot latch from Z to OUT with its reset RST |

While AZ is high, each side of the preamp is a unity-gain loop from its gate to its output, so each gate settles at its own output level and the difference between the two stores the preamp's offset on the CDS capacitors. The gates sit at the VGS of the diode loads MN, 0.981 V at tt, 1.047 V at ss_hot and 0.923 V at ff_cold.

The preamp is folded because the gates rise after auto-zero. In a stage whose gates are auto-zeroed to its own drains, the input pair's VDS after a gate rise of ΔV is its VGS minus ΔV, which is negative for the 0.66 V rise at vcm = 1.3 V. The fold holds the input pair's drains at X = VBC plus the cascode's VSG (1.472 V at tt), whatever the gates do, so the pair keeps 0.556 V of VDS at the highest gate level at tt, 0.410 V at ss_hot and 0.706 V at ff_cold. A PMOS mirror load does not help either, because pfet_01v8's threshold is near 1.0 V and its diode would put the drains at 0.6 to 0.8 V. The second stage's tail has the least headroom, 0.212 V of VDS at ff_cold against its saturation voltage of 0.058 V.

The auto-zero switches are transmission gates, because an nfet alone barely conducts at the gate level (DR-13). At ss_hot the nfet passes 1.047 V with 0.753 V of gate drive against a threshold of 0.961 V (body effect included), and alone it is 2.19 MOhm; at tt it is 202 kOhm. The pfet beside it has 1.047 V of source-gate drive against 0.808 V of threshold, so the transmission gate is 38.3 kOhm at ss_hot, 40.3 kOhm at tt and 31.1 kOhm at ff_cold. The transmission gates add a pfet on each side and one inverter for both, four minimum devices. They were chosen over an nfet_01v8_lvt switch or a lower auto-zero level because the pfet conducts best where the nfet conducts least, at a high gate level and at the slow corner, and because the auto-zero level is the diode loads' VGS, which cannot be lowered without lowering their headroom. `make offset-check` starts the auto-zero loop with G1 10 mV above its level and compares the gate difference's settling time constant with the two-node loop of the switch's resistance, the gate capacitance C_G (C1 and M1's gates) and the output capacitance by hand: 9.13 ns measured against 11.02 ns by hand at tt (R_on 40.3 kOhm, C_G 239.5 fF, A1 10.36), 12.02 against 12.58 ns at ss_hot and 8.33 against 9.99 ns at ff_cold, within the check's band of 0.6 to 1.6. The 1 us of auto-zero are about 80 of those time constants.

A rise of RAMP lifts G2, so M2 takes more of the tail, MC2 and MN2 carry less, Y2 falls and Y1 rises. MQ1 then pulls Z down through the latch's set gate threshold, the latch sets, and OUT goes high until the next reset.

## First sizes

The sizes are a hand calculation. They stand in sizes/comparator_slice.toml, one entry per device with its net map, and `kotta-sizer netlist --sizes` writes them into the schematics, one kit instance per finger, and `kotta-sizer predict` predicts the slice's figures from that file (doc/sizing.rst). The bias units carry 0.5 uA each, so the tail gives 0.97 uA to each input device (0.969 uA at tt), each source MP gives 1.479 uA, and each diode load MN carries the difference, 0.510 uA. The transconductances at tt are 22.14 uS for M1's two units, 11.33 uS for MP's three, 2.137 uS for MN, 16.67 uS for MQ and 7.577 uS for ML. The preamp's gain is A1 = gm_M1 / gm_MN = 10.36 at tt (11.21 at ss_hot, 9.21 at ff_cold), and the second stage's gain A2 = gm_MQ / (gds_MQ + gds_ML) is 109.5 at tt (92.4 at ss_hot, 120.8 at ff_cold).

The offset of each device pair is taken from data/pelgrom.json (`make fit`) at the unit's own W and L, referred to the preamp gates through the ratio of transconductances, and to COL through the CDS divider. `make slice-op` prints the table at tt.

| part | sigma of its own threshold difference | referred to the gates by | at the gates | at COL |
|---|---|---|---|---|
| M1, M2 | 1.823 mV (two units of 4/1) | 1 | 1.823 mV | 2.155 mV |
| MP1, MP2 | 1.182 mV (three units of 2/8, pfet) | gm_MP / gm_M1 | 0.605 mV | 0.715 mV |
| MN1, MN2 | 2.815 mV (0.42/16) | gm_MN / gm_M1 | 0.272 mV | 0.321 mV |
| second stage | 2.959 mV (MQ, and ML times gm_ML / gm_MQ) | 1 / A1 | 0.286 mV | 0.337 mV |
| latch set gate | 22.094 mV (MSN1 1/0.15 and MSP2 0.42/1, each device's own threshold, added in quadrature) | 1 / (A1 A2) | 0.019 mV | 0.023 mV |
| total | | | 1.961 mV | 2.317 mV |

The cascodes MC and the tail add no offset to first order. The latch's set gate has no matched pair: it trips where Z crosses a threshold that moves with MSN1's and MSP2's own thresholds, each by at most its whole shift, so the two unit sigmas added in quadrature bound its offset on Z. Through the gains of the second stage and the preamp that is 0.019 mV at the gates, a hundredth of the total. The divider is C / (C + Cp), with C = 2 fF/um² times (10 + 0.15)² um² = 206 fF for the kit's cap_mim_m3_1 and Cp the gate capacitance of M1's two units at the auto-zero operating point, overlaps included (2 x 18.71 fF at tt). The divider is 0.846, so 1 mV at the gates is 1.182 mV at COL. The 2.32 mV leaves 1.7 mV of the 4 mV sigma row for the layout's gradients and wiring.

After auto-zero the preamp's own offset is left divided by 1 + A1, while the second stage's and the latch's are not auto-zeroed, so the residual offset is expected near 0.333 mV at the gates, or 0.394 mV at COL, against the 0.5 mV stretch row.

The supply current at the auto-zero operating point is 5.862 uA at tt (5.933 uA at ss_hot, 5.743 uA at ff_cold). At tt it is made of 2.958 uA through the two sources MP, which feed the tail, 0.987 uA in the bias branches and 1.916 uA in the second stage. Z rests at 0.569 V at tt. The latch has no path from VDD to VSS while it holds either state, so it draws current only while it switches. VB, made from the benches' 0.5 uA reference, holds the preamp's tail at 1.939 uA at tt, 1.967 uA at ss_hot and 1.895 uA at ff_cold.

The delay at 2 mV overdrive is estimated from the stage time constants. At COL, 2 mV is 1.69 mV at the gates and 17.5 mV at Y1 - Y2. The step starts from 20 mV on the other side, where the second stage is fully steered and Y1 - Y2 stands at about -175 mV. The preamp's outputs settle with the time constant of their diode loads, C_Y / gm_MN = 60.7 fF / 2.137 uS = 28.4 ns, so Y1 - Y2 crosses zero after 28.4 ns times ln(192.5 / 17.5), which is 68 ns. The second stage's mirror pole (83.3 fF on ZM against 7.58 uS, 11 ns) and its slewing of Z by a quarter of the supply onto the latch's set gate (about 4 ns) add 15 ns, and the latch's regeneration under a nanosecond. The set gate's gates are taken before the step with RST low, where MSP1 holds SP at VDD and MSP2 is on. Every gate capacitance in these sums includes the overlaps. `make convert-check` makes this sum from the operating point: 83.6 ns by hand against the 109.4 ns of its own run at tt and vcm = 0.95 V (below).

## Offset on the schematic

benches/offset.sp finds vos_mv with the auto-zero loop open and vres_mv after a full auto-zero phase, both as V(COL) - V(RAMP) at the trip point, and az_error_mv, the gate difference left at the end of auto-zero (benches/README.md). Every decision starts from a reset latch, released with AZ low. The figures below are from `signoff run signoff/comparator.toml` in `make test` on 2026-12-25 (build/signoff/comparator/spec/values.csv), 30 samples of the kit's mismatch at each corner and common mode, on the schematic.

| corner | vcm (V) | offset sigma (mV) | mean plus and minus 3 sigma (mV) | nominal offset (mV) | residual sigma (mV) | largest gate error at the end of AZ (mV) |
|---|---|---|---|---|---|---|
| tt | 0.6 | 2.578 | -7.680, +7.790 | +0.075 | 0.370 | 0.0015 |
| tt | 0.95 | 2.575 | -7.673, +7.777 | +0.075 | 0.353 | 0.0015 |
| tt | 1.3 | 2.565 | -7.643, +7.746 | +0.075 | 0.346 | 0.0015 |
| ss_hot | 0.6 | 2.535 | -7.615, +7.595 | +0.025 | 0.342 | 0.0073 |
| ss_hot | 0.95 | 2.527 | -7.588, +7.574 | +0.025 | 0.322 | 0.0073 |
| ss_hot | 1.3 | 2.523 | -7.557, +7.581 | +0.025 | 0.315 | 0.0073 |
| ff_cold | 0.6 | 2.656 | -7.846, +8.093 | +0.125 | 0.432 | 0.0004 |
| ff_cold | 0.95 | 2.648 | -7.826, +8.063 | +0.125 | 0.408 | 0.0004 |
| ff_cold | 1.3 | 2.634 | -7.793, +8.010 | +0.125 | 0.398 | 0.0004 |

The worst corner for the offset rows is ff_cold at vcm = 0.6 V, with a sigma of 2.656 mV, within 15% of the hand calculation's 2.32 mV, and a residual of 0.432 mV, within 10% of its 0.394 mV. The samples have the same seeds at every corner, which is why the sigmas differ so little between corners. All binding rows, the project's az_error row (0.08 mV at the gates, 0.093 mV at COL) and the 0.5 mV stretch row of the residual offset are met on the schematic. They stay on signoff/pending until the extracted slice meets them.

The gates' difference settles in about 80 of its own time constants, so what is left at the end of auto-zero most likely comes from their common mode, which settles through the diode loads alone and far more slowly, through the devices' mismatch. The previous row's 0.7 V leaves at most 0.0073 mV of gate difference (ss_hot, vcm = 1.3 V), against 0.08 mV. `make offset-check` prints the common mode's time constant by hand, (C_G + C_Y) / gm_MN: 140 ns at tt and 169 ns at ss_hot, where 0.7 V of common mode would leave 1.88 mV at the end of auto-zero, while the difference's own time constant is 12 ns.

`make offset-check` compares the bench with a second simulation at tt and vcm = 0.95 V. A threshold shift of plus and minus 3 mV planted on both units of M1 moves vos_mv from +0.075 mV to +3.675 and -3.575 mV, so the sign follows the COL side and the scale is 1.208 mV at COL per mV at the gates, against the divider's 1.182. With the +3 mV shift, a settled transfer (one transient per point, auto-zero open, the latch released after the inputs settle and read at the end) puts OUT's crossing of mid-supply +0.050 mV from the searched trip point, and the preamp output Y1 - Y2 crosses zero -0.051 mV from it, both within the 0.1 mV that the check allows. For the mismatch sample of seed 1, OUT's crossing lies -0.050 mV from the trip point, while the preamp output crosses -0.186 mV away, which adds the second stage's own mismatch divided by A1.

The fault halved_input_width (tests/faults/halved_input_width.patch) draws M1 at half its width, and signoff's fault check catches it on spec:offset_systematic.

## Delay, current, kickback and transitions on the schematic

benches/convert.sp runs one row with the 3T pixel (cells/pixel_3t) and the column source (cells/column_source) on COL, with 1 pF of wire (benches/README.md). The figures below are from the same `signoff run`, 20 samples of the kit's mismatch at each corner and common mode, on the schematic. Each entry gives the least and the greatest of the 20 samples.

| corner | vcm (V) | delay (ns) | supply current (uA) | kickback (mV) | transitions |
|---|---|---|---|---|---|
| tt | 0.6 | 102.5 to 120.5 | 5.00 to 6.78 | 0.186 to 0.197 | 1 in every sample |
| tt | 0.95 | 102.5 to 120.5 | 4.95 to 6.77 | 0.194 to 0.207 | 1 in every sample |
| tt | 1.3 | 104.4 to 124.5 | 4.93 to 6.75 | 0.201 to 0.218 | 1 in every sample |
| ss_hot | 0.6 | 120.5 to 136.0 | 5.27 to 6.77 | 0.193 to 0.211 | 1 in every sample |
| ss_hot | 0.95 | 118.5 to 135.3 | 5.16 to 6.76 | 0.199 to 0.210 | 1 in every sample |
| ss_hot | 1.3 | 120.5 to 136.5 | 5.11 to 6.75 | 0.206 to 0.219 | 1 in every sample |
| ff_cold | 0.6 | 86.5 to 108.5 | 4.73 to 6.79 | 0.181 to 0.193 | 1 in every sample |
| ff_cold | 0.95 | 86.5 to 108.5 | 4.71 to 6.76 | 0.190 to 0.204 | 1 in every sample |
| ff_cold | 1.3 | 88.5 to 113.3 | 4.70 to 6.68 | 0.196 to 0.215 | 1 in every sample |

The worst delay is 136.5 ns at ss_hot and vcm = 1.3 V against 200 ns, the worst current 6.79 uA at ff_cold and vcm = 0.6 V against 10 uA, and the worst kickback 0.219 mV at ss_hot and vcm = 1.3 V against 5 mV. OUT turned exactly once in every row. The supply current includes the latch's decision and both edges of its reset, and the kickback windows include the release of RST, the decision and the assertion of RST. The row steps at most 2 ns, and OUT's edge falls within one step, so delay_ns is read to about a nanosecond.

benches/slow_ramp.sp gives exactly one transition at every corner and vcm in the same run, with RAMP rising by 1 mV in 6 us through the trip point and 300 uV rms of noise on it. The deliberate test bug transparent_latch (tests/faults/transparent_latch.patch) takes away the latch's hold, and signoff's fault check catches it on slow_ramp_transitions.

`make convert-check` runs the bench at tt and vcm = 0.95 V with nominal devices, with the row stepped at most 0.1 ns, and compares each figure with a hand calculation:

| figure | measured | by hand | ratio | band |
|---|---|---|---|---|
| delay (ns) | 109.4 | 83.6 | 1.308 | 0.7 to 1.5 |
| latch regeneration of Q - QB from 0.1 V to half the supply (ns) | 0.262 | 0.400 | 0.655 | 0.6 to 1.6 |
| supply current over the row (uA) | 5.758 | 5.862 | 0.982 | 0.9 to 1.1 |
| kick at the end of auto-zero (mV) | 0.1181 | 0.110 | 1.071 | 0.7 to 1.4 |
| transitions of OUT | 1 | 1, counted again from OUT's waveform | | equal |

OUT is low before the step, high after it, still high with RAMP back 20 mV below the trip point, and low after the reset, as the port table says. The latch's regeneration is faster than the cross-coupled pair alone, because MSET keeps pulling QB down while the pair regenerates. The supply current over the row is compared with the sum of the slice's branch currents at the auto-zero operating point. The kick when AZ falls is the difference of the two switches' gate overlaps (the nfet's charge leaves G1 when AZ falls, and the pfet's returns one inverter delay later, before the pixel can follow) times 1.8 V, passed through C1 onto the 1 pF of the column. The kick at the decision is larger. It comes from RAMP's step, which lifts G2 and the pair's common source, and M1's gate-source capacitance hands the source's move to G1 and through C1 to COL. `make predict-check` sets each event of the row, predicted, beside the convert bench's (doc/sizing.rst, Kick over the row).

## Abutment

Slices are placed at the 12 um column pitch, and alternate slices are mirrored about their common edge, so that VDD meets VDD and VSS meets VSS. Wells and MIM plates must keep their spacing to the mirrored neighbour as well as to the slice's own edge. An array of at least three abutted slices at the stated pitch is a cell of its own, with its own schematic, and is signed off in DRC and LVS beside the single slice.

## Noise

The noise figures include the noise that auto-zero samples onto the CDS capacitors when AZ falls. The switch and the preamp in unity feedback leave about sqrt(kT/C) on each capacitor, which is 222 uV rms for 100 fF at 85 C, or 314 uV differential. The 206 fF capacitors of this slice bring that to 155 uV on each, or 219 uV differential, still most of the 300 uV noise row.
