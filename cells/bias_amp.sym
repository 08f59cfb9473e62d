v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inp dir=in}
L 4 -80 -60 -60 -60 {}
T {inp} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inn dir=in}
L 4 -80 -40 -60 -40 {}
T {inn} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=out dir=out}
L 4 -80 -20 -60 -20 {}
T {out} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vbn dir=in}
L 4 -80 0 -60 0 {}
T {vbn} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=hold dir=in}
L 4 -80 20 -60 20 {}
T {hold} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vdd dir=inout}
L 4 -80 40 -60 40 {}
T {vdd} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vss dir=inout}
L 4 -80 60 -60 60 {}
T {vss} -55 54 0 0 0.15 0.15 {}
P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {}
T {@symname} -40 85 0 0 0.2 0.2 {}
T {@name} -40 -105 0 0 0.2 0.2 {}
