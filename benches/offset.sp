* offset bench of comparator_slice: vos_mv with the auto-zero loop held open, vres_mv after auto-zero, both COL against RAMP
*
* Rules (benches/README.md, design review DR-4, DR-6, DR-7, second review case 1):
* - VB comes from a fixed reference current through a diode-connected nfet_01v8, as the column-shared
*   bias generator makes it.
* - COL and RAMP sit at 0.6 V, the level of auto-zero, and move to vcm +- dv/2 after it; vcm is read, never set.
* - Each figure is V(COL) - V(RAMP) at the decision's trip point, found from a bracket of +-102.4 mV
*   by 12 halvings to 0.05 mV. Both ends are decided first; the figure is printed only when the
*   low end gives OUT high and the high end OUT low, as the port table says.
* - vos_mv: AZ stays low and the preamp gates G1 and G2 start by .ic at the mean of the two gate
*   levels that this sample reaches in auto-zero, so the stored offset is not there.
* - vres_mv: AZ is high for 1 us and falls, then the same search runs.
* The run keeps its mismatch across alterparam and reset, so every decision sees the same sample.

.param vaz = 0.9
.param azon = 0
.param azpulse = 0
.param dv = 0

VDD vdd 0 {vdd}
VSS vss 0 0
* bias: 0.5 uA into one unit of the slice's current sinks (nfet_01v8 W = 2 um, L = 2 um)
IREF vdd vb 0.5u
XREF vb vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2

* auto-zero level first (t < 1.2 us), then both inputs move to vcm -+ dv/2 over 1 us
VCOL col 0 pwl(0 0.6 1.2u 0.6 2.2u {vcm + dv/2})
VRAMP ramp 0 pwl(0 0.6 1.2u 0.6 2.2u {vcm - dv/2})
* azon = 1 holds AZ high for the operating point; azpulse = 1 gives the auto-zero phase of vres_mv
VAZ az 0 pwl(0 {vdd*max(azon, azpulse)} 1u {vdd*max(azon, azpulse)} 1.01u {vdd*azon})

XDUT vdd vss col ramp az vb out comparator_slice

.ic v(xdut.g1)={vaz} v(xdut.g2)={vaz}

.control
set noaskquit

* the gate level of auto-zero in this sample
alterparam azon = 1
reset
op
let vazl = (v(xdut.g1) + v(xdut.g2)) / 2
set vaz = "$&vazl"
echo auto-zero gate level $vaz V
destroy all
alterparam vaz = $vaz
alterparam azon = 0

* one search for each figure: vos_mv (pulse 0), then vres_mv (pulse up)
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
