v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -30 60 30 {}
L 4 -80 -10 -60 -10 {}
T {a} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=a dir=inout}
L 4 60 -10 80 -10 {}
T {b} 55 -16 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=b dir=inout}
L 4 -40 -50 -40 -30 {}
T {g} -37 -26 0 0 0.15 0.15 {}
B 5 -42.5 -52.5 -37.5 -47.5 {name=g dir=in}
L 4 -40 30 -40 50 {}
T {vss} -37 14 0 0 0.15 0.15 {}
B 5 -42.5 47.5 -37.5 52.5 {name=vss dir=inout}
T {@symname} -50 55 0 0 0.2 0.2 {}
T {@name} -50 -70 0 0 0.2 0.2 {}
