* ----------------------------------------------------------------------------
* biquad1.inc    Biquad 1 with its timing, bias and next-stage load
* ----------------------------------------------------------------------------

.include ../spice/slot_arrays.spice
.include ../spice/biquad.spice
.include ../spice/hunvox.spice
.include ../build/netlist/slot_seq.spice
.include sources.inc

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

.subckt front_b1 vdd vss clk rst_n vinp vinn b1p b1n
Xbias vbp vbpc vbnc vbn vcmo vcmi vdd vss bias_gen
Xtime clk rst_n p1 p1b p1e p2 p2b p2e rs rsb strobe
+ s0_p1 s0_p1b s0_p1e s0_p2 s0_p2b s0_p2e s0_we s0_web s0_wee s0_clr s0_clrb
+ s1_p1 s1_p1b s1_p1e s1_p2 s1_p2b s1_p2e s1_we s1_web s1_wee s1_clr s1_clrb
+ s2_p1 s2_p1b s2_p1e s2_p2 s2_p2b s2_p2e s2_we s2_web s2_wee s2_clr s2_clrb
+ s3_p1 s3_p1b s3_p1e s3_p2 s3_p2b s3_p2e s3_we s3_web s3_wee s3_clr s3_clrb
+ out_slot_0 out_slot_1 out_valid vdd vss timing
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

* wiring as in the top level, and the sequencer outputs' loads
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
XWs0 out_slot_0 vss cparasitic C=10f
XWs1 out_slot_1 vss cparasitic C=10f
XWv  out_valid  vss cparasitic C=10f
.ends

Xdut vdd 0 clk rst_n vinp vinn b1p b1n front_b1
