v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=Z dir=in}
L 4 -80 -40 -60 -40 {}
T {Z} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=RST dir=in}
L 4 -80 -20 -60 -20 {}
T {RST} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=OUT dir=out}
L 4 -80 0 -60 0 {}
T {OUT} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VDD dir=inout}
L 4 -80 20 -60 20 {}
T {VDD} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
L 4 -80 40 -60 40 {}
T {VSS} -55 34 0 0 0.15 0.15 {}
T {@symname} -40 -80 0 0 0.2 0.2 {}
T {@name} -40 65 0 0 0.2 0.2 {}
