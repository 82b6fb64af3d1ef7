v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 0 80 0 80 340 -80 340 -80 0 {}
B 5 -102.5 17.5 -97.5 22.5 {name=clk dir=in}
B 5 97.5 17.5 102.5 22.5 {name=p1 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=p1b dir=out}
B 5 97.5 57.5 102.5 62.5 {name=p1e dir=out}
B 5 97.5 77.5 102.5 82.5 {name=p1eb dir=out}
B 5 97.5 97.5 102.5 102.5 {name=p2 dir=out}
B 5 97.5 117.5 102.5 122.5 {name=p2b dir=out}
B 5 97.5 137.5 102.5 142.5 {name=p2e dir=out}
B 5 97.5 157.5 102.5 162.5 {name=p2eb dir=out}
B 5 97.5 177.5 102.5 182.5 {name=we dir=out}
B 5 97.5 197.5 102.5 202.5 {name=web dir=out}
B 5 97.5 217.5 102.5 222.5 {name=wee dir=out}
B 5 97.5 237.5 102.5 242.5 {name=weeb dir=out}
B 5 97.5 257.5 102.5 262.5 {name=rs dir=out}
B 5 97.5 277.5 102.5 282.5 {name=rsb dir=out}
B 5 97.5 297.5 102.5 302.5 {name=strobe dir=out}
B 5 97.5 317.5 102.5 322.5 {name=seq_clk dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=vdd dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {clk} -75 14 0 0 0.2 0.2 {}
L 4 80 20 100 20 {}
T {p1} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {p1b} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {p1e} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
T {p1eb} 75 74 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
T {p2} 75 94 0 1 0.2 0.2 {}
L 4 80 120 100 120 {}
T {p2b} 75 114 0 1 0.2 0.2 {}
L 4 80 140 100 140 {}
T {p2e} 75 134 0 1 0.2 0.2 {}
L 4 80 160 100 160 {}
T {p2eb} 75 154 0 1 0.2 0.2 {}
L 4 80 180 100 180 {}
T {we} 75 174 0 1 0.2 0.2 {}
L 4 80 200 100 200 {}
T {web} 75 194 0 1 0.2 0.2 {}
L 4 80 220 100 220 {}
T {wee} 75 214 0 1 0.2 0.2 {}
L 4 80 240 100 240 {}
T {weeb} 75 234 0 1 0.2 0.2 {}
L 4 80 260 100 260 {}
T {rs} 75 254 0 1 0.2 0.2 {}
L 4 80 280 100 280 {}
T {rsb} 75 274 0 1 0.2 0.2 {}
L 4 80 300 100 300 {}
T {strobe} 75 294 0 1 0.2 0.2 {}
L 4 80 320 100 320 {}
T {seq_clk} 75 314 0 1 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {vdd} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {vss} -75 54 0 0 0.2 0.2 {}
T {@symname} -30 -20 0 0 0.3 0.3 {}
T {@name} -30 345 0 0 0.2 0.2 {}
