v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=y dir=in}
L 4 -80 -100 -60 -100 {}
T {y} -55 -106 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=x dir=inout}
L 4 -80 -80 -60 -80 {}
T {x} -55 -86 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vbn dir=in}
L 4 -80 -60 -60 -60 {}
T {vbn} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vcasp dir=in}
L 4 -80 -40 -60 -40 {}
T {vcasp} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vcasn dir=in}
L 4 -80 -20 -60 -20 {}
T {vcasn} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vbp dir=out}
L 4 -80 0 -60 0 {}
T {vbp} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=iref dir=inout}
L 4 -80 20 -60 20 {}
T {iref} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=sense dir=out}
L 4 -80 40 -60 40 {}
T {sense} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vdd dir=inout}
L 4 -80 60 -60 60 {}
T {vdd} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
L 4 -80 80 -60 80 {}
T {vss} -55 74 0 0 0.15 0.15 {}
B 4 -60 -120 60 100 {}
T {@symname} -40 105 0 0 0.2 0.2 {}
T {@name} -40 -145 0 0 0.2 0.2 {}
