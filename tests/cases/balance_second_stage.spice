* second_stage as signoff extract wrote it to build/extracted; summed by awk, zm carries 12.372060 fF and Z 9.100830 fF
* second_stage, extracted by Magic
.subckt second_stage Y1 Y2 VB Z VDD VSS
X0 zm Y2 s2 VSS sky130_fd_pr__nfet_01v8 ad=0.2813 pd=2.52 as=0.2813 ps=2.52 w=0.97 l=2.25
X1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2813 pd=2.52 as=8.4912 ps=74.22 w=0.97 l=0.5
X2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2117 pd=2.04 as=5.9276 ps=57.12 w=0.73 l=0.5
X3 zm zm VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2117 pd=2.04 as=0.2117 ps=2.04 w=0.73 l=3.95
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2813 pd=2.52 as=0 ps=0 w=0.97 l=2.25
X5 s2 VB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2813 pd=2.52 as=0 ps=0 w=0.97 l=0.5
X7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2117 pd=2.04 as=0 ps=0 w=0.73 l=0.5
X8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2813 pd=2.52 as=0 ps=0 w=0.97 l=0.5
X9 Z zm VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2117 pd=2.04 as=0.2117 ps=2.04 w=0.73 l=3.95
X10 Z Y1 s2 VSS sky130_fd_pr__nfet_01v8 ad=0.2813 pd=2.52 as=0.2813 ps=2.52 w=0.97 l=2.25
X11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2117 pd=2.04 as=0 ps=0 w=0.73 l=0.5
X12 Z zm VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2117 pd=2.04 as=0.2117 ps=2.04 w=0.73 l=3.95
X13 zm zm VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2117 pd=2.04 as=0.2117 ps=2.04 w=0.73 l=3.95
X14 zm Y2 s2 VSS sky130_fd_pr__nfet_01v8 ad=0.2813 pd=2.52 as=0.2813 ps=2.52 w=0.97 l=2.25
X15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2117 pd=2.04 as=0 ps=0 w=0.73 l=0.5
X16 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2813 pd=2.52 as=0 ps=0 w=0.97 l=0.5
X17 s2 VB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X18 Z Y1 s2 VSS sky130_fd_pr__nfet_01v8 ad=0.2813 pd=2.52 as=0.2813 ps=2.52 w=0.97 l=2.25
X19 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2117 pd=2.04 as=0 ps=0 w=0.73 l=3.95
X20 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2117 pd=2.04 as=0 ps=0 w=0.73 l=0.5
X21 s2 VB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X22 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2117 pd=2.04 as=0 ps=0 w=0.73 l=0.5
X23 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2813 pd=2.52 as=0 ps=0 w=0.97 l=2.25
X24 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2813 pd=2.52 as=0 ps=0 w=0.97 l=2.25
X25 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2813 pd=2.52 as=0 ps=0 w=0.97 l=0.5
X26 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2117 pd=2.04 as=0 ps=0 w=0.73 l=3.95
X27 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2117 pd=2.04 as=0 ps=0 w=0.73 l=0.5
X28 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2813 pd=2.52 as=0 ps=0 w=0.97 l=0.5
X29 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2117 pd=2.04 as=0 ps=0 w=0.73 l=3.95
X30 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2813 pd=2.52 as=0 ps=0 w=0.97 l=0.5
X31 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2813 pd=2.52 as=0 ps=0 w=0.97 l=0.5
X32 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2117 pd=2.04 as=0 ps=0 w=0.73 l=3.95
X33 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2813 pd=2.52 as=0 ps=0 w=0.97 l=2.25
X34 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2117 pd=2.04 as=0 ps=0 w=0.73 l=0.5
Cw0 VB VDD 1.464e-17
Cw1 VB VSS 3.17111e-15
Cw2 VB s2 2.01416e-15
Cw3 VDD VSS 2.15986e-14
Cw4 VDD Y1 7.18e-18
Cw5 VDD Y2 1.53e-18
Cw6 VDD Z 2.05139e-15
Cw7 VDD s2 1.5841e-16
Cw8 VDD zm 6.30173e-15
Cw9 VSS Y1 2.23334e-15
Cw10 VSS Y2 1.70637e-15
Cw11 VSS Z 9.3839e-16
Cw12 VSS s2 8.09827e-15
Cw13 VSS zm 8.5387e-16
Cw14 Y1 Y2 1.35888e-15
Cw15 Y1 Z 6.8541e-16
Cw16 Y1 s2 1.07709e-15
Cw17 Y1 zm 1.437e-16
Cw18 Y2 Z 8.9566e-16
Cw19 Y2 s2 3.9292e-16
Cw20 Y2 zm 5.7443e-16
Cw21 Z s2 3.0496e-16
Cw22 Z zm 4.22502e-15
Cw23 s2 zm 2.7331e-16
.ends second_stage
