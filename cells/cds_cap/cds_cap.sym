v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 60 30 -60 30 {}
L 4 -60 30 -60 -30 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=TOP dir=inout}
L 4 -80 -10 -60 -10 {}
T {TOP} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=BOT dir=inout}
L 4 -80 10 -60 10 {}
T {BOT} -55 4 0 0 0.15 0.15 {}
T {@symname} -40 -50 0 0 0.2 0.2 {}
T {@name} -40 35 0 0 0.2 0.2 {}
