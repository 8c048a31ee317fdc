v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VDD dir=inout}
L 4 -80 -60 -60 -60 {}
T {VDD} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VSS dir=inout}
L 4 -80 -40 -60 -40 {}
T {VSS} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=COL dir=in}
L 4 -80 -20 -60 -20 {}
T {COL} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=RAMP dir=in}
L 4 -80 0 -60 0 {}
T {RAMP} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=AZ dir=in}
L 4 -80 20 -60 20 {}
T {AZ} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=RST dir=in}
L 4 -80 40 -60 40 {}
T {RST} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VB dir=in}
L 4 -80 60 -60 60 {}
T {VB} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=OUT dir=out}
L 4 -80 80 -60 80 {}
T {OUT} -55 74 0 0 0.15 0.15 {}
T {@symname} -40 -100 0 0 0.2 0.2 {}
T {@name} -40 105 0 0 0.2 0.2 {}
