* offset bench of comparator_slice: vos_mv with the auto-zero loop held open, vres_mv after auto-zero, both COL against RAMP

.param vaz = 0.9
.param azon = 0
.param azpulse = 0
.param dv = 0

VDD vdd 0 {vdd}
VSS vss 0 0
* column-shared bias, 0.5 uA into one unit of the slice's sinks
IREF vdd vb 0.5u
XREF vb vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2

* both inputs at the auto-zero level of 0.6 V, then at vcm +- dv/2 (second review, case 1)
VCOL col 0 pwl(0 0.6 1.2u 0.6 2.2u {vcm + dv/2})
VRAMP ramp 0 pwl(0 0.6 1.2u 0.6 2.2u {vcm - dv/2})
* azon holds AZ high for the operating point, azpulse gives the auto-zero phase of vres_mv
VAZ az 0 pwl(0 {vdd*max(azon, azpulse)} 1u {vdd*max(azon, azpulse)} 1.01u {vdd*azon})

XDUT vdd vss col ramp az vb out comparator_slice

.ic v(xdut.g1)={vaz} v(xdut.g2)={vaz}

.control
set noaskquit

* vos_mv starts with both preamp gates at the mean auto-zero level of this sample,
* so that the offset is not stored (DR-6)
alterparam azon = 1
reset
op
let vazl = (v(xdut.g1) + v(xdut.g2)) / 2
set vaz = "$&vazl"
echo auto-zero gate level $vaz V
destroy all
alterparam vaz = $vaz
alterparam azon = 0

* COL - RAMP at the trip point, from +-102.4 mV in 12 halvings to 0.05 mV; the figure is printed
* only when the low end decides OUT high and the high end OUT low (DR-4)
foreach pulse 0 1
  if $pulse = 0
    set fig = vos_mv
  else
    set fig = vres_mv
  end
  alterparam azpulse = $pulse
  set blo = -0.1024
  set bhi = 0.1024
  alterparam dv = $blo
  reset
  tran 20n 8u 0 50n
  let dd = v(out)[length(v(out)) - 1] gt v(vdd)[length(v(out)) - 1] / 2
  set dlo = "$&dd"
  destroy all
  alterparam dv = $bhi
  reset
  tran 20n 8u 0 50n
  let dd = v(out)[length(v(out)) - 1] gt v(vdd)[length(v(out)) - 1] / 2
  set dhi = "$&dd"
  destroy all
  echo $fig: OUT at the bracket ends -102.4 mV and +102.4 mV is $dlo and $dhi
  if $dlo = 1
    if $dhi = 0
      repeat 12
        let mid = ($blo + $bhi) / 2
        set bmid = "$&mid"
        alterparam dv = $bmid
        reset
        tran 20n 8u 0 50n
        let dd = v(out)[length(v(out)) - 1] gt v(vdd)[length(v(out)) - 1] / 2
        if dd = 1
          set blo = $bmid
        else
          set bhi = $bmid
        end
        destroy all
      end
      let trip = 1000 * ($blo + $bhi) / 2
      echo $fig = $&trip
    else
      echo $fig: both ends of the bracket decide OUT high, no figure
    end
  else
    echo $fig: the low end of the bracket does not decide OUT high, no figure
  end
end
.endc
.end
