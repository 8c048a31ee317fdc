* latch study deck: the set gate's threshold on Z, the cross-coupled pair's regeneration and the kick onto Z (make latch-check)

VDD vdd 0 {vdd}
VSS vss 0 0

* the second stage's output: a source behind rz = 1 / (gds_MQ1 + gds_ML1) and the drain capacitance cz
* of MQ1 and ML1, both given with the header from the slice's operating point
VZ zs 0 dc {vdd} pwl(0 {vdd} 10n {vdd} 10.1n 0)
RZ zs z {rz}
CZ z 0 {cz}
* RST is low for the sweep of Z and the threshold's operating point, and the transient releases it at 5 ns
VRST rst 0 dc 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
XLATCH z rst out vdd vss latch

* the set gate's devices on Z once more, with their set node held at ground, so that ZR carries the same
* gates as Z and Z - ZR is only the charge that the set node's swing couples back
RZR zs zr {rz}
CZR zr 0 {cz}
VSR sr 0 0
XRSN1 sr zr vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRSP1 spr rst vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRSP2 sr zr spr vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
set noaskquit
op
let half = v(vdd) / 2
set half = "$&half"
let vddv = v(vdd)
set vddv = "$&vddv"
let tenth = v(vdd) / 10
let ninetenths = 9 * tenth
set tenth = "$&tenth"
set ninetenths = "$&ninetenths"
echo chk_half = $half
destroy all

* threshold, with RST low
dc vz 0 $vddv 0.5m
meas dc threshold_v when v(xlatch.s)=$half fall=1
let high = v(xlatch.s) gt $half
let n = length(high)
let crossings = mean(abs(high[1,n-1] - high[0,n-2])) * (n - 1)
echo threshold_v = $&threshold_v
echo threshold_crossings = $&crossings
set threshold = "$&threshold_v"
destroy all

* the set gate at its threshold
alter vz dc = $threshold
op
let sv = v(xlatch.s)
echo op_s_v = $&sv
foreach parameter gm gmbs gds cgg cgdo cgso
  let value = abs(@m.xlatch.xmsn1.msky130_fd_pr__nfet_01v8[{$parameter}])
  echo op_{$parameter}_msn1 = $&value
  foreach name msp1 msp2
    let value = abs(@m.xlatch.x{$name}.msky130_fd_pr__pfet_01v8[{$parameter}])
    echo op_{$parameter}_{$name} = $&value
  end
end
destroy all

* the decision; ngspice starts a transient from each source's dc value, not from its waveform at time zero,
* so both dc values move to the waveforms' first levels
alter vz dc = $vddv
alter vrst dc = $vddv
save all @m.xlatch.xmxn1.msky130_fd_pr__nfet_01v8[gm] @m.xlatch.xmxp1.msky130_fd_pr__pfet_01v8[gm] @m.xlatch.xmxn2.msky130_fd_pr__nfet_01v8[gm] @m.xlatch.xmxp2.msky130_fd_pr__pfet_01v8[gm] @m.xlatch.xmxn1.msky130_fd_pr__nfet_01v8[cgg] @m.xlatch.xmxp1.msky130_fd_pr__pfet_01v8[cgg] @m.xlatch.xmxn2.msky130_fd_pr__nfet_01v8[cgg] @m.xlatch.xmxp2.msky130_fd_pr__pfet_01v8[cgg] @m.xlatch.xmon.msky130_fd_pr__nfet_01v8[cgg] @m.xlatch.xmop.msky130_fd_pr__pfet_01v8[cgg] @m.xlatch.xmxn1.msky130_fd_pr__nfet_01v8[capbd] @m.xlatch.xmxp1.msky130_fd_pr__pfet_01v8[capbd] @m.xlatch.xmxn2.msky130_fd_pr__nfet_01v8[capbd] @m.xlatch.xmxp2.msky130_fd_pr__pfet_01v8[capbd] @m.xlatch.xmrst.msky130_fd_pr__nfet_01v8[capbd] @m.xlatch.xmset.msky130_fd_pr__nfet_01v8[capbd]
tran 0.01n 200n 0 0.01n

* regeneration of Q - QB, and the pair's devices where Q and QB cross
let qd = v(xlatch.q) - v(xlatch.qb)
meas tran t_balance when qd=0 rise=1 from=10n
meas tran t_handed when qd=0.1 rise=1 from=10n
meas tran t_rail when qd=$half rise=1 from=10n
let regeneration = 1e9 * (t_rail - t_handed)
echo regeneration_ns = $&regeneration
set balance = "$&t_balance"
let lv_gm_xn1 = abs(@m.xlatch.xmxn1.msky130_fd_pr__nfet_01v8[gm])
let lv_gm_xp1 = abs(@m.xlatch.xmxp1.msky130_fd_pr__pfet_01v8[gm])
let lv_gm_xn2 = abs(@m.xlatch.xmxn2.msky130_fd_pr__nfet_01v8[gm])
let lv_gm_xp2 = abs(@m.xlatch.xmxp2.msky130_fd_pr__pfet_01v8[gm])
let lv_cgg_xn1 = abs(@m.xlatch.xmxn1.msky130_fd_pr__nfet_01v8[cgg])
let lv_cgg_xp1 = abs(@m.xlatch.xmxp1.msky130_fd_pr__pfet_01v8[cgg])
let lv_cgg_xn2 = abs(@m.xlatch.xmxn2.msky130_fd_pr__nfet_01v8[cgg])
let lv_cgg_xp2 = abs(@m.xlatch.xmxp2.msky130_fd_pr__pfet_01v8[cgg])
let lv_cgg_on = abs(@m.xlatch.xmon.msky130_fd_pr__nfet_01v8[cgg])
let lv_cgg_op = abs(@m.xlatch.xmop.msky130_fd_pr__pfet_01v8[cgg])
let lv_cbd_xn1 = abs(@m.xlatch.xmxn1.msky130_fd_pr__nfet_01v8[capbd])
let lv_cbd_xp1 = abs(@m.xlatch.xmxp1.msky130_fd_pr__pfet_01v8[capbd])
let lv_cbd_xn2 = abs(@m.xlatch.xmxn2.msky130_fd_pr__nfet_01v8[capbd])
let lv_cbd_xp2 = abs(@m.xlatch.xmxp2.msky130_fd_pr__pfet_01v8[capbd])
let lv_cbd_rst = abs(@m.xlatch.xmrst.msky130_fd_pr__nfet_01v8[capbd])
let lv_cbd_set = abs(@m.xlatch.xmset.msky130_fd_pr__nfet_01v8[capbd])
foreach name gm_xn1 gm_xp1 gm_xn2 gm_xp2 cgg_xn1 cgg_xp1 cgg_xn2 cgg_xp2 cgg_on cgg_op cbd_xn1 cbd_xp1 cbd_xn2 cbd_xp2 cbd_rst cbd_set
  meas tran latch_{$name} find lv_{$name} at=$balance
  let value = latch_{$name}
  echo latch_{$name} = $&value
end

* kick: Z against ZR while S rises from a tenth of the supply to nine tenths
meas tran t_s_from when v(xlatch.s)=$tenth rise=1 from=10n
meas tran t_s_to when v(xlatch.s)=$ninetenths rise=1 from=10n
let kz = v(z) - v(zr)
meas tran kz_from find kz at=t_s_from
meas tran kz_to find kz at=t_s_to
meas tran s_from find v(xlatch.s) at=t_s_from
meas tran s_to find v(xlatch.s) at=t_s_to
let kick = 1000 * (kz_to - kz_from)
let swing = s_to - s_from
let rise = 1e9 * (t_s_to - t_s_from)
echo kick_mv = $&kick
echo kick_s_swing_v = $&swing
echo kick_s_rise_ns = $&rise
.endc
