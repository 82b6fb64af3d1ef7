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
B 5 -122.5 -72.5 -117.5 -67.5 {name=outp dir=in}
L 7 -120 -70 -100 -70 {}
T {outp} -95 -76 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=outn dir=in}
L 7 -120 -50 -100 -50 {}
T {outn} -95 -56 0 0 0.2 0.2 {}
B 5 117.5 -72.5 122.5 -67.5 {name=cmfb dir=out}
L 7 100 -70 120 -70 {}
T {cmfb} 95 -76 0 1 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vcmo dir=in}
L 7 -120 -30 -100 -30 {}
T {vcmo} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=vbias dir=in}
L 7 -120 -10 -100 -10 {}
T {vbias} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=p1 dir=in}
L 7 -120 10 -100 10 {}
T {p1} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=p1b dir=in}
L 7 -120 30 -100 30 {}
T {p1b} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=p2 dir=in}
L 7 -120 50 -100 50 {}
T {p2} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=p2b dir=in}
L 7 -120 70 -100 70 {}
T {p2b} -95 64 0 0 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=vdd dir=inout}
L 7 100 -50 120 -50 {}
T {vdd} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=vss dir=inout}
L 7 100 -30 120 -30 {}
T {vss} 95 -36 0 1 0.2 0.2 {}
T {@symname} 0 -125 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 105 0 0 0.2 0.2 {hcenter=true}
