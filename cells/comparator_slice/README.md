# comparator_slice

One column of the single-slope ADC: two CDS capacitors couple COL and RAMP onto the gates of a folded-cascode preamp, auto-zeroed through transmission gates, and a second stage drives a one-shot latch that makes the decision. The slice is drawn in xschem (comparator_slice.sch) over its own cells, and `make schematic` exports its SPICE netlist (comparator_slice.spice, generated, with the subcircuits of its own cells). In these xschem files every device pin carries a net label instead of a wire. Its own cells are laid out and signed off one by one (doc/layout.rst), and the slice itself is not laid out yet. Every device is a kit device: nfet_01v8, pfet_01v8 and cap_mim_m3_1.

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

The slice runs on the sizes that `kotta-sizer size` chose from its front of predicted offset, area and current (sizes/comparator_slice.toml, doc/sizing.rst), and the table gives them. The search started from a hand calculation, kept in sizes/comparator_slice_hand.toml and described under Hand sizing. The levels, headroom, switch resistances, branch currents, tail currents, transconductances, gains and capacitances quoted in this section are printed by `make slice-op` (benches/slice_op.sp, a study deck run at tt, ss_hot and ff_cold with nominal devices, at the auto-zero operating point and after COL and RAMP rise to 1.3 V) on 2026-12-26. The other figures name the command that prints them.

| cell | devices (W/L in um) | role |
|---|---|---|
| cds_cap | cap_mim_m3_1, 10 x 10 | C1 from COL to G1 and C2 from RAMP to G2, top plate on the gate |
| input_pair | M1, M2, each two units of nfet 5.82/0.96 in cc2x2 (cells/input_pair) | preamp input pair, G1 on M1 |
| (in the slice) | MT, six units of nfet 2/2 | preamp tail, 2.8 uA from VB |
| (in the slice) | MS1, MS2, nfet 0.42/0.15, with MS1P, MS2P, pfet 0.42/0.15 | auto-zero transmission gates, G1 to Y1 and G2 to Y2 |
| (in the slice) | MAZN, nfet 0.42/0.15; MAZP, pfet 0.42/0.15 | inverter from AZ to AZB for the pfets of the transmission gates |
| load_pair | MP1, MP2, each two units of two fingers of pfet 0.89/7.13 in cc2x2; MC1, MC2, pfet 2/0.5; MN1, MN2, each two units of nfet 0.42/12.39 in cc2x2 | folded load: PMOS sources of 1.8 uA, PMOS cascodes, NMOS diode loads of 0.4 uA |
| bias | MB1, nfet 2/2.29; MPB, one unit of MP; MB2, nfet 2/3.19; MPC, pfet 0.42/9.02 | VBP for the sources and VBC for the cascodes, 0.8 uA together |
| second_stage | MQ1, MQ2, each two units of nfet 0.97/2.25 in cc2x2; ML1, ML2, each two units of pfet 0.73/3.95 in cc2x2; MT2, three units of nfet 2/2 | differential to single-ended stage of 1.4 uA onto Z |
| latch | set gate MSN1, MSN2, MSP1, MSP2; MSET; MRST; cross-coupled MXN1, MXP1, MXN2, MXP2; output MON, MOP (cells/latch) | one-shot latch from Z to OUT with its reset RST |

While AZ is high, each side of the preamp is a unity-gain loop from its gate to its output, so each gate settles at its own output level and the difference between the two stores the preamp's offset on the CDS capacitors. The gates sit at the VGS of the diode loads MN, 0.775 V at tt, 0.790 V at ss_hot and 0.770 V at ff_cold.

The preamp is folded because the gates rise after auto-zero. In a stage whose gates are auto-zeroed to its own drains, the input pair's VDS after a gate rise of ΔV is its VGS minus ΔV, which is negative for the 0.66 V rise at vcm = 1.3 V. The fold holds the input pair's drains at X = VBC plus the cascode's VSG (1.434 V at tt), whatever the gates do, so the pair keeps 0.702 V of VDS at the highest gate level at tt, 0.591 V at ss_hot and 0.809 V at ff_cold. A PMOS mirror load does not help either, because pfet_01v8's threshold is near 1.0 V and its diode would put the drains at 0.6 to 0.8 V. The second stage's tail has the least headroom, 0.095 V of VDS at ff_cold against its saturation voltage of 0.058 V.

The auto-zero switches are transmission gates, because an nfet alone barely conducts at the gate level of the hand sizing (DR-13). There, at ss_hot, the nfet passed 1.047 V with 0.753 V of gate drive against a threshold of 0.961 V (body effect included), and alone it was 2.19 MOhm. At the chosen sizes the gates sit 0.26 V lower, so the nfet has 1.010 V of gate drive against 0.932 V of threshold at ss_hot and is 23.9 kOhm alone. The pfet beside it has 0.790 V of source-gate drive against 0.842 V of threshold, so the transmission gate is 22.2 kOhm at ss_hot, 10.9 kOhm at tt and 6.6 kOhm at ff_cold. The transmission gates add a pfet on each side and one inverter for both, four minimum devices. They were chosen over an nfet_01v8_lvt switch or a lower auto-zero level because the pfet conducts best where the nfet conducts least, at a high gate level and at the slow corner, and because the auto-zero level is the diode loads' VGS, which cannot be lowered without lowering their headroom. `make offset-check` starts the auto-zero loop with G1 10 mV above its level and compares the gate difference's settling time constant with the two-node loop of the switch's resistance, the gate capacitance C_G (C1 and M1's gates) and the output capacitance by hand: 9.95 ns measured against 9.03 ns by hand at tt (R_on 10.9 kOhm, C_G 254.0 fF, A1 10.08), 8.04 against 9.72 ns at ss_hot and 9.75 against 8.00 ns at ff_cold, within the check's band of 0.6 to 1.6. The 1 us of auto-zero are more than 100 of those time constants.

A rise of RAMP lifts G2, so M2 takes more of the tail, MC2 and MN2 carry less, Y2 falls and Y1 rises. MQ1 then pulls Z down through the latch's set gate threshold, the latch sets, and OUT goes high until the next reset.

## Hand sizing

The search of `kotta-sizer size` starts from a hand calculation, which stands in sizes/comparator_slice_hand.toml, one entry per device with its net map. Four of its arrays cannot form their patterns (doc/sizing.rst, Sizes file), and the chosen sizes beat it in offset, area and current over 200 common Monte Carlo seeds (doc/sizing.rst, The chosen sizes). The figures of this section are those of the hand sizing, printed on 2026-12-25 when the slice ran on it, with the hand calculation of the delay as it was then. On that day the signoff run on the schematic gave the hand sizing an offset sigma of 2.656 mV, a delay of 136.5 ns, a supply current of 6.789 uA and a kickback of 0.219 mV at their worst corners. The bias units carry 0.5 uA each, so the tail gives 0.97 uA to each input device (0.969 uA at tt), each source MP gives 1.479 uA, and each diode load MN carries the difference, 0.510 uA. The transconductances at tt are 22.14 uS for M1's two units, 11.33 uS for MP's three, 2.137 uS for MN, 16.67 uS for MQ and 7.577 uS for ML. The preamp's gain is A1 = gm_M1 / gm_MN = 10.36 at tt (11.21 at ss_hot, 9.21 at ff_cold), and the second stage's gain A2 = gm_MQ / (gds_MQ + gds_ML) is 109.5 at tt (92.4 at ss_hot, 120.8 at ff_cold).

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

benches/offset.sp finds vos_mv with the auto-zero loop open and vres_mv after a full auto-zero phase, both as V(COL) - V(RAMP) at the trip point, and az_error_mv, the gate difference left at the end of auto-zero (benches/README.md). Every decision starts from a reset latch, released with AZ low. The figures below are from `signoff run signoff/comparator.toml` in `make test` on 2026-12-26 (build/signoff/comparator/spec/values.csv), 30 samples of the kit's mismatch at each corner and common mode, on the schematic at the chosen sizes.

| corner | vcm (V) | offset sigma (mV) | mean plus and minus 3 sigma (mV) | nominal offset (mV) | residual sigma (mV) |
|---|---|---|---|---|---|
| tt | 0.6 | 1.889 | -4.807, +6.524 | +0.025 | 0.465 |
| tt | 0.95 | 1.870 | -4.762, +6.456 | -0.025 | 0.414 |
| tt | 1.3 | 1.851 | -4.701, +6.404 | -0.025 | 0.383 |
| ss_hot | 0.6 | 1.826 | -4.681, +6.271 | -0.025 | 0.417 |
| ss_hot | 0.95 | 1.805 | -4.620, +6.210 | -0.025 | 0.375 |
| ss_hot | 1.3 | 1.794 | -4.590, +6.176 | -0.025 | 0.351 |
| ff_cold | 0.6 | 1.996 | -5.045, +6.929 | +0.075 | 0.541 |
| ff_cold | 0.95 | 1.964 | -4.967, +6.817 | +0.025 | 0.473 |
| ff_cold | 1.3 | 1.949 | -4.934, +6.757 | +0.025 | 0.436 |

The worst corner for the offset rows is ff_cold at vcm = 0.6 V, with a sigma of 1.996 mV against the 2.130 mV that the search predicted for its worst corner. The samples have the same seeds at every corner, which is why the sigmas differ so little between corners, and their mean lies 0.8 to 0.9 mV above the nominal offset at every point, so the mean plus and minus 3 sigma leans positive (the 200 seeds of `make compare-hand` give a mean of +0.40 mV at tt, doc/sizing.rst). All binding rows and the project's az_error row (0.08 mV at the gates, 0.093 mV at COL) are met on the schematic, and the residual offset misses its 0.5 mV stretch row at ff_cold and vcm = 0.6 V (kotta:stretch:residual_offset). They stay on signoff/pending until the extracted slice meets them.

The gates' difference settles in more than 100 of its own time constants, so what is left at the end of auto-zero most likely comes from their common mode, which settles through the diode loads alone and far more slowly, through the devices' mismatch. The previous row's 0.7 V leaves at most 0.0013 mV of gate difference (ss_hot), against 0.08 mV. `make offset-check` prints the common mode's time constant by hand, (C_G + C_Y) / gm_MN: 105 ns at tt and 124 ns at ss_hot, while the difference's own time constant is under 10 ns.

`make offset-check` compares the bench with a second simulation at tt and vcm = 0.95 V. A threshold shift of plus and minus 3 mV planted on both units of M1 moves vos_mv from -0.025 mV to +3.925 and -3.925 mV, so the sign follows the COL side and the scale is 1.308 mV at COL per mV at the gates, against the divider's 1.261 at tt (C1 of 206 fF over M1's 53.7 fF). With the +3 mV shift, a settled transfer (one transient per point, auto-zero open, the latch released after the inputs settle and read at the end) puts OUT's crossing of mid-supply +0.050 mV from the searched trip point, and the preamp output Y1 - Y2 crosses zero +0.021 mV from it, both within the 0.1 mV that the check allows. For the mismatch sample of seed 1, OUT's crossing lies -0.050 mV from the trip point, while the preamp output crosses +0.113 mV away, which adds the second stage's own mismatch divided by A1.

The fault halved_input_width (tests/faults/halved_input_width.patch) draws M1 at half its width, and signoff's fault check catches it on spec:offset_systematic.

## Delay, current, kickback and transitions on the schematic

benches/convert.sp runs one row with the 3T pixel (cells/pixel_3t) and the column source (cells/column_source) on COL, with 1 pF of wire, and AZ from the row's driver, a sky130_fd_sc_hd__buf_2 (benches/README.md). The figures below are from the same `signoff run`, 20 samples of the kit's mismatch at each corner and common mode, on the schematic at the chosen sizes. Each entry gives the least and the greatest of the 20 samples. The kickback over the row is the row's figure, and the column beside it leaves out AZ's rise.

| corner | vcm (V) | delay (ns) | supply current (uA) | kickback over the row (mV) | kickback after AZ's fall (mV) | transitions |
|---|---|---|---|---|---|---|
| tt | 0.6 | 106.5 to 122.5 | 5.08 to 6.06 | 33.17 to 36.13 | 0.252 to 0.293 | 1 in every sample |
| tt | 0.95 | 108.5 to 136.8 | 5.07 to 6.03 | 33.06 to 36.01 | 0.275 to 0.403 | 1 in every sample |
| tt | 1.3 | 110.5 to 168.5 | 5.04 to 6.00 | 33.02 to 35.97 | 0.293 to 0.580 | 1 in every sample |
| ss_hot | 0.6 | 118.5 to 136.5 | 5.15 to 6.00 | 36.84 to 40.00 | 0.263 to 0.306 | 1 in every sample |
| ss_hot | 0.95 | 120.5 to 150.5 | 5.14 to 5.98 | 36.75 to 39.89 | 0.287 to 0.396 | 1 in every sample |
| ss_hot | 1.3 | 124.5 to 180.5 | 5.12 to 5.95 | 36.72 to 39.86 | 0.308 to 0.532 | 1 in every sample |
| ff_cold | 0.6 | 92.5 to 108.5 | 4.98 to 6.13 | 29.25 to 32.21 | 0.238 to 0.272 | 1 in every sample |
| ff_cold | 0.95 | 94.5 to 128.5 | 4.97 to 6.09 | 28.93 to 32.09 | 0.262 to 0.403 | 1 in every sample |
| ff_cold | 1.3 | 98.4 to 154.5 | 4.93 to 6.04 | 28.90 to 32.04 | 0.280 to 0.613 | 1 in every sample |

The worst delay is 180.5 ns at ss_hot and vcm = 1.3 V against 200 ns on the schematic. The drawn own cells, each extracted and put in place of its schematic subcircuit, already miss the delay row at ss_hot and at tt with vcm = 1.3 V, in a run of this bench that no make target holds, so the schematic's figure leaves no margin for the layout (signoff/pending, comparator:spec:delay). The worst current is 6.13 uA at ff_cold and vcm = 0.6 V against 10 uA. The delay and the kick after AZ's fall spread most at vcm = 1.3 V, where a few samples stand far above the rest. OUT turned exactly once in every row. The supply current includes the latch's decision and both edges of its reset. The row steps at most 2 ns, and OUT's edge falls within one step, so delay_ns is read to about a nanosecond.

The kickback row fails at AZ's rise, in every sample at every corner and vcm: COL moves by up to 40.0 mV at ss_hot and vcm = 0.6 V against 5 mV, from G1 0.49 V below its auto-zero level. From both gates 0.7 V above their levels it moves 28.0 to 30.0 mV, and from G1 0.49 V above its level 21.2 to 30.9 mV. Before AZ rises the preamp is open, so Y1 stands on the far side of its auto-zero level from G1. Closing the switch shares Y1's charge with G1 at once, and the loop then slews G1 to its level with the fold's current, long before the phase ends. C1 still holds the previous row's charge, so C1 times G1's step, 101 fC for a step of 0.49 V and 144 fC for 0.7 V, is drawn through COL far faster than the pixel's follower can supply it. `make az-rise` (benches/az_rise.sp, nominal devices and passives) sets beside it the kick of that charge drawn evenly over the whole phase, by hand with the column's resistance from its own run (23.9 kOhm at tt, 27.1 kOhm at ss_hot and 20.5 kOhm at ff_cold): 3.45, 3.91 and 2.95 mV from both gates raised, with no time left for the loop to settle. It also runs three study variants of the switches with ideally driven gates (slower gates, and weak transmission gates closed before the switches), and every one misses the row. The row is listed as out of reach at this C1 and phase on signoff/pending (comparator:spec:kickback/schematic). After AZ's fall the kick holds the row, with a worst of 0.613 mV at ff_cold and vcm = 1.3 V over the release of RST, the decision and the assertion of RST.

benches/slow_ramp.sp gives exactly one transition at every corner and vcm in the same run, with RAMP rising by 1 mV in 6 us through the trip point and 300 uV rms of noise on it. The deliberate test bug transparent_latch (tests/faults/transparent_latch.patch) takes away the latch's hold, and signoff's fault check catches it on slow_ramp_transitions.

`make convert-check` runs the bench at tt and vcm = 0.95 V with nominal devices, with the row stepped at most 0.1 ns, and compares each figure with a hand calculation:

| figure | measured | by hand | ratio | band |
|---|---|---|---|---|
| delay (ns) | 114.0 | 102.8 | 1.109 | 0.7 to 1.5 |
| latch regeneration of Q - QB from 0.1 V to half the supply (ns) | 0.261 | 0.406 | 0.643 | 0.6 to 1.6 |
| supply current over the row (uA) | 5.588 | 5.825 | 0.959 | 0.9 to 1.1 |
| kick at the end of auto-zero (mV) | 0.1464 | 0.1033 | 1.417, a listed miss | 0.7 to 1.4 |
| transitions of OUT | 1 | 1, counted again from OUT's waveform | | equal |

OUT is low before the step, high after it, still high with RAMP back 20 mV below the trip point, and low after the reset, as the port table says. The latch's regeneration is faster than the cross-coupled pair alone, because MSET keeps pulling QB down while the pair regenerates. The supply current over the row is compared with the sum of the slice's branch currents at the auto-zero operating point. The kick when AZ falls is the difference of the two switches' gate overlaps (the nfet's charge leaves G1 when AZ falls, and the pfet's returns one inverter delay later, before the pixel can follow) times 1.8 V, passed through C1 onto the 1 pF of the column. With AZ from the row's driver the measured kick is 1.417 times that figure, outside the check's band, and stands on signoff/pending as kotta:miss:convert_kick_az_fall. The hand figure leaves out the switches' channel charge, which may be the cause, and no run has checked it. The hand delay takes Y1 - Y2's settling through the diode loads, the mirror's pole, and Z's fall from VDD to the set gate's trip over Z's whole node (doc/sizing.rst, Predictor). The kick at the decision is larger. It comes from RAMP's step, which lifts G2 and the pair's common source, so M1's gate-source capacitance hands the source's move to G1, and the fold node's rise reaches G1 through M1's gate-drain overlap. `make predict-check` sets each event of the row, predicted, beside the convert bench's (doc/sizing.rst, Kick over the row).

## Abutment

Slices are placed at the 12 um column pitch, and alternate slices are mirrored about their common edge, so that VDD meets VDD and VSS meets VSS. Wells and MIM plates must keep their spacing to the mirrored neighbour as well as to the slice's own edge. An array of at least three abutted slices at the stated pitch is a cell of its own, with its own schematic, and is signed off in DRC and LVS beside the single slice.

## Noise

The noise figures include the noise that auto-zero samples onto the CDS capacitors when AZ falls. The switch and the preamp in unity feedback leave about sqrt(kT/C) on each capacitor, which is 222 uV rms for 100 fF at 85 C, or 314 uV differential. The 206 fF capacitors of this slice bring that to 155 uV on each, or 219 uV differential, at the gates. The noise row is input-referred: through the divider (1.261 to 1.308 mV at COL per mV at the gates, Offset) the same noise is about 276 to 286 uV at COL, which leaves the 300 uV row little room before the compare phase's noise is added.
