kT/C noise sampled onto one 100 fF CDS capacitor when the auto-zero switch opens
* the model line is added by make ktc-sample, from PDK_ROOT
.param celsius=85 hold=100f
.csparam celsius={celsius}
.csparam hold={hold}
.temp {celsius}
vin in 0 dc 0.9 ac 1
vg gate 0 1.8
xswitch in gate hold 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
chold hold 0 {hold}
rreference in reference 10k
creference reference 0 {hold}
.control
* sqrt(kT/C) by hand at the deck's temperature and capacitor, and each figure against it
let ktc_uv = 1e6 * sqrt(boltz * (celsius + 273.15) / hold)
let hold_ff = hold * 1e15
echo "ktc_uv = $&ktc_uv, sqrt(kT/C) by hand at $&celsius C onto $&hold_ff fF"
noise v(hold) vin dec 20 1 1e14
let vn_uv = onoise_total * 1e6
let ratio = vn_uv / ktc_uv
echo "vn_switch_uv = $&vn_uv, $&ratio of sqrt(kT/C)"
noise v(reference) vin dec 20 1 1e14
let vn_uv = onoise_total * 1e6
let ratio = vn_uv / ktc_uv
echo "vn_resistor_uv = $&vn_uv, $&ratio of sqrt(kT/C)"
.endc
.end
