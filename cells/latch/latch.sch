v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch: set gate MSN and MSP, a NOR of Z and RST; set device MSET; cross-coupled inverters MXN and MXP; reset device MRST; output inverter MON and MOP} -400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=S}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=Z}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=MSN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l5 lab=S}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=RST}
C {lab_pin.sym} 180 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MSP1 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l9 lab=SP}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=RST}
C {lab_pin.sym} 340 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MSP2 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l13 lab=S}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=Z}
C {lab_pin.sym} 500 -30 0 0 {name=l15 lab=SP}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MSET L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l17 lab=QB}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=S}
C {lab_pin.sym} 660 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 660 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MRST L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l21 lab=Q}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=RST}
C {lab_pin.sym} 820 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MXN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l25 lab=Q}
C {lab_pin.sym} 940 0 0 0 {name=l26 lab=QB}
C {lab_pin.sym} 980 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=MXP1 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 30 0 0 {name=l29 lab=Q}
C {lab_pin.sym} 1100 0 0 0 {name=l30 lab=QB}
C {lab_pin.sym} 1140 -30 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1140 0 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MXN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l33 lab=QB}
C {lab_pin.sym} 1260 0 0 0 {name=l34 lab=Q}
C {lab_pin.sym} 1300 30 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1300 0 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MXP2 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 30 0 0 {name=l37 lab=QB}
C {lab_pin.sym} 1420 0 0 0 {name=l38 lab=Q}
C {lab_pin.sym} 1460 -30 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1460 0 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MON L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l41 lab=OUT}
C {lab_pin.sym} 1580 0 0 0 {name=l42 lab=QB}
C {lab_pin.sym} 1620 30 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1760 0 0 0 {name=MOP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 30 0 0 {name=l45 lab=OUT}
C {lab_pin.sym} 1740 0 0 0 {name=l46 lab=QB}
C {lab_pin.sym} 1780 -30 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l48 lab=VDD}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=Z}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=RST}
C {opin.sym} -300 -120 0 0 {name=p3 lab=OUT}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=VSS}
