v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CDS sampling capacitor: TOP to the preamp gate, BOT (metal 3 plate) to COL or RAMP} -400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=BOT}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=TOP}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=BOT}
