v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator slice: CDS capacitors, auto-zero transmission gates, folded-cascode preamp, second stage, one-shot latch} -400 -300 0 0 0.3 0.3 {}
C {cds_cap/cds_cap.sym} 0 300 0 0 {name=xc1}
C {lab_pin.sym} -80 290 0 0 {name=l1 lab=G1}
C {lab_pin.sym} -80 310 0 0 {name=l2 lab=COL}
C {cds_cap/cds_cap.sym} 220 300 0 0 {name=xc2}
C {lab_pin.sym} 140 290 0 0 {name=l3 lab=G2}
C {lab_pin.sym} 140 310 0 0 {name=l4 lab=RAMP}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l5 lab=G1}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=AZ}
C {lab_pin.sym} 460 30 0 0 {name=l7 lab=Y1}
C {lab_pin.sym} 460 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=G2}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=AZ}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=Y2}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=MT_0 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l13 lab=S}
C {lab_pin.sym} 740 0 0 0 {name=l14 lab=VB}
C {lab_pin.sym} 780 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=MT_1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -30 0 0 {name=l17 lab=S}
C {lab_pin.sym} 900 0 0 0 {name=l18 lab=VB}
C {lab_pin.sym} 940 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 940 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MT_2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l21 lab=S}
C {lab_pin.sym} 1060 0 0 0 {name=l22 lab=VB}
C {lab_pin.sym} 1100 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1100 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=MT_3 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l25 lab=S}
C {lab_pin.sym} 1220 0 0 0 {name=l26 lab=VB}
C {lab_pin.sym} 1260 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1260 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MT_4 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l54 lab=S}
C {lab_pin.sym} 2380 0 0 0 {name=l55 lab=VB}
C {lab_pin.sym} 2420 30 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2560 0 0 0 {name=MT_5 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -30 0 0 {name=l58 lab=S}
C {lab_pin.sym} 2540 0 0 0 {name=l59 lab=VB}
C {lab_pin.sym} 2580 30 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 2580 0 0 0 {name=l61 lab=VSS}
C {input_pair/input_pair.sym} 1400 300 0 0 {name=xpair}
C {lab_pin.sym} 1320 250 0 0 {name=l29 lab=X1}
C {lab_pin.sym} 1320 270 0 0 {name=l30 lab=X2}
C {lab_pin.sym} 1320 290 0 0 {name=l31 lab=G1}
C {lab_pin.sym} 1320 310 0 0 {name=l32 lab=G2}
C {lab_pin.sym} 1320 330 0 0 {name=l33 lab=S}
C {lab_pin.sym} 1320 350 0 0 {name=l34 lab=VSS}
C {load_pair/load_pair.sym} 1620 300 0 0 {name=xload}
C {lab_pin.sym} 1540 230 0 0 {name=l35 lab=X1}
C {lab_pin.sym} 1540 250 0 0 {name=l36 lab=X2}
C {lab_pin.sym} 1540 270 0 0 {name=l37 lab=Y1}
C {lab_pin.sym} 1540 290 0 0 {name=l38 lab=Y2}
C {lab_pin.sym} 1540 310 0 0 {name=l39 lab=VBP}
C {lab_pin.sym} 1540 330 0 0 {name=l40 lab=VBC}
C {lab_pin.sym} 1540 350 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1540 370 0 0 {name=l42 lab=VSS}
C {second_stage/second_stage.sym} 1840 300 0 0 {name=xstage}
C {lab_pin.sym} 1760 250 0 0 {name=l43 lab=Y1}
C {lab_pin.sym} 1760 270 0 0 {name=l44 lab=Y2}
C {lab_pin.sym} 1760 290 0 0 {name=l45 lab=VB}
C {lab_pin.sym} 1760 310 0 0 {name=l46 lab=Z}
C {lab_pin.sym} 1760 330 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1760 350 0 0 {name=l48 lab=VSS}
C {bias/bias.sym} 2060 300 0 0 {name=xbias}
C {lab_pin.sym} 1980 260 0 0 {name=l49 lab=VB}
C {lab_pin.sym} 1980 280 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 1980 300 0 0 {name=l51 lab=VBC}
C {lab_pin.sym} 1980 320 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 1980 340 0 0 {name=l53 lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=COL}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=RAMP}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=AZ}
C {ipin.sym} -300 0 0 0 {name=p8 lab=RST}
C {ipin.sym} -300 40 0 0 {name=p6 lab=VB}
C {opin.sym} -300 80 0 0 {name=p7 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 440 -200 0 0 {name=MS1P L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -170 0 0 {name=l100 lab=G1}
C {lab_pin.sym} 420 -200 0 0 {name=l101 lab=AZB}
C {lab_pin.sym} 460 -230 0 0 {name=l102 lab=Y1}
C {lab_pin.sym} 460 -200 0 0 {name=l103 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MS2P L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -170 0 0 {name=l104 lab=G2}
C {lab_pin.sym} 580 -200 0 0 {name=l105 lab=AZB}
C {lab_pin.sym} 620 -230 0 0 {name=l106 lab=Y2}
C {lab_pin.sym} 620 -200 0 0 {name=l107 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 -200 0 0 {name=MAZN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -230 0 0 {name=l108 lab=AZB}
C {lab_pin.sym} 740 -200 0 0 {name=l109 lab=AZ}
C {lab_pin.sym} 780 -170 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 780 -200 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 920 -200 0 0 {name=MAZP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -170 0 0 {name=l112 lab=AZB}
C {lab_pin.sym} 900 -200 0 0 {name=l113 lab=AZ}
C {lab_pin.sym} 940 -230 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 940 -200 0 0 {name=l115 lab=VDD}
C {latch/latch.sym} 1840 600 0 0 {name=xlatch}
C {lab_pin.sym} 1760 560 0 0 {name=l90 lab=Z}
C {lab_pin.sym} 1760 580 0 0 {name=l91 lab=RST}
C {lab_pin.sym} 1760 600 0 0 {name=l92 lab=OUT}
C {lab_pin.sym} 1760 620 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1760 640 0 0 {name=l94 lab=VSS}
