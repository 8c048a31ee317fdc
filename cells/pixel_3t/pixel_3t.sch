v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {3T pixel: photodiode on PD, reset MRST, source follower MSF, row select MSEL onto COL} -400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/photodiode.sym} 0 0 0 0 {name=D1 model=photodiode area=25 perim=20 spiceprefix=X}
C {lab_pin.sym} 0 30 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 0 -30 0 0 {name=l2 lab=PD}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=MRST L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 140 0 0 0 {name=l4 lab=RST}
C {lab_pin.sym} 180 30 0 0 {name=l5 lab=PD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MSF L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 300 0 0 0 {name=l8 lab=PD}
C {lab_pin.sym} 340 30 0 0 {name=l9 lab=SF}
C {lab_pin.sym} 340 0 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MSEL L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=SF}
C {lab_pin.sym} 460 0 0 0 {name=l12 lab=SEL}
C {lab_pin.sym} 500 30 0 0 {name=l13 lab=COL}
C {lab_pin.sym} 500 0 0 0 {name=l14 lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=RST}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=SEL}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=PD}
C {opin.sym} -300 0 0 0 {name=p6 lab=COL}
