v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 100 -90 100 90 {}
L 4 100 90 -100 90 {}
L 4 -100 90 -100 -90 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inp dir=in}
L 7 -120 -60 -100 -60 {}
T {inp} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inn dir=in}
L 7 -120 -40 -100 -40 {}
T {inn} -95 -46 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=outp dir=out}
L 7 100 -60 120 -60 {}
T {outp} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=outn dir=out}
L 7 100 -40 120 -40 {}
T {outn} 95 -46 0 1 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=cmfb dir=in}
L 7 -120 -20 -100 -20 {}
T {cmfb} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vbp dir=in}
L 7 -120 0 -100 0 {}
T {vbp} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vbpc dir=in}
L 7 -120 20 -100 20 {}
T {vbpc} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vbnc dir=in}
L 7 -120 40 -100 40 {}
T {vbnc} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vbn dir=in}
L 7 -120 60 -100 60 {}
T {vbn} -95 54 0 0 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=vdd dir=inout}
L 7 100 -20 120 -20 {}
T {vdd} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=vss dir=inout}
L 7 100 0 120 0 {}
T {vss} 95 -6 0 1 0.2 0.2 {}
T {@symname} 0 -115 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 95 0 0 0.2 0.2 {hcenter=true}
