* ----------------------------------------------------------------------------
* hunvox.spice    Hunvox top level and its timing section
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Timing: phases, slot sequencer and one driver per slot
* ----------------------------------------------------------------------------

.subckt timing clk rst_n p1 p1b p1e p2 p2b p2e rs rsb strobe
+ s0_p1 s0_p1b s0_p1e s0_p2 s0_p2b s0_p2e s0_we s0_web s0_wee s0_clr s0_clrb
+ s1_p1 s1_p1b s1_p1e s1_p2 s1_p2b s1_p2e s1_we s1_web s1_wee s1_clr s1_clrb
+ s2_p1 s2_p1b s2_p1e s2_p2 s2_p2b s2_p2e s2_we s2_web s2_wee s2_clr s2_clrb
+ s3_p1 s3_p1b s3_p1e s3_p2 s3_p2b s3_p2e s3_we s3_web s3_wee s3_clr s3_clrb
+ out_slot_0 out_slot_1 out_valid vdd vss
Xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb we web wee weeb rs rsb strobe seq_clk vdd vss clk_gen
Xseq seq_clk rst_n slot_0 slot_1 slot_2 slot_3 clear out_slot_0 out_slot_1 out_valid vdd vss slot_seq
Xdrv0 slot_0 clear p1 p1e p2 p2e we wee
+ s0_p1 s0_p1b s0_p1e s0_p2 s0_p2b s0_p2e s0_we s0_web s0_wee s0_clr s0_clrb vdd vss slot_drv
Xdrv1 slot_1 clear p1 p1e p2 p2e we wee
+ s1_p1 s1_p1b s1_p1e s1_p2 s1_p2b s1_p2e s1_we s1_web s1_wee s1_clr s1_clrb vdd vss slot_drv
Xdrv2 slot_2 clear p1 p1e p2 p2e we wee
+ s2_p1 s2_p1b s2_p1e s2_p2 s2_p2b s2_p2e s2_we s2_web s2_wee s2_clr s2_clrb vdd vss slot_drv
Xdrv3 slot_3 clear p1 p1e p2 p2e we wee
+ s3_p1 s3_p1b s3_p1e s3_p2 s3_p2b s3_p2e s3_we s3_web s3_wee s3_clr s3_clrb vdd vss slot_drv

* clock wiring from the generator to the four drivers
XWwe  we  vss cparasitic C=40f
XWwee wee vss cparasitic C=40f
XWseq seq_clk vss cparasitic C=20f
.ends

* ----------------------------------------------------------------------------
* Top level
* ----------------------------------------------------------------------------

.subckt hunvox vdd vss clk rst_n vinp vinn rectp rectn out_slot_0 out_slot_1 out_valid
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
Xbq2 b1p b1n b2p b2n vcmo vcmi vbp vbpc vbnc vbn rs rsb p1 p1b p1e p2 p2b p2e
+ s0_p1 s0_p1b s0_p1e s0_p2 s0_p2b s0_p2e s0_we s0_web s0_wee s0_clr s0_clrb
+ s1_p1 s1_p1b s1_p1e s1_p2 s1_p2b s1_p2e s1_we s1_web s1_wee s1_clr s1_clrb
+ s2_p1 s2_p1b s2_p1e s2_p2 s2_p2b s2_p2e s2_we s2_web s2_wee s2_clr s2_clrb
+ s3_p1 s3_p1b s3_p1e s3_p2 s3_p2b s3_p2e s3_we s3_web s3_wee s3_clr s3_clrb
+ vdd vss biquad2

* rectifier
Xcmp  b2p b2n strobe q qb vdd vss strongarm
Xsign b2p b2n rectp rectn q qb p1 p1b p1e p2 p2b p2e vcmo vcmi vbp vbpc vbnc vbn vdd vss sign_stage

* phase and reference wiring across both biquads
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
XWb2p b2p vss cparasitic C=50f
XWb2n b2n vss cparasitic C=50f
.ends
