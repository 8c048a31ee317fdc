* offset bench of comparator_slice: vos_mv with the auto-zero loop held open, vres_mv after auto-zero, both COL against RAMP

.param ic1 = 0.9
.param ic2 = 0.9
.param azon = 1
.param azpulse = 0

VDD vdd 0 {vdd}
VSS vss 0 0
VVCM vcmref 0 {vcm}
* column-shared bias, 0.5 uA into one unit of the slice's sinks
IREF vdd vb 0.5u
XREF vb vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2

* both inputs at the auto-zero level of 0.6 V, then at vcm +- dv/2 (second review, case 1);
* the control section rewrites both waveforms for each decision
VCOL col 0 pwl(0 0.6 1.2u 0.6 2.2u {vcm})
VRAMP ramp 0 pwl(0 0.6 1.2u 0.6 2.2u {vcm})
* azon holds AZ high for the operating point, azpulse gives the auto-zero phase of vres_mv
VAZ az 0 pwl(0 {vdd*max(azon, azpulse)} 1u {vdd*max(azon, azpulse)} 1.01u {vdd*azon})
* the latch is reset for each decision and released after the inputs have settled, AZ untouched (DR-12)
VRST rst 0 pwl(0 {vdd} 3u {vdd} 3.01u {vdd*azon})

XDUT vdd vss col ramp az rst vb out comparator_slice

.ic v(xdut.g1)={ic1} v(xdut.g2)={ic2}

.control
set noaskquit
* previous row: a compare at vcm = 1.3 V lifts both gates by up to the 0.7 V rise of the inputs
set rowswing = 0.7

* auto-zero levels of this sample's gates, with AZ held high by azon
op
let vcmv = v(vcmref)
set vcm = "$&vcmv"
let vddop = v(vdd)
set vddv = "$&vddop"
let halfop = v(vdd) / 2
set vddh = "$&halfop"
let vazl1 = v(xdut.g1)
let vazl2 = v(xdut.g2)
set vaz1 = "$&vazl1"
set vaz2 = "$&vazl2"
echo auto-zero gate levels $vaz1 V and $vaz2 V
* their difference in mV, kept as a string with its own six digits
let dvazl = 1000 * (vazl1 - vazl2)
set dvaz = "$&dvazl"
let vazm = (vazl1 + vazl2) / 2
let raised1 = vazl1 + $rowswing
let raised2 = vazl2 + $rowswing
set vazm = "$&vazm"
set raised1 = "$&raised1"
set raised2 = "$&raised2"
destroy all
alterparam azon = 0

* the gate difference left at the end of AZ from G1 alone raised by the previous row's swing;
* the start with both raised is read from the first decision of vres_mv
alterparam azpulse = 1
alterparam ic1 = $raised1
alterparam ic2 = $vaz2
reset
tran 5n 1u 0 5n
let last = length(v(xdut.g1)) - 1
let azd = 1000 * (v(xdut.g1)[last] - v(xdut.g2)[last]) - $dvaz
set azerr = "$&azd"
destroy all

* COL - RAMP at the trip point, resolved to 0.05 mV on the grid k of the full bracket, where
* dv = -102.4 mV + 0.05 k mV and k runs from 0 to 4096 (DR-4, DR-18). An estimate places a narrow bracket,
* whose ends OUT must decide high and low; when one end does not, the search falls back to the end of the
* full bracket on that side, which must decide as the port table says, or no figure is printed. Halvings
* of the grid then end at one cell, and the figure is its middle. For a decision that turns once, this is
* the cell of twelve halvings of the full bracket. Both estimates take 1.25 mV at COL for 1 mV between the
* gates, the CDS divider (C + Cp) / C of 206 fF with about 50 fF on each gate. vos_mv starts with both
* gates at the mean of this sample's auto-zero levels, so that the offset is not stored (DR-6), and its
* estimate is the auto-zero difference at COL, within 1.6 mV. vres_mv auto-zeroes from both gates raised
* by the previous row's swing (DR-13); the auto-zero stores that difference, so its estimate is vos_mv less
* the difference at COL, within 0.4 mV.
* Each decision keeps the times from the end of the inputs' move of the bench of the fourth review: RST is
* released 0.8 us later and OUT is read 1 us after that, since at ss_hot the trip point still drifts after
* the move. vos_mv has no auto-zero phase, so its inputs move at 0.1 us and in 0.2 us; vres_mv's move from
* 1.2 to 2.2 us, after the microsecond of auto-zero, as before.
set vosfound = 0
foreach pulse 0 1
  if $pulse = 0
    set fig = vos_mv
    alterparam ic1 = $vazm
    alterparam ic2 = $vazm
    let est = 1.25 * $dvaz
    set halfwidth = 32
    set tin = 0.1u
    set tfull = 0.3u
    set trel = 1.1u
    set treld = 1.11u
    set tend = 2.1u
  else
    set fig = vres_mv
    alterparam ic1 = $raised1
    alterparam ic2 = $raised2
    let est = 0
    if $vosfound = 1
      let est = $vos - 1.25 * $dvaz
    end
    set halfwidth = 8
    set tin = 1.2u
    set tfull = 2.2u
    set trel = 3u
    set treld = 3.01u
    set tend = 4u
  end
  alterparam azpulse = $pulse
  reset
  alter @vrst[pwl] = [ 0 $vddv $trel $vddv $treld 0 ]
  let ka = floor((est + 102.4) / 0.05 + 0.5) - $halfwidth
  if ka lt 0
    let ka = 0
  end
  if ka gt 4096 - 2 * $halfwidth
    let ka = 4096 - 2 * $halfwidth
  end
  let kb = ka + 2 * $halfwidth
  set ka = "$&ka"
  set kb = "$&kb"
  set lo = 0
  set hi = 4096
  * how each end of the bracket is proved: 0 not yet, 1 by a decision at steps of at most 20 ns,
  * 2 at steps of at most 10 ns. The estimate's ends, the full bracket's ends and the halvings of a
  * bracket wider than 16 cells step at most 20 ns; the last four halvings step at most 10 ns, and an end
  * of the last cell proved at 20 ns is decided again at 10 ns. Should that decision differ, the search
  * goes on from the full bracket's end on that side.
  set plo = 0
  set phi = 0
  * stage: 0 the estimate's low end, 1 its high end, 2 the full bracket and the halvings, 3 one cell
  * proved at 10 ns, 4 no figure
  set stage = 0
  set first = 1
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
      * the first decision of vres_mv also measures the gates at the end of auto-zero, at 10 ns
      if $first = 1
        if $pulse = 1
          set fine = 1
        end
      end
      if $fine = 1
        set tmax = 10n
        set q = 2
      end
      let dvk = -0.1024 + 0.00005 * $k
      set dv = "$&dvk"
      let colv = $vcm + $dv / 2
      let rampv = $vcm - $dv / 2
      set colv = "$&colv"
      set rampv = "$&rampv"
      alter @vcol[pwl] = [ 0 0.6 $tin 0.6 $tfull $colv ]
      alter @vramp[pwl] = [ 0 0.6 $tin 0.6 $tfull $rampv ]
      tran 5n $tend 0 $tmax
      let dd = v(out)[length(v(out)) - 1] gt $vddh
      set high = "$&dd"
      let nd = $decisions + 1
      set decisions = "$&nd"
      if $first = 1
        if $pulse = 1
          meas tran azg1 find v(xdut.g1) at=0.999u
          meas tran azg2 find v(xdut.g2) at=0.999u
          let azb = 1000 * (azg1 - azg2) - $dvaz
          let worse = abs(azb) - abs($azerr)
          if worse gt 0
            set azerr = "$&azb"
          end
        end
        set first = 0
      end
      destroy all
      * OUT high means the trip point lies above dv
      set next = 2
      if $stage = 0
        if $high = 1
          set lo = $k
          set plo = $q
          set next = 1
        else
          set hi = $k
          set phi = $q
        end
      end
      if $stage = 1
        if $high = 1
          set lo = $k
          set plo = $q
        else
          set hi = $k
          set phi = $q
        end
      end
      if $kind = 1
        if $high = 1
          set plo = $q
        else
          echo $fig: the low end of the bracket does not decide OUT high, no figure
          set next = 4
        end
      end
      if $kind = 2
        if $high = 1
          echo $fig: both ends of the bracket decide OUT high, no figure
          set next = 4
        else
          set phi = $q
        end
      end
      if $kind = 3
        if $high = 1
          set lo = $k
          set plo = $q
        else
          set hi = $k
          set phi = $q
        end
      end
      if $kind = 4
        if $high = 1
          set plo = 2
        else
          set hi = $lo
          set phi = 2
          set lo = 0
          set plo = 0
        end
      end
      if $kind = 5
        if $high = 1
          set lo = $hi
          set plo = 2
          set hi = 4096
          set phi = 0
        else
          set phi = 2
        end
      end
      set stage = $next
    end
  end
  if $stage = 3
    let trip = -102.4 + 0.05 * $lo + 0.025
    echo $fig: OUT decided high at grid point $lo and low at $hi in $decisions decisions, from the bracket $ka to $kb of the estimate
    echo $fig = $&trip
    if $pulse = 0
      set vos = "$&trip"
      set vosfound = 1
    end
  end
  if $stage lt 3
    echo $fig: the search did not end within its count, no figure
  end
end
let azabs = abs($azerr)
echo az_error_mv = $&azabs
.endc
.end
