* slow-ramp bench of comparator_slice: transitions of OUT for a ramp of 1 mV in 6 us with 300 uV rms of noise on RAMP

.param ic1 = 0.9
.param ic2 = 0.9

VDD vdd 0 {vdd}
VSS vss 0 0
VVCM vcmref 0 {vcm}
* column-shared bias, 0.5 uA into one unit of the slice's sinks
IREF vdd vb 0.5u
XREF vb vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2

* COL from a source: 0.6 V during auto-zero, then vcm, as after the pixel's reset
VCOL col 0 pwl(0 0.6 1.5u 0.6 1.6u {vcm})
VAZ az 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
* RAMP steps 20 mV below its auto-zero level once COL has settled, RST is released at 2.5 us, and
* RAMP rises to vcm - 0.5 mV by 3.5 us, then at 1 mV in 6 us to vcm + 0.5 mV at 9.5 us
VRAMP rampc 0 pwl(0 0.6 2u 0.6 2.1u 0.58 3u 0.58 3.5u {vcm - 0.0005} 9.5u {vcm + 0.0005})
* 300 uV rms of gaussian noise, a new value every 10 ns; trrandom repeats with the run's seed, while
* trnoise draws again in every run (signoff help spec), so the bench uses trrandom
VNOISE ramp rampc trrandom(2 10n 0 300u 0)
VLRST lrst 0 pwl(0 {vdd} 2.5u {vdd} 2.51u 0 10.5u 0 10.51u {vdd})

XDUT vdd vss col ramp az lrst vb out comparator_slice

* the preamp gates start where the previous row left them (DR-13)
.ic v(xdut.g1)={ic1} v(xdut.g2)={ic2}

.control
set noaskquit
* previous row: a compare at vcm = 1.3 V lifts both gates by up to the 0.7 V rise of the inputs
set rowswing = 0.7
op
let raised1 = v(xdut.g1) + $rowswing
let raised2 = v(xdut.g2) + $rowswing
let half = v(vdd) / 2
set half = "$&half"
set raised1 = "$&raised1"
set raised2 = "$&raised2"
destroy all
alterparam ic1 = $raised1
alterparam ic2 = $raised2
reset
tran 2n 11u 0 2n
* transitions of OUT across mid-supply from the release of RST to its next assertion
let hi = v(out) gt $half
let n = length(hi)
let win = (time gt 2.51u) * (time lt 10.5u)
let change = abs(hi[1,n-1] - hi[0,n-2]) * win[1,n-1]
let transitions = mean(change) * (n - 1)
meas tran tcross when v(out)=$half rise=1 from=2.51u to=10.5u
let crossmv = 1000 * ((tcross - 3.5u) * 0.001 / 6u - 0.0005)
echo slow_ramp: OUT first rises with the ramp at vcm $&crossmv mV
echo transitions = $&transitions
.endc
.end
