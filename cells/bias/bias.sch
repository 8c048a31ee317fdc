v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias of the fold: VBP for the PMOS sources, VBC for the PMOS cascodes, each from a VB-biased sink} -400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB1 L=2.29 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 0 0 0 {name=MPB L=7.13 W=0.89 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 30 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 180 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MB2 L=3.19 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l9 lab=VBC}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=VB}
C {lab_pin.sym} 340 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MPC L=9.02 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l13 lab=VBC}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=VBC}
C {lab_pin.sym} 500 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=VDD}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=VB}
C {opin.sym} -300 -160 0 0 {name=p2 lab=VBP}
C {opin.sym} -300 -120 0 0 {name=p3 lab=VBC}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=VSS}
