* hand-written: the small slice's top level, two capacitor cells and one bias cell
.subckt comparator_slice VDD VSS COL RAMP AZ VB
xc1 G1 COL cds_cap
xc2 G2 RAMP cds_cap
xbias VB VBP VDD VSS bias
XMT_0 S VB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
XMT_1 S VB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
XMAZP AZB AZ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
.ends
