# latch

The one-shot latch of the comparator slice (cells/comparator_slice). It turns OUT high once the second stage's output Z falls through its set gate's threshold, holds OUT high whatever Z does after that, and returns OUT low only when RST is asserted. The cell is drawn in xschem (latch.sch) with kit devices only, nfet_01v8 and pfet_01v8, and is laid out by `kotta-sizer cell` from the slice's sizes, an nfet band and a pfet band (doc/layout.rst).

| port | direction | use |
|---|---|---|
| Z | input | second stage output; it falls when RAMP has risen past COL |
| RST | input | reset, active high; OUT is low while RST is high |
| OUT | output | decision, low until the crossing, then high until RST |
| VDD, VSS | supply | 1.8 V and ground |

## Circuit

| device | W/L (um) | role |
|---|---|---|
| MSN1 (nfet) | 1/0.15 | set gate, pull-down from Z |
| MSN2 (nfet) | 0.42/0.15 | set gate, pull-down from RST |
| MSP1, MSP2 (pfet, in series) | 0.42/1 | set gate, pull-up while RST and Z are both low |
| MSET (nfet) | 0.42/0.15 | pulls QB low when the set node S is high |
| MRST (nfet) | 0.42/0.15 | pulls Q low while RST is high |
| MXN1, MXP1 (nfet, pfet) | 0.42/0.15, 0.42/1 | inverter from QB to Q |
| MXN2, MXP2 (nfet, pfet) | 0.42/0.15, 0.42/1 | inverter from Q to QB, cross-coupled with the first |
| MON, MOP (nfet, pfet) | 0.42/0.15, 0.84/0.15 | output inverter from QB to OUT |

The set gate is a NOR of Z and RST: S is high only when RST is low and Z has fallen below the gate's threshold. While RST is high, MRST holds Q low, so QB is high and OUT low, and MSN2 holds S low, so MSET cannot fight MRST. Once RST is released, a fall of Z raises S, MSET pulls QB down against the weak pfet MXP2, and the cross-coupled pair completes the flip by positive feedback: Q rises, MXN2 holds QB low, and OUT goes high. A later rise of Z only lowers S again, which leaves the pair as it is. Only RST brings OUT back low.

The pfets of the pair are long (L = 1 um) and so weak, so that MSET, a minimum nfet, overpowers MXP2 with a wide margin at every corner. The set gate's pull-up is long for the same reason: Z rests near 0.57 V and the gate's threshold must lie above the level where Z starts, not just above its balance.

The latch is not auto-zeroed. Its threshold on Z is a systematic offset that reaches COL divided by the gains of the second stage and the preamp; its mismatch enters the slice's offset budget in cells/comparator_slice/README.md.

`make convert-check` compares the latch's regeneration, the growth of Q - QB from 0.1 V to half the supply during the decision of the convert bench, with the hand figure of the cross-coupled pair: tau = sqrt(C_Q C_QB / (gm_1 gm_2)), where gm_1 and gm_2 are the sums of each inverter's two transconductances at the moment Q and QB cross and C_Q and C_QB the gates and drains on each node, times ln(0.9 V / 0.1 V).

`make latch-check` runs the latch alone (benches/latch_op.sp), with Z driven through a resistance and capacitance that stand for the second stage's output at each corner. The set gate's threshold on Z is 0.635 V at tt, 0.639 V at ss_hot and 0.628 V at ff_cold, above Z's rest level of 0.569 V at tt, which is why RST is released only after RAMP has stepped below its auto-zero level. Over 300 samples of tt_mm (`make mc-long`) its sigma is 16.44 mV against 15.56 mV by hand, and over the 60 samples that CI runs 17.28 mV, where each device's threshold counts by its share of the set gate's transconductance (0.763 for MSN1, 0.237 for MSP2, with MSP1 degenerating MSP2). The two unit sigmas in quadrature, which the slice's offset budget takes as a bound, give 22.09 mV. As the set node rises, Z steps by 75.1 mV at tt against 65.5 mV from the set gate's overlaps. The regeneration is faster than the hand figure of the cross-coupled pair at every corner, and at ss_hot (0.319 ns against 0.564 ns) the ratio falls below its band of 0.6 to 1.6. The pair does not regenerate alone there: MSET holds QB near ground while MXP1 charges Q, and the two cross at about 0.17 V with the pair's nfets off. The miss is listed as kotta:miss:latch_regeneration.

The deliberate test bug tests/faults/transparent_latch.patch takes the QB inverter's input from S instead of Q, so the pair holds nothing; signoff's fault check expects the slow-ramp row to catch it.
