* convert bench of comparator_slice: one row with the 3T pixel and the column source, delay_ns, ivdd_ua and kick_mv

.param vpdsig = 0.9
.param vpdrst = 1.5
.param azon = 1
.param rtrip = 0.95
.param rstep = 0
.param tdecide = 4u

* the slice has its own supply, so that ivdd_ua holds only the slice's current
VDDS vdds 0 {vdd}
VDDP vddp 0 {vdd}
VSS vss 0 0
VVCM vcmref 0 {vcm}

* column-shared bias, 0.5 uA into one unit of the slice's sinks
IREF vddp vb 0.5u
XREF vb vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2

* column: 3T pixel, column source of 2 uA, 1 pF of wire
* the pixel cannot reach vcm by itself (DR-2), so its follower gate PD is driven by VPD, found below,
* and its select gate sits at vcm + 1.2 V, at least vdd; RST stays low since VPD sets the levels
VPD pd 0 pwl(0 {vpdsig} 1.5u {vpdsig} 1.52u {vpdrst})
VRST rst 0 0
VSEL sel 0 {max(vdd, vcm + 1.2)}
XPIX vddp vss rst sel pd col pixel_3t
IBCOL vddp ib 2u
XCS ib col vss column_source
CWIRE col 0 1p

* AZ for the first microsecond (the row) or for the operating point (azon)
VAZ az 0 pwl(0 {vdd} 1u {vdd} 1.01u {vdd*azon})

* rstep = 0: RAMP to rtrip for one decision at tdecide (trip search)
* rstep = 1: the row, steps of -20 to +2 mV and +20 to -2 mV about rtrip, then a rise past COL
VRAMP ramp 0 pwl(0 0.6 2u 0.6
+ 2.5u {rtrip - rstep*0.02} 4u {rtrip - rstep*0.02} 4.001u {rtrip + rstep*0.002}
+ 6u {rtrip + rstep*0.002} 6.5u {rtrip + rstep*0.02} 8u {rtrip + rstep*0.02} 8.001u {rtrip - rstep*0.002}
+ 9.5u {rtrip - rstep*0.002} 11u {rtrip + rstep*0.05})

XDUT vdds vss col ramp az vb out comparator_slice

.control
set noaskquit
set ok = 1

* follower gate levels that put COL at 0.6 V during auto-zero and at vcm after reset, by bisection
op
let vcmv = v(vcmref)
set vcm = "$&vcmv"
let half = v(vdds) / 2
set half = "$&half"
destroy all
foreach which 0 1
  if $which = 0
    set target = 0.6
  else
    set target = $vcm
  end
  set plo = 0
  set phi = 3.3
  repeat 24
    let mid = ($plo + $phi) / 2
    set bmid = "$&mid"
    alterparam vpdsig = $bmid
    reset
    op
    if v(col) lt $target
      set plo = $bmid
    else
      set phi = $bmid
    end
    destroy all
  end
  alterparam vpdsig = $plo
  reset
  op
  let miss = abs(v(col) - $target)
  if miss gt 1e-3
    echo convert: COL reaches no closer than $&miss V to $target V
    set ok = 0
  end
  destroy all
  if $which = 0
    set vsig = $plo
  else
    set vrst = $plo
  end
end
alterparam vpdsig = $vsig
alterparam vpdrst = $vrst
echo pixel follower gate driven to $vsig V during auto-zero and $vrst V after reset
let selv = $vcm + 1.2
if selv gt 2 * $half
  echo pixel select gate driven to $&selv V, above the supply
end

* trip point: the RAMP level at which OUT turns, from +-102.4 mV about vcm in 12 halvings
alterparam azon = 0
alterparam rstep = 0
set blo = -0.1024
set bhi = 0.1024
let lev = $vcm + $blo
set lev = "$&lev"
alterparam rtrip = $lev
reset
tran 20n 4u 0 100n
let dd = v(out)[length(v(out)) - 1] gt $half
set dlo = "$&dd"
destroy all
let lev = $vcm + $bhi
set lev = "$&lev"
alterparam rtrip = $lev
reset
tran 20n 4u 0 100n
let dd = v(out)[length(v(out)) - 1] gt $half
set dhi = "$&dd"
destroy all
echo convert: OUT at RAMP = vcm -102.4 mV and vcm +102.4 mV is $dlo and $dhi
if $dlo = 1
  echo convert: RAMP below COL already decides OUT high, no figure
  set ok = 0
end
if $dhi = 0
  echo convert: RAMP above COL does not decide OUT high, no figure
  set ok = 0
end

if $ok = 1
  repeat 12
    let mid = ($blo + $bhi) / 2
    set bmid = "$&mid"
    let lev = $vcm + $bmid
    set lev = "$&lev"
    alterparam rtrip = $lev
    reset
    tran 20n 4u 0 100n
    let dd = v(out)[length(v(out)) - 1] gt $half
    if dd = 1
      set bhi = $bmid
    else
      set blo = $bmid
    end
    destroy all
  end
  let trip = $vcm + ($blo + $bhi) / 2
  set trip = "$&trip"
  let tripmv = 1000 * ($blo + $bhi) / 2
  echo convert: trip point at RAMP - vcm of $&tripmv mV

  * the row
  alterparam rtrip = $trip
  alterparam rstep = 1
  reset
  tran 1n 11u 0 2n
  meas tran trise when v(out)=$half rise=1 from=4u to=6u
  meas tran tfall when v(out)=$half fall=1 from=8u to=9.5u
  meas tran tlast when v(out)=$half rise=1 from=9.5u to=11u
  meas tran iavg avg i(vdds) from=0 to=11u
  meas tran col0 find v(col) at=0.999u
  meas tran col1 find v(col) at=3.999u
  meas tran col2 find v(col) at=7.999u
  meas tran col3 find v(col) at=9.499u
  meas tran kmax0 max v(col) from=1u to=1.5u
  meas tran kmin0 min v(col) from=1u to=1.5u
  meas tran kmax1 max v(col) from=4u to=6u
  meas tran kmin1 min v(col) from=4u to=6u
  meas tran kmax2 max v(col) from=8u to=9.5u
  meas tran kmin2 min v(col) from=8u to=9.5u
  meas tran kmax3 max v(col) from=9.5u to=11u
  meas tran kmin3 min v(col) from=9.5u to=11u
  let rise_ns = 1e9 * (trise - 4u)
  let fall_ns = 1e9 * (tfall - 8u)
  echo convert: rising decision $&rise_ns ns, falling decision $&fall_ns ns
  let delay = (rise_ns + fall_ns + abs(rise_ns - fall_ns)) / 2
  let ivdd = -1e6 * iavg
  * the larger of two is (a + b + |a - b|) / 2
  let up0 = abs(kmax0 - col0)
  let dn0 = abs(kmin0 - col0)
  let k0 = 500 * (up0 + dn0 + abs(up0 - dn0))
  let up1 = abs(kmax1 - col1)
  let dn1 = abs(kmin1 - col1)
  let k1 = 500 * (up1 + dn1 + abs(up1 - dn1))
  let up2 = abs(kmax2 - col2)
  let dn2 = abs(kmin2 - col2)
  let k2 = 500 * (up2 + dn2 + abs(up2 - dn2))
  let up3 = abs(kmax3 - col3)
  let dn3 = abs(kmin3 - col3)
  let k3 = 500 * (up3 + dn3 + abs(up3 - dn3))
  echo convert: COL moves by $&k0 mV at the end of auto-zero, $&k1, $&k2 and $&k3 mV at the decisions
  let ka = (k0 + k1 + abs(k0 - k1)) / 2
  let kb = (k2 + k3 + abs(k2 - k3)) / 2
  let kick = (ka + kb + abs(ka - kb)) / 2
  echo delay_ns = $&delay
  echo ivdd_ua = $&ivdd
  echo kick_mv = $&kick
end
.endc
.end
