v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {folded load of the preamp: PMOS sources MP, PMOS cascodes MC, NMOS diode loads MN} -400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1_0 L=7.13 W=0.89 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=X1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 160 0 0 0 {name=MP1_1 L=7.13 W=0.89 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 30 0 0 {name=l5 lab=X1}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 180 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MP1_2 L=7.13 W=0.89 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l9 lab=X1}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 340 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1760 0 0 0 {name=MP1_3 L=7.13 W=0.89 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 30 0 0 {name=l41 lab=X1}
C {lab_pin.sym} 1740 0 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 1780 -30 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MP2_0 L=7.13 W=0.89 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l13 lab=X2}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 500 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MP2_1 L=7.13 W=0.89 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l17 lab=X2}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 660 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 660 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP2_2 L=7.13 W=0.89 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l21 lab=X2}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 820 -30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=MP2_3 L=7.13 W=0.89 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 30 0 0 {name=l45 lab=X2}
C {lab_pin.sym} 1900 0 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} 1940 -30 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1940 0 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MC1 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l25 lab=Y1}
C {lab_pin.sym} 940 0 0 0 {name=l26 lab=VBC}
C {lab_pin.sym} 980 -30 0 0 {name=l27 lab=X1}
C {lab_pin.sym} 980 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=MC2 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 30 0 0 {name=l29 lab=Y2}
C {lab_pin.sym} 1100 0 0 0 {name=l30 lab=VBC}
C {lab_pin.sym} 1140 -30 0 0 {name=l31 lab=X2}
C {lab_pin.sym} 1140 0 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MN1_0 L=12.39 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l33 lab=Y1}
C {lab_pin.sym} 1260 0 0 0 {name=l34 lab=Y1}
C {lab_pin.sym} 1300 30 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1300 0 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=MN1_1 L=12.39 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l49 lab=Y1}
C {lab_pin.sym} 2060 0 0 0 {name=l50 lab=Y1}
C {lab_pin.sym} 2100 30 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 2100 0 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MN2_0 L=12.39 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l37 lab=Y2}
C {lab_pin.sym} 1420 0 0 0 {name=l38 lab=Y2}
C {lab_pin.sym} 1460 30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1460 0 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=MN2_1 L=12.39 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l53 lab=Y2}
C {lab_pin.sym} 2220 0 0 0 {name=l54 lab=Y2}
C {lab_pin.sym} 2260 30 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 2260 0 0 0 {name=l56 lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=X1}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=X2}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=Y1}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=Y2}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=VBP}
C {ipin.sym} -300 0 0 0 {name=p6 lab=VBC}
C {iopin.sym} -300 40 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 80 0 0 {name=p8 lab=VSS}
