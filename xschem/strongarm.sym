v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
T {inp} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
L 4 -80 0 -60 0 {}
T {inn} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=inn dir=in}
L 4 -80 20 -60 20 {}
T {strobe} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=strobe dir=in}
L 4 60 -20 80 -20 {}
T {q} 55 -26 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=q dir=out}
L 4 60 0 80 0 {}
T {qb} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=qb dir=out}
L 4 -40 -60 -40 -40 {}
T {vdd} -37 -36 0 0 0.15 0.15 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=vdd dir=inout}
L 4 -40 40 -40 60 {}
T {vss} -37 24 0 0 0.15 0.15 {}
B 5 -42.5 57.5 -37.5 62.5 {name=vss dir=inout}
T {@symname} -50 65 0 0 0.2 0.2 {}
T {@name} -50 -80 0 0 0.2 0.2 {}
