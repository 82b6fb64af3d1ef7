v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
B 5 117.5 -72.5 122.5 -67.5 {name=vbp dir=out}
L 7 100 -70 120 -70 {}
T {vbp} 95 -76 0 1 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=vbpc dir=out}
L 7 100 -50 120 -50 {}
T {vbpc} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=vbnc dir=out}
L 7 100 -30 120 -30 {}
T {vbnc} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=vbn dir=out}
L 7 100 -10 120 -10 {}
T {vbn} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=vcmo dir=out}
L 7 100 10 120 10 {}
T {vcmo} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=vcmi dir=out}
L 7 100 30 120 30 {}
T {vcmi} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=vdd dir=inout}
L 7 100 50 120 50 {}
T {vdd} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=vss dir=inout}
L 7 100 70 120 70 {}
T {vss} 95 64 0 1 0.2 0.2 {}
T {@symname} 0 -125 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 105 0 0 0.2 0.2 {hcenter=true}
