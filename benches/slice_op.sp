* slice operating point study deck: the levels, currents, transconductances and capacitances that the slice's README quotes (make slice-op)

.param azon = 1

VDD vdd 0 {vdd}
VSS vss 0 0
* column-shared bias, 0.5 uA into one unit of the slice's sinks, as in the offset bench
IREF vdd vb 0.5u
XREF vb vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2

* auto-zero at COL = RAMP = 0.6 V, then both to vcm as after a full signal (second review, case 1)
VCOL col 0 pwl(0 0.6 1.2u 0.6 2.2u {vcm})
VRAMP ramp 0 pwl(0 0.6 1.2u 0.6 2.2u {vcm})
VAZ az 0 pwl(0 {vdd} 1u {vdd} 1.01u {vdd*azon})
* the latch stays reset, so that the compare-phase levels are the preamp's own
VRST rst 0 {vdd}

XDUT vdd vss col ramp az rst vb out comparator_slice

.control
set noaskquit
* the auto-zero operating point
op
let g_az = v(xdut.g1)
let x_az = v(xdut.x1)
let z_az = v(xdut.z)
let s2_az = v(xdut.xstage.s2)
echo gate_az_v = $&g_az
echo fold_x_v = $&x_az
echo z_v = $&z_az
echo stage_tail_vds_v = $&s2_az
let vdsat = @m.xdut.xstage.xmt2_0.msky130_fd_pr__nfet_01v8[vdsat]
echo stage_tail_vdsat_v = $&vdsat
let vt_n = @m.xdut.xms1.msky130_fd_pr__nfet_01v8[vth]
let vt_p = abs(@m.xdut.xms1p.msky130_fd_pr__pfet_01v8[vth])
echo switch_nfet_vth_v = $&vt_n
echo switch_pfet_vth_v = $&vt_p
let drive_n = v(az) - v(xdut.g1)
let drive_p = v(xdut.g1) - v(xdut.azb)
echo switch_nfet_vgs_v = $&drive_n
echo switch_pfet_vsg_v = $&drive_p
let gn = @m.xdut.xms1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xdut.xms1p.msky130_fd_pr__pfet_01v8[gds]
let ron = 1e-3 / (gn + gp)
let ronn = 1e-3 / gn
echo switch_kohm = $&ron
echo switch_nfet_alone_kohm = $&ronn
let tail = 1e6 * (@m.xdut.xmt_0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmt_1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmt_2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmt_3.msky130_fd_pr__nfet_01v8[id])
echo preamp_tail_ua = $&tail
let m1 = 1e6 * (@m.xdut.xpair.xm1_r1c2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xpair.xm1_r2c1.msky130_fd_pr__nfet_01v8[id])
echo m1_ua = $&m1
let mp = 1e6 * abs(@m.xdut.xload.xmp1_0.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xload.xmp1_1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xload.xmp1_2.msky130_fd_pr__pfet_01v8[id])
echo mp_ua = $&mp
let mn = 1e6 * @m.xdut.xload.xmn1.msky130_fd_pr__nfet_01v8[id]
echo mn_ua = $&mn
let bias = 1e6 * abs(@m.xdut.xbias.xmpb.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmpc.msky130_fd_pr__pfet_01v8[id])
echo bias_ua = $&bias
let stage = 1e6 * abs(@m.xdut.xstage.xml1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xstage.xml2.msky130_fd_pr__pfet_01v8[id])
echo stage_ua = $&stage
let supply = -1e6 * i(vdd) - 0.5
echo slice_supply_ua = $&supply
let gm1 = 1e6 * (@m.xdut.xpair.xm1_r1c2.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xpair.xm1_r2c1.msky130_fd_pr__nfet_01v8[gm])
echo gm_m1_us = $&gm1
let gmp = 1e6 * (@m.xdut.xload.xmp1_0.msky130_fd_pr__pfet_01v8[gm] + @m.xdut.xload.xmp1_1.msky130_fd_pr__pfet_01v8[gm] + @m.xdut.xload.xmp1_2.msky130_fd_pr__pfet_01v8[gm])
echo gm_mp_us = $&gmp
let gmn = 1e6 * @m.xdut.xload.xmn1.msky130_fd_pr__nfet_01v8[gm]
echo gm_mn_us = $&gmn
let gmq = 1e6 * @m.xdut.xstage.xmq1.msky130_fd_pr__nfet_01v8[gm]
echo gm_mq_us = $&gmq
let gml = 1e6 * @m.xdut.xstage.xml1.msky130_fd_pr__pfet_01v8[gm]
echo gm_ml_us = $&gml
let a1 = gm1 / gmn
echo preamp_gain = $&a1
let gout = @m.xdut.xstage.xmq1.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xstage.xml1.msky130_fd_pr__pfet_01v8[gds]
let a2 = gmq / (1e6 * gout)
echo stage_gain = $&a2
* ngspice's cgg leaves out the gate overlaps, so each gate adds them back
let cm1 = 1e15 * (@m.xdut.xpair.xm1_r1c2.msky130_fd_pr__nfet_01v8[cgg] + @m.xdut.xpair.xm1_r1c2.msky130_fd_pr__nfet_01v8[cgso] + @m.xdut.xpair.xm1_r1c2.msky130_fd_pr__nfet_01v8[cgdo] + @m.xdut.xpair.xm1_r1c2.msky130_fd_pr__nfet_01v8[cgbo])
echo cgg_m1_unit_ff = $&cm1
let cy = 1e15 * ((@m.xdut.xload.xmn1.msky130_fd_pr__nfet_01v8[cgg] + @m.xdut.xload.xmn1.msky130_fd_pr__nfet_01v8[cgso] + @m.xdut.xload.xmn1.msky130_fd_pr__nfet_01v8[cgdo] + @m.xdut.xload.xmn1.msky130_fd_pr__nfet_01v8[cgbo]) + (@m.xdut.xstage.xmq1.msky130_fd_pr__nfet_01v8[cgg] + @m.xdut.xstage.xmq1.msky130_fd_pr__nfet_01v8[cgso] + @m.xdut.xstage.xmq1.msky130_fd_pr__nfet_01v8[cgdo] + @m.xdut.xstage.xmq1.msky130_fd_pr__nfet_01v8[cgbo]))
echo c_y_ff = $&cy
let czm = 1e15 * ((@m.xdut.xstage.xml1.msky130_fd_pr__pfet_01v8[cgg] + @m.xdut.xstage.xml1.msky130_fd_pr__pfet_01v8[cgso] + @m.xdut.xstage.xml1.msky130_fd_pr__pfet_01v8[cgdo] + @m.xdut.xstage.xml1.msky130_fd_pr__pfet_01v8[cgbo]) + (@m.xdut.xstage.xml2.msky130_fd_pr__pfet_01v8[cgg] + @m.xdut.xstage.xml2.msky130_fd_pr__pfet_01v8[cgso] + @m.xdut.xstage.xml2.msky130_fd_pr__pfet_01v8[cgdo] + @m.xdut.xstage.xml2.msky130_fd_pr__pfet_01v8[cgbo]))
echo c_zm_ff = $&czm
destroy all

* after auto-zero, with COL and RAMP both at vcm: the highest gate level and the pair's headroom
alterparam azon = 0
reset
tran 10n 3u 0 10n
meas tran gate_compare_v find v(xdut.g1) at=2.99u
let pvds = v(xdut.x1) - v(xdut.s)
meas tran pair_vds_v find pvds at=2.99u
.endc
.end
