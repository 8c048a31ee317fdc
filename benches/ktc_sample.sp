kT/C noise sampled onto one 100 fF CDS capacitor when the auto-zero switch opens
* the model line is added by make ktc-sample, from PDK_ROOT
.temp 85
vin in 0 dc 0.9 ac 1
vg gate 0 1.8
xswitch in gate hold 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
chold hold 0 100f
rreference in reference 10k
creference reference 0 100f
.control
noise v(hold) vin dec 20 1 1e14
let vn_uv = onoise_total * 1e6
echo "vn_switch_uv = $&vn_uv"
noise v(reference) vin dec 20 1 1e14
let vn_uv = onoise_total * 1e6
echo "vn_resistor_uv = $&vn_uv"
.endc
.end
