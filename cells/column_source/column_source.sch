v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {column current source: reference diode MREF and column sink MCOL} -400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MREF L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=MCOL L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l5 lab=COL}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 180 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=IB}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=COL}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VSS}
