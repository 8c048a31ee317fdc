v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {second stage: NMOS pair MQ with PMOS mirror ML, tail MT2; Z drives the latch} -400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT2_0 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=S2}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=MT2_1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l5 lab=S2}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=VB}
C {lab_pin.sym} 180 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=MT2_2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l9 lab=S2}
C {lab_pin.sym} 2220 0 0 0 {name=l10 lab=VB}
C {lab_pin.sym} 2260 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 2260 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MQ1_0 L=2.25 W=0.97 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l17 lab=Z}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=Y1}
C {lab_pin.sym} 660 30 0 0 {name=l19 lab=S2}
C {lab_pin.sym} 660 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MQ1_1 L=2.25 W=0.97 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l33 lab=Z}
C {lab_pin.sym} 1420 0 0 0 {name=l34 lab=Y1}
C {lab_pin.sym} 1460 30 0 0 {name=l35 lab=S2}
C {lab_pin.sym} 1460 0 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MQ2_0 L=2.25 W=0.97 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l21 lab=ZM}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=Y2}
C {lab_pin.sym} 820 30 0 0 {name=l23 lab=S2}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MQ2_1 L=2.25 W=0.97 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l37 lab=ZM}
C {lab_pin.sym} 1580 0 0 0 {name=l38 lab=Y2}
C {lab_pin.sym} 1620 30 0 0 {name=l39 lab=S2}
C {lab_pin.sym} 1620 0 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=ML1_0 L=3.95 W=0.73 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l25 lab=Z}
C {lab_pin.sym} 940 0 0 0 {name=l26 lab=ZM}
C {lab_pin.sym} 980 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1760 0 0 0 {name=ML1_1 L=3.95 W=0.73 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 30 0 0 {name=l41 lab=Z}
C {lab_pin.sym} 1740 0 0 0 {name=l42 lab=ZM}
C {lab_pin.sym} 1780 -30 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=ML2_0 L=3.95 W=0.73 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 30 0 0 {name=l29 lab=ZM}
C {lab_pin.sym} 1100 0 0 0 {name=l30 lab=ZM}
C {lab_pin.sym} 1140 -30 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1140 0 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=ML2_1 L=3.95 W=0.73 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 30 0 0 {name=l45 lab=ZM}
C {lab_pin.sym} 1900 0 0 0 {name=l46 lab=ZM}
C {lab_pin.sym} 1940 -30 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1940 0 0 0 {name=l48 lab=VDD}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=Y1}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=Y2}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=VB}
C {opin.sym} -300 -80 0 0 {name=p4 lab=Z}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VSS}
