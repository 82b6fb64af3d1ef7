* ----------------------------------------------------------------------------
* block.inc    Biquad 1 with bias, next-stage load and bench phases
* ----------------------------------------------------------------------------

.include ../spice/slot_arrays.spice
.include ../spice/biquad.spice

* ----------------------------------------------------------------------------
* Solver
* ----------------------------------------------------------------------------

* The whole-circuit decks' settings with a looser charge tolerance and
* relative tolerance, and benches here take a 0.5 us output step (maximum
* step). Against those decks' settings and a 0.1 us step, these moved the
* sampled outputs by 0.006, 0.001 and 0.009 mV at tt, ss_cold and ff_hot over
* 8 periods and cut the Newton iterations to a third. KLU needs the shunt, without
* which it stops at once with 'out of memory'.
.options klu method=gear maxord=2 itl4=100 rshunt=1e12 chgtol=1e-12 reltol=5e-4

* Starting guesses for bias_gen, without which ss_cold finds no operating point
.nodeset v(xdut.xbias.vtop)={0.75*vdd} v(xdut.vcmo)={vdd/2} v(xdut.vcmi)={vdd/4}
.nodeset v(xdut.vbp)={vdd-0.5} v(xdut.vbn)=0.32 v(xdut.vbnc)=0.6 v(xdut.vbpc)={vdd-0.75}

* ----------------------------------------------------------------------------
* Bench parameters
* ----------------------------------------------------------------------------

.param period=23.9923225e-6 gap=20n
.param tone_hz=1365 tone_volts=0 tone_stop=1 dc_volts=0 dc_at=1
.param step_at=1 step_volts=0

* Output resistance and edges of the slot drivers by corner, from bench
* drive.sp (slot_drv, 0.5 pF load). The corner is told apart by its supply.
* A resistance is the mean of the pull-up and pull-down 100 mV from the rail,
* and a ramp is the mean 10-90% edge divided by 0.8.
.param corner={vdd < 1.14 ? 1 : (vdd > 1.26 ? 2 : 0)}
.param r_slot={corner == 1 ? 492 : (corner == 2 ? 300 : 366)}
.param ramp_slot={corner == 1 ? 1.34n : (corner == 2 ? 0.58n : 0.83n)}

* clk_gen drives p1, p1e, p2, p2e with inv_16 and rs with inv_8. Its edges
* into the phase nets are those of its own bench (1.20, 1.87, 0.85 ns).
.param r_phase={r_slot/4} r_reset={r_slot/2}
.param ramp_phase={corner == 1 ? 2.34n : (corner == 2 ? 1.06n : 1.5n)}

* The CMFB control nodes have no DC path, so the operating point left them
* at 0.16 V, where leakage balances, and both OTAs' output common mode then
* rose by 0.44 V in the first 4 us, a ramp on which some psrr seeds stopped.
* They start at the level that they settle to before the first edge, 6 to
* 9 mV above vbn at each corner.
.param cm_start={corner == 1 ? 0.416 : (corner == 2 ? 0.334 : 0.377)}
.ic v(xdut.xbq1.xcore.bcm)={cm_start} v(xdut.xbq1.xcore.dcm)={cm_start}

* ----------------------------------------------------------------------------
* Supply and input
* ----------------------------------------------------------------------------

Vdd vdd 0 PWL(0 {vdd} {step_at} {vdd} {step_at + 100n} {vdd + step_volts})

* differential tone about vdd/2 from the anti-alias filter's 1 kohm and 10 pF
Binp inp_source 0 V = {vdd/2} + {tone_volts/2}*sin(6.283185307179586*{tone_hz}*time)*(time < {tone_stop} ? 1 : 0) + {dc_volts/2}*(time > {dc_at} ? 1 : 0)
Binn inn_source 0 V = {vdd/2} - {tone_volts/2}*sin(6.283185307179586*{tone_hz}*time)*(time < {tone_stop} ? 1 : 0) - {dc_volts/2}*(time > {dc_at} ? 1 : 0)
Rinp inp_source vinp 1k
Rinn inn_source vinn 1k
XCinp vinp 0 cap_cmim w=80u l=80u
XCinn vinn 0 cap_cmim w=80u l=80u

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------

* Each phase is a 0-to-1 timing source scaled by the block's own supply and
* fed through its driver's output resistance, so that a supply step reaches
* the switch gates as it does through the drivers. Boundaries lie at
* period/2 + n period and every step of the boundary order is one gap.
* Time 0 lies in p2 of period -1, whose slot 3 holds the bus.
.subckt phase out out_b drive vdd vss r=366
Bout   out_source   vss V = v(vdd, vss)*v(drive)
Bout_b out_b_source vss V = v(vdd, vss)*(1 - v(drive))
Rout   out_source   out   {r}
Rout_b out_b_source out_b {r}
.ends

* shared phases (p1 and p2 nets, and the slot-gap reset)
Vp1  u_p1  0 PULSE(0 1 {period/2 + 9*gap} {ramp_phase} {ramp_phase} {period/2 - 8*gap} {period})
Vp1e u_p1e 0 PULSE(0 1 {period/2 + 9*gap} {ramp_phase} {ramp_phase} {period/2 - 9*gap} {period})
Vp2  u_p2  0 PULSE(1 0 {period/2 + gap}   {ramp_phase} {ramp_phase} {period/2 + gap}   {period})
Vp2e u_p2e 0 PULSE(1 0 {period/2}         {ramp_phase} {ramp_phase} {period/2 + 2*gap} {period})
Vrs  u_rs  0 PULSE(0 1 {period/2 + 5*gap} {ramp_phase} {ramp_phase} {2*gap}             {period})
Xp1  p1  p1b u_p1 vdd 0 phase r={r_phase}
Xp1e p1e p1eb u_p1e vdd 0 phase r={r_phase}
Xp2  p2  p2b u_p2 vdd 0 phase r={r_phase}
Xp2e p2e p2eb u_p2e vdd 0 phase r={r_phase}
Xrs  rs  rsb u_rs vdd 0 phase r={r_reset}

* One slot's gated phases in its own period, which begins at
* period/2 + slot period and recurs every four periods
.subckt slot_phases s_p1 s_p1b s_p1e s_p2 s_p2b s_p2e s_we s_web s_wee s_clr s_clrb vdd vss
+ slot=0 period=23.9923225e-6 gap=20n ramp=0.83n r=366
.param begin={period/2 + slot*period}
Vwe  u_we  vss PULSE(0 1 {begin + 8*gap}        {ramp} {ramp} {period - 4*gap}   {4*period})
Vwee u_wee vss PULSE(0 1 {begin + 8*gap}        {ramp} {ramp} {period - 5*gap}   {4*period})
Vp1  u_p1  vss PULSE(0 1 {begin + 9*gap}        {ramp} {ramp} {period/2 - 8*gap} {4*period})
Vp1e u_p1e vss PULSE(0 1 {begin + 9*gap}        {ramp} {ramp} {period/2 - 9*gap} {4*period})
Vp2  u_p2  vss PULSE(0 1 {begin + period/2 + 2*gap} {ramp} {ramp} {period/2 - gap}   {4*period})
Vp2e u_p2e vss PULSE(0 1 {begin + period/2 + 2*gap} {ramp} {ramp} {period/2 - 2*gap} {4*period})
Xwe  s_we  s_web u_we vdd vss phase r={r}
Xwee s_wee unused u_wee vdd vss phase r={r}
Xp1  s_p1  s_p1b u_p1 vdd vss phase r={r}
Xp1e s_p1e unused u_p1e vdd vss phase r={r}
Xp2  s_p2  s_p2b u_p2 vdd vss phase r={r}
Xp2e s_p2e unused u_p2e vdd vss phase r={r}
* clear stays low
Vclr u_clr vss 0
Xclr s_clr s_clrb u_clr vdd vss phase r={r}
.ends

* Slot 3 holds the bus at time 0, so its windows that are open then are
* written low-going, from the end of period -1 to the start of period 3.
.subckt slot3_phases s_p1 s_p1b s_p1e s_p2 s_p2b s_p2e s_we s_web s_wee s_clr s_clrb vdd vss
+ period=23.9923225e-6 gap=20n ramp=0.83n r=366
.param begin={period/2 + 3*period}
Vwe  u_we  vss PULSE(1 0 {period/2 + 4*gap} {ramp} {ramp} {3*period + 4*gap}   {4*period})
Vwee u_wee vss PULSE(1 0 {period/2 + 3*gap} {ramp} {ramp} {3*period + 5*gap}   {4*period})
Vp1  u_p1  vss PULSE(0 1 {begin + 9*gap}    {ramp} {ramp} {period/2 - 8*gap}   {4*period})
Vp1e u_p1e vss PULSE(0 1 {begin + 9*gap}    {ramp} {ramp} {period/2 - 9*gap}   {4*period})
Vp2  u_p2  vss PULSE(1 0 {period/2 + gap}   {ramp} {ramp} {3.5*period + gap}   {4*period})
Vp2e u_p2e vss PULSE(1 0 {period/2}         {ramp} {ramp} {3.5*period + 2*gap} {4*period})
Xwe  s_we  s_web u_we vdd vss phase r={r}
Xwee s_wee unused u_wee vdd vss phase r={r}
Xp1  s_p1  s_p1b u_p1 vdd vss phase r={r}
Xp1e s_p1e unused u_p1e vdd vss phase r={r}
Xp2  s_p2  s_p2b u_p2 vdd vss phase r={r}
Xp2e s_p2e unused u_p2e vdd vss phase r={r}
Vclr u_clr vss 0
Xclr s_clr s_clrb u_clr vdd vss phase r={r}
.ends

Xs0 s0_p1 s0_p1b s0_p1e s0_p2 s0_p2b s0_p2e s0_we s0_web s0_wee s0_clr s0_clrb vdd 0
+ slot_phases slot=0 period={period} gap={gap} ramp={ramp_slot} r={r_slot}
Xs1 s1_p1 s1_p1b s1_p1e s1_p2 s1_p2b s1_p2e s1_we s1_web s1_wee s1_clr s1_clrb vdd 0
+ slot_phases slot=1 period={period} gap={gap} ramp={ramp_slot} r={r_slot}
Xs2 s2_p1 s2_p1b s2_p1e s2_p2 s2_p2b s2_p2e s2_we s2_web s2_wee s2_clr s2_clrb vdd 0
+ slot_phases slot=2 period={period} gap={gap} ramp={ramp_slot} r={r_slot}
Xs3 s3_p1 s3_p1b s3_p1e s3_p2 s3_p2b s3_p2e s3_we s3_web s3_wee s3_clr s3_clrb vdd 0
+ slot3_phases period={period} gap={gap} ramp={ramp_slot} r={r_slot}

* ----------------------------------------------------------------------------
* Biquad 1 with its bias and the J2 branches of biquad 2
* ----------------------------------------------------------------------------

* Biquad 2 is replaced by its input branches, the J2 capacitors with their
* switches, whose summing-side plates go to vcmi where ota d would hold them.
.subckt j2_load xp xn vcmo vcmi s_p1 s_p1b s_p1e p2 p2b p2e vdd vss cap_side=20.2u
XJp jpr jpl cap_cmim w=25.77u l=25.77u
XJq jpr jpl cap_cmim w={cap_side} l={cap_side}
XJpin jpl xp s_p1 s_p1b vdd vss sw_tg
XJprn jpr vcmi s_p1e vss sw_n
XJplr jpl vcmo p2 p2b vdd vss sw_tg
XJprr jpr vcmi p2e vss sw_n
XJn jnr jnl cap_cmim w=25.77u l=25.77u
XJm jnr jnl cap_cmim w={cap_side} l={cap_side}
XJnin jnl xn s_p1 s_p1b vdd vss sw_tg
XJnrn jnr vcmi s_p1e vss sw_n
XJnlr jnl vcmo p2 p2b vdd vss sw_tg
XJnrr jnr vcmi p2e vss sw_n
.ends

.subckt j2_part xp xn vcmo vcmi s_p1 s_p1b s_p1e p2 p2b p2e vdd vss cap_side=20.2u
XJq jpr jpl cap_cmim w={cap_side} l={cap_side}
XJpin jpl xp s_p1 s_p1b vdd vss sw_tg
XJprn jpr vcmi s_p1e vss sw_n
XJplr jpl vcmo p2 p2b vdd vss sw_tg
XJprr jpr vcmi p2e vss sw_n
XJm jnr jnl cap_cmim w={cap_side} l={cap_side}
XJnin jnl xn s_p1 s_p1b vdd vss sw_tg
XJnrn jnr vcmi s_p1e vss sw_n
XJnlr jnl vcmo p2 p2b vdd vss sw_tg
XJnrr jnr vcmi p2e vss sw_n
.ends

.subckt block_b1 vdd vss vinp vinn b1p b1n p1 p1b p1e p2 p2b p2e rs rsb
+ s0_p1 s0_p1b s0_p1e s0_p2 s0_p2b s0_p2e s0_we s0_web s0_wee s0_clr s0_clrb
+ s1_p1 s1_p1b s1_p1e s1_p2 s1_p2b s1_p2e s1_we s1_web s1_wee s1_clr s1_clrb
+ s2_p1 s2_p1b s2_p1e s2_p2 s2_p2b s2_p2e s2_we s2_web s2_wee s2_clr s2_clrb
+ s3_p1 s3_p1b s3_p1e s3_p2 s3_p2b s3_p2e s3_we s3_web s3_wee s3_clr s3_clrb
Xbias vbp vbpc vbnc vbn vcmo vcmi vdd vss bias_gen
Xbq1 vinp vinn b1p b1n vcmo vcmi vbp vbpc vbnc vbn rs rsb p1 p1b p1e p2 p2b p2e
+ s0_p1 s0_p1b s0_p1e s0_p2 s0_p2b s0_p2e s0_we s0_web s0_wee s0_clr s0_clrb
+ s1_p1 s1_p1b s1_p1e s1_p2 s1_p2b s1_p2e s1_we s1_web s1_wee s1_clr s1_clrb
+ s2_p1 s2_p1b s2_p1e s2_p2 s2_p2b s2_p2e s2_we s2_web s2_wee s2_clr s2_clrb
+ s3_p1 s3_p1b s3_p1e s3_p2 s3_p2b s3_p2e s3_we s3_web s3_wee s3_clr s3_clrb
+ vdd vss biquad1

* J2 of channels 1, 12 and 23 and the zero-input slot (1.22, 1.28, 0.71, 1.28 pF)
Xl0 b1p b1n vcmo vcmi s0_p1 s0_p1b s0_p1e p2 p2b p2e vdd vss j2_load cap_side=11.955u
Xl1 b1p b1n vcmo vcmi s1_p1 s1_p1b s1_p1e p2 p2b p2e vdd vss j2_load cap_side=13.61u
Xl2 b1p b1n vcmo vcmi s2_p1 s2_p1b s2_p1e p2 p2b p2e vdd vss j2_part cap_side=21.655u
Xl3 b1p b1n vcmo vcmi s3_p1 s3_p1b s3_p1e p2 p2b p2e vdd vss j2_load cap_side=13.61u

* phase and reference wiring as in the top level
XWp1  p1  vss cparasitic C=200f
XWp1b p1b vss cparasitic C=200f
XWp1e p1e vss cparasitic C=200f
XWp2  p2  vss cparasitic C=200f
XWp2b p2b vss cparasitic C=200f
XWp2e p2e vss cparasitic C=200f
XWcmo vcmo vss cparasitic C=300f
XWcmi vcmi vss cparasitic C=300f
XWb1p b1p vss cparasitic C=50f
XWb1n b1n vss cparasitic C=50f
.ends

Xdut vdd 0 vinp vinn b1p b1n p1 p1b p1e p2 p2b p2e rs rsb
+ s0_p1 s0_p1b s0_p1e s0_p2 s0_p2b s0_p2e s0_we s0_web s0_wee s0_clr s0_clrb
+ s1_p1 s1_p1b s1_p1e s1_p2 s1_p2b s1_p2e s1_we s1_web s1_wee s1_clr s1_clrb
+ s2_p1 s2_p1b s2_p1e s2_p2 s2_p2b s2_p2e s2_we s2_web s2_wee s2_clr s2_clrb
+ s3_p1 s3_p1b s3_p1e s3_p2 s3_p2b s3_p2e s3_we s3_web s3_wee s3_clr s3_clrb
+ block_b1
