* offset bench of comparator_slice: vos_mv with the auto-zero loop held open, vres_mv after auto-zero, both COL against RAMP
* the bench as it stood at the fourth review (commit 19f49ec), kept for make bench-cost and make bench-compare;
* signoff runs benches/offset.sp

.param ic1 = 0.9
.param ic2 = 0.9
.param azon = 0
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

* auto-zero levels of this sample's gates
alterparam azon = 1
reset
op
let vcmv = v(vcmref)
set vcm = "$&vcmv"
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

* COL - RAMP at the trip point, from +-102.4 mV in 12 halvings to 0.05 mV; the figure is printed
* only when the low end decides OUT high and the high end OUT low (DR-4); vos_mv starts with both
* gates at the mean of this sample's auto-zero levels, so that the offset is not stored (DR-6), and
* vres_mv auto-zeroes from both gates raised by the previous row's swing (DR-13)
foreach pulse 0 1
  if $pulse = 0
    set fig = vos_mv
    alterparam ic1 = $vazm
    alterparam ic2 = $vazm
  else
    set fig = vres_mv
    alterparam ic1 = $raised1
    alterparam ic2 = $raised2
  end
  alterparam azpulse = $pulse
  reset
  set blo = -0.1024
  set bhi = 0.1024
  set step = 0
  * two ends, then 12 halvings; alter rewrites the sources without a reset, which would cost more than the
  * transient; steps of at most 10 ns, since with longer ones the latch's two stable states both solve a step
  repeat 14
    if $step = 0
      set dv = $blo
    end
    if $step = 1
      set dv = $bhi
    end
    if $step > 1
      let mid = ($blo + $bhi) / 2
      set dv = "$&mid"
    end
    let colv = $vcm + $dv / 2
    let rampv = $vcm - $dv / 2
    set colv = "$&colv"
    set rampv = "$&rampv"
    alter @vcol[pwl] = [ 0 0.6 1.2u 0.6 2.2u $colv ]
    alter @vramp[pwl] = [ 0 0.6 1.2u 0.6 2.2u $rampv ]
    tran 5n 4u 0 10n
    let dd = v(out)[length(v(out)) - 1] gt v(vdd)[length(v(out)) - 1] / 2
    set high = "$&dd"
    if $step = 0
      set dlo = $high
      if $pulse = 1
        meas tran azg1 find v(xdut.g1) at=0.999u
        meas tran azg2 find v(xdut.g2) at=0.999u
        let azb = 1000 * (azg1 - azg2) - $dvaz
        let worse = abs(azb) - abs($azerr)
        if worse gt 0
          set azerr = "$&azb"
        end
      end
    end
    if $step = 1
      set dhi = $high
      echo $fig: OUT at the bracket ends -102.4 mV and +102.4 mV is $dlo and $dhi
    end
    if $step > 1
      if $high = 1
        set blo = $dv
      else
        set bhi = $dv
      end
    end
    destroy all
    let next = $step + 1
    set step = "$&next"
  end
  if $dlo = 1
    if $dhi = 0
      let trip = 1000 * ($blo + $bhi) / 2
      echo $fig = $&trip
    else
      echo $fig: both ends of the bracket decide OUT high, no figure
    end
  else
    echo $fig: the low end of the bracket does not decide OUT high, no figure
  end
end
let azabs = abs($azerr)
echo az_error_mv = $&azabs
.endc
.end
