* hand-written for tests: one op of a pfet at the gm/ID tables' drain bias, its diffusions written
* as the xschem schematics write them, so that the table's geometry is checked against the schematic's
vdd s 0 1.8
vsd s d 0.9
vsg s g 1.2
xp1 d g s s sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ sa=0 sb=0 sd=0 mult=1 m=1

.control
op
let pfet_id = abs(@m.xp1.msky130_fd_pr__pfet_01v8[id])
let pfet_capbd = abs(@m.xp1.msky130_fd_pr__pfet_01v8[capbd])
print pfet_id pfet_capbd
.endc
