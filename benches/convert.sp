* convert bench of comparator_slice: one row with the 3T pixel and the column source, delay_ns, ivdd_ua, kick_mv and transitions

.param vpdsig = 0.9
.param vpdrst = 1.5
.param ic1 = 0.9
.param ic2 = 0.9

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

* AZ for the first microsecond through the row's driver, rising at the start with 1 ns input edges; azop holds
* it high for the operating points that read the auto-zero levels
.param azop = 1
VAZIN azin 0 pwl(0 {vdd*azop} 1n {vdd} 1u {vdd} 1.001u 0)

* RAMP and the latch's reset are rewritten by the control section for each transient: RAMP steps 20 mV
* below its auto-zero level of 0.6 V once COL has settled, and RST is released only after that (DR-12)
VRAMP ramp 0 pwl(0 0.6 2u 0.6 2.1u 0.58)
VLRST lrst 0 pwl(0 {vdd} 2.5u {vdd} 2.51u 0)

XDUT vdds vss col ramp az lrst vb out comparator_slice
* the driver's devices come after the slice's, so each seed draws the slice's mismatch as before
XAZ azin vss vss vddp vddp az sky130_fd_sc_hd__buf_2

* the preamp gates start where the previous row left them (DR-13)
.ic v(xdut.g1)={ic1} v(xdut.g2)={ic2}

.control
set noaskquit
set ok = 1
* previous row: a compare at vcm = 1.3 V lifts both gates by up to the 0.7 V rise of the inputs; between
* rows G1 follows COL, so a signal 0.55 V (the pixel's span) above or below the previous row's moves G1
* by 0.49 V through the CDS divider while G2 returns with RAMP
set rowswing = 0.7
set rowstep = 0.49

* follower gate levels that put COL at 0.6 V during auto-zero and at vcm after reset, by bisection in
* 24 operating points each; alter rewrites PD without a reset, which would read the circuit again
op
let vcmv = v(vcmref)
set vcm = "$&vcmv"
let half = v(vdds) / 2
set half = "$&half"
let vddv = v(vdds)
set vddv = "$&vddv"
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
    alter @vpd[pwl] = [ 0 $bmid 1.5u $bmid 1.52u $bmid ]
    op
    if v(col) lt $target
      set plo = $bmid
    else
      set phi = $bmid
    end
    destroy all
  end
  alter @vpd[pwl] = [ 0 $plo 1.5u $plo 1.52u $plo ]
  op
  let miss = abs(v(col) - $target)
  if miss gt 1e-3
    echo convert: COL reaches no closer than $&miss V to $target V
    set ok = 0
  end
  if $which = 0
    let az1 = v(xdut.g1)
    let az2 = v(xdut.g2)
    set az1 = "$&az1"
    set az2 = "$&az2"
    let raised1 = v(xdut.g1) + $rowswing
    let raised2 = v(xdut.g2) + $rowswing
    set raised1 = "$&raised1"
    set raised2 = "$&raised2"
    set vsig = $plo
  else
    set vrst = $plo
  end
  destroy all
end
alterparam vpdsig = $vsig
alterparam vpdrst = $vrst
alterparam azop = 0
echo pixel follower gate driven to $vsig V during auto-zero and $vrst V after reset

* AZ's rise with COL settled on the signal level, from G1 below and above its auto-zero level by a
* signal's change and G2 at its own; the row below starts from both gates raised
foreach start -1 1
  let start1 = $az1 + $start * $rowstep
  set start1 = "$&start1"
  alterparam ic1 = $start1
  alterparam ic2 = $az2
  reset
  tran 2n 0.999u 0 2n
  meas tran colr find v(col) at=0
  meas tran rmax max v(col) from=0 to=0.999u
  meas tran rmin min v(col) from=0 to=0.999u
  let upr = abs(rmax - colr)
  let dnr = abs(rmin - colr)
  let kr = 500 * (upr + dnr + abs(upr - dnr))
  if $start lt 0
    set risebelow = "$&kr"
  else
    set riseabove = "$&kr"
  end
  destroy all
end

alterparam ic1 = $raised1
alterparam ic2 = $raised2
reset
echo preamp gates start at $raised1 V and $raised2 V, the previous row's level
let selv = $vcm + 1.2
if selv gt 2 * $half
  echo pixel select gate driven to $&selv V, above the supply
end

* trip point: the RAMP level that OUT turns at, resolved to 0.05 mV on the grid k of the full bracket,
* where RAMP - vcm = -102.4 mV + 0.05 k mV and k runs from 0 to 4096. The bracket of 64 cells about
* vcm, plus and minus 1.6 mV, where the residual offset leaves the trip point, is tried first: its ends
* must decide OUT low and high; when one end does not, the search falls back to the end of the full
* bracket on that side, which must decide as RAMP below and above COL do, or no figure is printed.
* Halvings of the grid then end at one cell. In each decision RST is released at 2.5 us with RAMP 20 mV
* below its auto-zero level, RAMP rises to the level from 3 to 3.5 us, and OUT is read at 4 us; alter
* rewrites RAMP without a reset. The ends and the halvings of a bracket wider than 16 cells step at most
* 20 ns; the last four halvings step at most 10 ns, and an end of the last cell proved at 20 ns is
* decided again at 10 ns (with 100 ns steps the latch's two stable states both solve a step, and ngspice
* let it flip). Should that decision differ, the search goes on from the full bracket's end on that side.
set lo = 0
set hi = 4096
set ka = 2016
set kb = 2080
* how each end is proved: 0 not yet, 1 at steps of at most 20 ns, 2 at most 10 ns
set plo = 0
set phi = 0
* stage: 0 the first bracket's low end, 1 its high end, 2 the full bracket and the halvings, 3 one cell
* proved at 10 ns, 4 no figure
set stage = 0
set decisions = 0
repeat 40
  set fine = 0
  set kind = 0
  if $stage = 0
    set k = $ka
  end
  if $stage = 1
    set k = $kb
  end
  if $stage = 2
    if $plo = 0
      set k = 0
      set kind = 1
    end
    if $kind = 0
      if $phi = 0
        set k = 4096
        set kind = 2
      end
    end
    if $kind = 0
      let width = $hi - $lo
      if width gt 1.5
        let mid = floor(($lo + $hi) / 2)
        set k = "$&mid"
        set kind = 3
        if width lt 16.5
          set fine = 1
        end
      end
    end
    if $kind = 0
      if $plo = 1
        set k = $lo
        set kind = 4
        set fine = 1
      end
    end
    if $kind = 0
      if $phi = 1
        set k = $hi
        set kind = 5
        set fine = 1
      end
    end
    if $kind = 0
      set stage = 3
    end
  end
  if $stage lt 3
    set tmax = 20n
    set q = 1
    if $fine = 1
      set tmax = 10n
      set q = 2
    end
    let dvk = -0.1024 + 0.00005 * $k
    set dv = "$&dvk"
    let lev = $vcm + $dv
    set lev = "$&lev"
    alter @vramp[pwl] = [ 0 0.6 2u 0.6 2.1u 0.58 3u 0.58 3.5u $lev ]
    tran 5n 4u 0 $tmax
    let dd = v(out)[length(v(out)) - 1] gt $half
    set high = "$&dd"
    let nd = $decisions + 1
    set decisions = "$&nd"
    destroy all
    * OUT high means the trip point lies below RAMP
    set next = 2
    if $stage = 0
      if $high = 1
        set hi = $k
        set phi = $q
      else
        set lo = $k
        set plo = $q
        set next = 1
      end
    end
    if $stage = 1
      if $high = 1
        set hi = $k
        set phi = $q
      else
        set lo = $k
        set plo = $q
      end
    end
    if $kind = 1
      if $high = 1
        echo convert: RAMP below COL already decides OUT high, no figure
        set ok = 0
        set next = 4
      else
        set plo = $q
      end
    end
    if $kind = 2
      if $high = 1
        set phi = $q
      else
        echo convert: RAMP above COL does not decide OUT high, no figure
        set ok = 0
        set next = 4
      end
    end
    if $kind = 3
      if $high = 1
        set hi = $k
        set phi = $q
      else
        set lo = $k
        set plo = $q
      end
    end
    if $kind = 4
      if $high = 1
        set hi = $lo
        set phi = 2
        set lo = 0
        set plo = 0
      else
        set plo = 2
      end
    end
    if $kind = 5
      if $high = 1
        set phi = 2
      else
        set lo = $hi
        set plo = 2
        set hi = 4096
        set phi = 0
      end
    end
    set stage = $next
  end
end
if $stage = 3
  echo convert: OUT decided low at grid point $lo and high at $hi in $decisions decisions, from the first bracket $ka to $kb
  let blov = -0.1024 + 0.00005 * $lo
  let bhiv = blov + 0.00005
  set blo = "$&blov"
  set bhi = "$&bhiv"
end
if $stage lt 3
  if $ok = 1
    echo convert: the search did not end within its count, no figure
    set ok = 0
  end
end

if $ok = 1
  let trip = $vcm + ($blo + $bhi) / 2
  let tripmv = 1000 * ($blo + $bhi) / 2
  echo convert: trip point at RAMP - vcm of $&tripmv mV
  let lo20 = trip - 0.02
  let hi2 = trip + 0.002
  let hi50 = trip + 0.05
  set lo20 = "$&lo20"
  set hi2 = "$&hi2"
  set hi50 = "$&hi50"

  * the row: RAMP 20 mV below the trip point by 3.5 us, a step to 2 mV above it at 4 us (delay_ns),
  * back to 20 mV below it from 6.5 to 8 us and past it to 50 mV above from 8 to 9.5 us, where OUT
  * must hold; RST is asserted again at 10.5 us
  alter @vramp[pwl] = [ 0 0.6 2u 0.6 2.1u 0.58 3u 0.58 3.5u $lo20 4u $lo20 4.001u $hi2 6.5u $hi2 8u $lo20 9.5u $hi50 ]
  alter @vlrst[pwl] = [ 0 $vddv 2.5u $vddv 2.51u 0 10.5u 0 10.51u $vddv ]
  tran 1n 11u 0 2n
  meas tran trise when v(out)=$half rise=1 from=4u to=6.5u
  meas tran iavg avg i(vdds) from=0 to=11u
  meas tran colr find v(col) at=0
  meas tran rmax max v(col) from=0 to=0.999u
  meas tran rmin min v(col) from=0 to=0.999u
  meas tran col0 find v(col) at=0.999u
  meas tran col1 find v(col) at=2.499u
  meas tran col2 find v(col) at=3.999u
  meas tran col3 find v(col) at=10.499u
  meas tran kmax0 max v(col) from=1u to=1.5u
  meas tran kmin0 min v(col) from=1u to=1.5u
  meas tran kmax1 max v(col) from=2.5u to=3u
  meas tran kmin1 min v(col) from=2.5u to=3u
  meas tran kmax2 max v(col) from=4u to=6.5u
  meas tran kmin2 min v(col) from=4u to=6.5u
  meas tran kmax3 max v(col) from=10.5u to=11u
  meas tran kmin3 min v(col) from=10.5u to=11u
  * transitions of OUT across mid-supply from the release of RST to its next assertion
  let hi = v(out) gt $half
  let n = length(hi)
  let win = (time gt 2.51u) * (time lt 10.5u)
  let change = abs(hi[1,n-1] - hi[0,n-2]) * win[1,n-1]
  let transitions = mean(change) * (n - 1)
  let low0 = v(out)[n - 1] lt $half
  echo convert: OUT is low again after the reset at 10.5 us: $&low0
  let delay = 1e9 * (trise - 4u)
  let ivdd = -1e6 * iavg
  * the larger of two is (a + b + |a - b|) / 2
  let upr = abs(rmax - colr)
  let dnr = abs(rmin - colr)
  let kr0 = 500 * (upr + dnr + abs(upr - dnr))
  let kr1 = $risebelow
  let kr2 = $riseabove
  let kr12 = (kr1 + kr2 + abs(kr1 - kr2)) / 2
  let kr = (kr0 + kr12 + abs(kr0 - kr12)) / 2
  echo convert: COL moves by $&kr0 mV after AZ rises from both gates raised, $&kr1 mV from G1 below and $&kr2 mV from G1 above its auto-zero level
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
  echo convert: COL moves by $&k0 mV when AZ falls, $&k1 mV when RST is released, $&k2 mV at the decision and $&k3 mV when RST is asserted
  let ka = (k0 + k1 + abs(k0 - k1)) / 2
  let kb = (k2 + k3 + abs(k2 - k3)) / 2
  let kab = (ka + kb + abs(ka - kb)) / 2
  let kick = (kab + kr + abs(kab - kr)) / 2
  echo delay_ns = $&delay
  echo ivdd_ua = $&ivdd
  echo kick_mv = $&kick
  echo transitions = $&transitions
end
.endc
.end
