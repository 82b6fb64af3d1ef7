v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 0 80 0 80 240 -80 240 -80 0 {}
B 5 -102.5 17.5 -97.5 22.5 {name=slot dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=clear dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=p1 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=p1e dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=p2 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=p2e dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=we dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=wee dir=in}
B 5 97.5 17.5 102.5 22.5 {name=s_p1 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=s_p1b dir=out}
B 5 97.5 57.5 102.5 62.5 {name=s_p1e dir=out}
B 5 97.5 77.5 102.5 82.5 {name=s_p2 dir=out}
B 5 97.5 97.5 102.5 102.5 {name=s_p2b dir=out}
B 5 97.5 117.5 102.5 122.5 {name=s_p2e dir=out}
B 5 97.5 137.5 102.5 142.5 {name=s_we dir=out}
B 5 97.5 157.5 102.5 162.5 {name=s_web dir=out}
B 5 97.5 177.5 102.5 182.5 {name=s_wee dir=out}
B 5 97.5 197.5 102.5 202.5 {name=s_clr dir=out}
B 5 97.5 217.5 102.5 222.5 {name=s_clrb dir=out}
B 5 -102.5 177.5 -97.5 182.5 {name=vdd dir=inout}
B 5 -102.5 197.5 -97.5 202.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {slot} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {clear} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {p1} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {p1e} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
T {p2} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
T {p2e} -75 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
T {we} -75 134 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
T {wee} -75 154 0 0 0.2 0.2 {}
L 4 80 20 100 20 {}
T {s_p1} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {s_p1b} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {s_p1e} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
T {s_p2} 75 74 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
T {s_p2b} 75 94 0 1 0.2 0.2 {}
L 4 80 120 100 120 {}
T {s_p2e} 75 114 0 1 0.2 0.2 {}
L 4 80 140 100 140 {}
T {s_we} 75 134 0 1 0.2 0.2 {}
L 4 80 160 100 160 {}
T {s_web} 75 154 0 1 0.2 0.2 {}
L 4 80 180 100 180 {}
T {s_wee} 75 174 0 1 0.2 0.2 {}
L 4 80 200 100 200 {}
T {s_clr} 75 194 0 1 0.2 0.2 {}
L 4 80 220 100 220 {}
T {s_clrb} 75 214 0 1 0.2 0.2 {}
L 4 -100 180 -80 180 {}
T {vdd} -75 174 0 0 0.2 0.2 {}
L 4 -100 200 -80 200 {}
T {vss} -75 194 0 0 0.2 0.2 {}
T {@symname} -30 -20 0 0 0.3 0.3 {}
T {@name} -30 245 0 0 0.2 0.2 {}
