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
* the auto-zero operating point; the runner fills in each sum of a parameter's magnitude over a device's kit
* instances, and each unit's value of its first instance, from the sizes file
op
let g_az = v(xdut.g1)
let x_az = v(xdut.x1)
let z_az = v(xdut.z)
let s2_az = v(xdut.xstage.s2)
echo gate_az_v = $&g_az
echo fold_x_v = $&x_az
echo z_v = $&z_az
echo stage_tail_vds_v = $&s2_az
let vdsat = {{unit second_stage.MT2 vdsat}}
echo stage_tail_vdsat_v = $&vdsat
let vt_n = {{unit comparator_slice.MS1 vth}}
let vt_p = abs({{unit comparator_slice.MS1P vth}})
echo switch_nfet_vth_v = $&vt_n
echo switch_pfet_vth_v = $&vt_p
let drive_n = v(az) - v(xdut.g1)
let drive_p = v(xdut.g1) - v(xdut.azb)
echo switch_nfet_vgs_v = $&drive_n
echo switch_pfet_vsg_v = $&drive_p
let gn = {{sum comparator_slice.MS1 gds}}
let gp = {{sum comparator_slice.MS1P gds}}
let ron = 1e-3 / (gn + gp)
let ronn = 1e-3 / gn
echo switch_kohm = $&ron
echo switch_nfet_alone_kohm = $&ronn
let tail = 1e6 * {{sum comparator_slice.MT id}}
echo preamp_tail_ua = $&tail
let m1 = 1e6 * {{sum input_pair.M1 id}}
echo m1_ua = $&m1
let mp = 1e6 * {{sum load_pair.MP1 id}}
echo mp_ua = $&mp
let mn = 1e6 * {{sum load_pair.MN1 id}}
echo mn_ua = $&mn
let bias = 1e6 * ({{sum bias.MPB id}} + {{sum bias.MPC id}})
echo bias_ua = $&bias
let stage = 1e6 * ({{sum second_stage.ML1 id}} + {{sum second_stage.ML2 id}})
echo stage_ua = $&stage
let supply = -1e6 * i(vdd) - 0.5
echo slice_supply_ua = $&supply
let gm1 = 1e6 * {{sum input_pair.M1 gm}}
echo gm_m1_us = $&gm1
let gmp = 1e6 * {{sum load_pair.MP1 gm}}
echo gm_mp_us = $&gmp
let gmn = 1e6 * {{sum load_pair.MN1 gm}}
echo gm_mn_us = $&gmn
let gmq = 1e6 * {{sum second_stage.MQ1 gm}}
echo gm_mq_us = $&gmq
let gml = 1e6 * {{sum second_stage.ML1 gm}}
echo gm_ml_us = $&gml
let a1 = gm1 / gmn
echo preamp_gain = $&a1
let gout = {{sum second_stage.MQ1 gds}} + {{sum second_stage.ML1 gds}}
let a2 = gmq / (1e6 * gout)
echo stage_gain = $&a2
* ngspice's cgg leaves out the gate overlaps, so each gate adds them back
let cm1 = 1e15 * ({{sum input_pair.M1 cgg}} + {{sum input_pair.M1 cgso}} + {{sum input_pair.M1 cgdo}} + {{sum input_pair.M1 cgbo}})
echo cgg_m1_ff = $&cm1
let cy = 1e15 * ({{sum load_pair.MN1 cgg}} + {{sum load_pair.MN1 cgso}} + {{sum load_pair.MN1 cgdo}} + {{sum load_pair.MN1 cgbo}} + {{sum second_stage.MQ1 cgg}} + {{sum second_stage.MQ1 cgso}} + {{sum second_stage.MQ1 cgdo}} + {{sum second_stage.MQ1 cgbo}})
echo c_y_ff = $&cy
let czm = 1e15 * ({{sum second_stage.ML1 cgg}} + {{sum second_stage.ML1 cgso}} + {{sum second_stage.ML1 cgdo}} + {{sum second_stage.ML1 cgbo}} + {{sum second_stage.ML2 cgg}} + {{sum second_stage.ML2 cgso}} + {{sum second_stage.ML2 cgdo}} + {{sum second_stage.ML2 cgbo}})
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
