v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vcm dir=out}
L 4 -80 -30 -60 -30 {}
T {vcm} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=nbias dir=out}
L 4 -80 -10 -60 -10 {}
T {nbias} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vdd dir=inout}
L 4 -80 10 -60 10 {}
T {vdd} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vss dir=inout}
L 4 -80 30 -60 30 {}
T {vss} -55 24 0 0 0.15 0.15 {}
P 4 5 -60 -50 60 -50 60 50 -60 50 -60 -50 {}
T {@symname} -40 55 0 0 0.2 0.2 {}
T {@name} -40 -75 0 0 0.2 0.2 {}
