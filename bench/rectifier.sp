* rectifier: StrongARM and sign stage on bench phases
* ----------------------------------------------------------------------------
* rectifier.sp    Rectifier latch held through every phase edge
* ----------------------------------------------------------------------------

.include ../spice/sign_stage.spice

* ----------------------------------------------------------------------------
* Solver
* ----------------------------------------------------------------------------

* The whole-circuit decks' settings, so the latch meets the same solver. No
* XSPICE device is in the deck, so trtol keeps its default of 7, the value
* those decks set.
.options sparse method=gear maxord=2 itl4=100 rshunt=1e12

* starting guesses for bias_gen, as in the block deck
.nodeset v(xbias.vtop)={0.75*vdd} v(vcmo)={vdd/2} v(vcmi)={vdd/4}
.nodeset v(vbp)={vdd-0.5} v(vbn)=0.32 v(vbnc)=0.6 v(vbpc)={vdd-0.75}

* the latch starts with q low, so the first strobe that sets q is a change
.ic v(q)=0 v(qb)={vdd}

* ----------------------------------------------------------------------------
* Bench parameters
* ----------------------------------------------------------------------------

.param period=23.9923225e-6 gap=20n periods=12

* Driver resistances and edges as in the block deck (bench drive.sp and
* clk_gen's own bench). strobe comes from an inv_4, as a slot driver's
* outputs do.
.param corner={vdd < 1.14 ? 1 : (vdd > 1.26 ? 2 : 0)}
.param r_slot={corner == 1 ? 492 : (corner == 2 ? 300 : 366)}
.param ramp_slot={corner == 1 ? 1.34n : (corner == 2 ? 0.58n : 0.83n)}
.param r_phase={r_slot/4}
.param ramp_phase={corner == 1 ? 2.34n : (corner == 2 ? 1.06n : 1.5n)}

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

Vdd vdd 0 {vdd}
Xbias vbp vbpc vbnc vbn vcmo vcmi vdd 0 bias_gen

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------

* Boundaries at period/2 + n period as in the block deck: p2e falls, then p2,
* strobe is high from the second to the eighth step and p1 rises at the ninth.
.subckt phase out out_b drive vdd vss r=366
Bout   out_source   vss V = v(vdd, vss)*v(drive)
Bout_b out_b_source vss V = v(vdd, vss)*(1 - v(drive))
Rout   out_source   out   {r}
Rout_b out_b_source out_b {r}
.ends

Vp1  u_p1  0 PULSE(0 1 {period/2 + 9*gap} {ramp_phase} {ramp_phase} {period/2 - 8*gap} {period})
Vp1e u_p1e 0 PULSE(0 1 {period/2 + 9*gap} {ramp_phase} {ramp_phase} {period/2 - 9*gap} {period})
Vp2  u_p2  0 PULSE(1 0 {period/2 + gap}   {ramp_phase} {ramp_phase} {period/2 + gap}   {period})
Vp2e u_p2e 0 PULSE(1 0 {period/2}         {ramp_phase} {ramp_phase} {period/2 + 2*gap} {period})
Vstr u_str 0 PULSE(0 1 {period/2 + 2*gap} {ramp_slot}  {ramp_slot}  {6*gap}             {period})
Xp1  p1     p1b    u_p1  vdd 0 phase r={r_phase}
Xp1e p1e    p1eb   u_p1e vdd 0 phase r={r_phase}
Xp2  p2     p2b    u_p2  vdd 0 phase r={r_phase}
Xp2e p2e    p2eb   u_p2e vdd 0 phase r={r_phase}
Xstr strobe strobeb u_str vdd 0 phase r={r_slot}

* ----------------------------------------------------------------------------
* Held output of ota d
* ----------------------------------------------------------------------------

* The differential level changes every period, early in p1 (so after
* the strobe that decided on it), and steps through small and large values.
* The 100 ns filter gives each move a real edge.
.param move={period/2 + 20*gap}
Vlevel level 0 PWL(0 2m
+ {move}                      2m {move + 1n}                    -2m
+ {move + 1*period}          -2m {move + 1*period + 1n}         20m
+ {move + 2*period}          20m {move + 2*period + 1n}        -20m
+ {move + 3*period}         -20m {move + 3*period + 1n}        300m
+ {move + 4*period}         300m {move + 4*period + 1n}       -300m
+ {move + 5*period}        -300m {move + 5*period + 1n}          5m
+ {move + 6*period}           5m {move + 6*period + 1n}         -5m
+ {move + 7*period}          -5m {move + 7*period + 1n}        300m
+ {move + 8*period}         300m {move + 8*period + 1n}         -2m
+ {move + 9*period}          -2m {move + 9*period + 1n}        300m
+ {move + 10*period}        300m {move + 10*period + 1n}      -300m)
Rmove level diff 100k
Cmove diff  0    1p
Bp srcp 0 V = vdd/2 + v(diff)/2
Bn srcn 0 V = vdd/2 - v(diff)/2

* about 3 kohm and 6 pF a side, as in the threshold bench
XRP srcp b2p 0 rppd w=0.5u l=6u
XRN srcn b2n 0 rppd w=0.5u l=6u
XHP b2p 0 cap_cmim w=63.2u l=63.2u
XHN b2n 0 cap_cmim w=63.2u l=63.2u

* ----------------------------------------------------------------------------
* Rectifier as in the top level
* ----------------------------------------------------------------------------

Xcmp  b2p b2n strobe q qb vdd 0 strongarm
Xsign b2p b2n rectp rectn q qb p1 p1b p1e p2 p2b p2e vcmo vcmi vbp vbpc vbnc vbn vdd 0 sign_stage

* wiring as in the top level, and the next stage's sampling capacitors
XWp1  p1  0 cparasitic C=200f
XWp1b p1b 0 cparasitic C=200f
XWp1e p1e 0 cparasitic C=200f
XWp2  p2  0 cparasitic C=200f
XWp2b p2b 0 cparasitic C=200f
XWp2e p2e 0 cparasitic C=200f
XWcmo vcmo 0 cparasitic C=300f
XWcmi vcmi 0 cparasitic C=300f
XWb2p b2p 0 cparasitic C=50f
XWb2n b2n 0 cparasitic C=50f
XCrp rectp 0 cap_cmim w=25.77u l=25.77u
XCrn rectn 0 cap_cmim w=25.77u l=25.77u

.save v(strobe) v(p1) v(q) v(qb) v(xcmp.oa) v(xcmp.ob) v(xsign.straight) v(xsign.crossed)
+     v(b2p) v(b2n) v(rectp) v(rectn)
.tran 0.1u {periods*period}

* ngspice -b runs the netlist's analysis again after the control section,
* so the section ends with quit.
.control
run
rusage all
let diff = v(b2p) - v(b2n)
let oa = v(xcmp.oa)
let ob = v(xcmp.ob)
let straight = v(xsign.straight)
let crossed = v(xsign.crossed)
let out = v(rectp) - v(rectn)
wrdata rectifier.txt strobe p1 q qb oa ob straight crossed diff out
quit 0
.endc
.end
