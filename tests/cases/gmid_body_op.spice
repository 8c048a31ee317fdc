* hand-written for tests: one op of each device under source-bulk bias, at the tables' drain bias
* a servo drives each gate so that the forced drain current flows with |VDS| = 0.9 V

* nfet 4/1, one unit of the input pair: 0.485 uA, source 1.0 V above bulk
vsn sn 0 1.0
vrn rn sn 0.9
idn 0 dn 0.485u
egn gn 0 dn rn 1e6
xn1 dn gn sn 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1

* pfet 2/0.5, the cascode: 0.51 uA, source 0.33 V below bulk at vdd
vdd b 0 1.8
vsp b sp 0.33
vrp sp rp 0.9
idp dp 0 0.51u
egp gp 0 dp rp 1e6
xp1 dp gp sp b sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1

* without a start near the answer, Newton settles the pfet off, its gate at kilovolts
.nodeset v(gp)=0.5 v(dp)=0.57

.control
op
let nfet_vgs = v(gn) - v(sn)
let nfet_vds = v(dn) - v(sn)
let pfet_vsg = v(sp) - v(gp)
let pfet_vsd = v(sp) - v(dp)
print nfet_vgs nfet_vds pfet_vsg pfet_vsd
.endc
