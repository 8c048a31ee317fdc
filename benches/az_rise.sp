* az_rise study deck: COL's kick at AZ's rise, on the slice as drawn and on study variants of its auto-zero switches

* the starts of the gates, as in the convert bench
.param ic1 = 0.9
.param ic2 = 0.9
* the study variants' gates: the strong switches on AZN and AZP, the weak ones on AZW and AZWB, each rising
* from AZ's rise at the given delay over the given ramp; azop holds every switch on for the operating points
.param azop = 1
.param strong_at = 1n
.param strong_ramp = 1n
.param weak_at = 1n
.param weak_ramp = 1n
.param weak_on = 0
.param weak_l = 4

VDDS vdds 0 {vdd}
VDDP vddp 0 {vdd}
VSS vss 0 0

* column-shared bias, column load and the row's driver, as in the convert bench
IREF vddp vb 0.5u
XREF vb vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
VPD pd 0 0.9
VRST rst 0 0
VSEL sel 0 {max(vdd, vcm + 1.2)}
XPIX vddp vss rst sel pd col pixel_3t
IBCOL vddp ib 2u
XCS ib col vss column_source
CWIRE col 0 1p
* a probe current for the column's resistance at the signal level
IPROBE 0 col 0
VRAMP ramp 0 0.6
VLRST lrst 0 {vdd}
VAZIN azin 0 pwl(0 {vdd*azop} 1n {vdd} 1u {vdd})
VAZN azn 0 pwl(0 {vdd*azop} {strong_at} {vdd*azop} {strong_at + strong_ramp} {vdd})
VAZP azp 0 pwl(0 {vdd*(1 - azop)} {strong_at} {vdd*(1 - azop)} {strong_at + strong_ramp} 0)
VAZW azw 0 pwl(0 0 {weak_at} 0 {weak_at + weak_ramp} {vdd*weak_on})
VAZWB azwb 0 pwl(0 {vdd} {weak_at} {vdd} {weak_at + weak_ramp} {vdd*(1 - weak_on)})

{{slice}}
XAZ azin vss vss vddp vddp az sky130_fd_sc_hd__buf_2

.ic v(xdut.g1)={ic1} v(xdut.g2)={ic2}

.control
set noaskquit
set rowswing = 0.7
set rowstep = 0.49

* the follower gate that puts COL at the signal level of 0.6 V, by bisection in 24 operating points
set plo = 0
set phi = 3.3
repeat 24
  let mid = ($plo + $phi) / 2
  set bmid = "$&mid"
  alter vpd dc = $bmid
  op
  if v(col) lt 0.6
    set plo = $bmid
  else
    set phi = $bmid
  end
  destroy all
end
alter vpd dc = $plo
op
let az1 = v(xdut.g1)
let az2 = v(xdut.g2)
set az1 = "$&az1"
set az2 = "$&az2"
let col0 = v(col)
set col0 = "$&col0"
destroy all

* the column's resistance at the signal level, from 0.1 uA pushed in and drawn out
alter iprobe dc = 0.1u
op
let colin = v(col)
set colin = "$&colin"
destroy all
alter iprobe dc = -0.1u
op
let rcol = ($colin - v(col)) / 0.2u / 1000
echo rcol_kohm = $&rcol
destroy all
alter iprobe dc = 0

* AZ's rise from each start: both gates raised, G1 below and G1 above its auto-zero level with G2 at its own
alterparam azop = 0
foreach start 0 1 2
  if $start = 0
    let s1 = $az1 + $rowswing
    let s2 = $az2 + $rowswing
  end
  if $start = 1
    let s1 = $az1 - $rowstep
    let s2 = $az2
  end
  if $start = 2
    let s1 = $az1 + $rowstep
    let s2 = $az2
  end
  set s1 = "$&s1"
  set s2 = "$&s2"
  alterparam ic1 = $s1
  alterparam ic2 = $s2
  reset
  alter vpd dc = $plo
  tran 2n 0.999u 0 2n
  meas tran colr find v(col) at=0
  meas tran rmax max v(col) from=0 to=0.999u
  meas tran rmin min v(col) from=0 to=0.999u
  meas tran g1end find v(xdut.g1) at=0.999u
  let up = abs(rmax - colr)
  let dn = abs(rmin - colr)
  let kick = 500 * (up + dn + abs(up - dn))
  let left = 1000 * abs(g1end - $az1)
  if $start = 0
    echo kick_both_mv = $&kick
    echo left_both_mv = $&left
  end
  if $start = 1
    echo kick_below_mv = $&kick
    echo left_below_mv = $&left
  end
  if $start = 2
    echo kick_above_mv = $&kick
    echo left_above_mv = $&left
  end
  destroy all
end
.endc
.end
