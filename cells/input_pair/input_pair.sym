v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist input_pair"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=D1 dir=inout}
L 4 -80 -50 -60 -50 {}
T {D1} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=D2 dir=inout}
L 4 -80 -30 -60 -30 {}
T {D2} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=G1 dir=in}
L 4 -80 -10 -60 -10 {}
T {G1} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=G2 dir=in}
L 4 -80 10 -60 10 {}
T {G2} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=S dir=inout}
L 4 -80 30 -60 30 {}
T {S} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VSS dir=inout}
L 4 -80 50 -60 50 {}
T {VSS} -55 44 0 0 0.15 0.15 {}
T {@symname} -40 -90 0 0 0.2 0.2 {}
T {@name} -40 75 0 0 0.2 0.2 {}
