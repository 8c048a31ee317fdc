v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=X1 dir=inout}
L 4 -80 -70 -60 -70 {}
T {X1} -55 -76 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=X2 dir=inout}
L 4 -80 -50 -60 -50 {}
T {X2} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=Y1 dir=inout}
L 4 -80 -30 -60 -30 {}
T {Y1} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=Y2 dir=inout}
L 4 -80 -10 -60 -10 {}
T {Y2} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VBP dir=in}
L 4 -80 10 -60 10 {}
T {VBP} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VBC dir=in}
L 4 -80 30 -60 30 {}
T {VBC} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VDD dir=inout}
L 4 -80 50 -60 50 {}
T {VDD} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=VSS dir=inout}
L 4 -80 70 -60 70 {}
T {VSS} -55 64 0 0 0.15 0.15 {}
T {@symname} -40 -110 0 0 0.2 0.2 {}
T {@name} -40 95 0 0 0.2 0.2 {}
