v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=Y1 dir=in}
L 4 -80 -50 -60 -50 {}
T {Y1} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=Y2 dir=in}
L 4 -80 -30 -60 -30 {}
T {Y2} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VB dir=in}
L 4 -80 -10 -60 -10 {}
T {VB} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=Z dir=out}
L 4 -80 10 -60 10 {}
T {Z} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VDD dir=inout}
L 4 -80 30 -60 30 {}
T {VDD} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VSS dir=inout}
L 4 -80 50 -60 50 {}
T {VSS} -55 44 0 0 0.15 0.15 {}
T {@symname} -40 -90 0 0 0.2 0.2 {}
T {@name} -40 75 0 0 0.2 0.2 {}
