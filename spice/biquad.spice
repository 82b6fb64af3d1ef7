* ----------------------------------------------------------------------------
* biquad.spice    Time-multiplexed biquads of equation 1a
* ----------------------------------------------------------------------------
* Each biquad holds two ota_fc with their cmfb_sc, one slot array per slot and
* the rs switches that short each OTA's outputs between slots. The D integrator
* (ota a, ota c) is undamped, so its offset alone sets the slot's DC output.
* The estimated wiring across the slot arrays stays in both schematics. The
* LVS netlist of the drawn biquad 1 leaves it out, and its extraction carries
* the drawn wiring instead.

* ----------------------------------------------------------------------------
* Shared core of one biquad
* ----------------------------------------------------------------------------

.subckt biquad_core dsp dsn dop don bsp bsn bop bon vcmo vcmi vbp vbpc vbnc vbn
+ rs rsb p1 p1b p2 p2b vdd vss

* D integrator
Xdota  dsp dsn dop don dcm vbp vbpc vbnc vbn vdd vss ota_fc
Xdcmfb dop don dcm vcmo vbn p1 p1b p2 p2b vdd vss cmfb_sc

* B integrator
Xbota  bsp bsn bop bon bcm vbp vbpc vbnc vbn vdd vss ota_fc
Xbcmfb bop bon bcm vcmo vbn p1 p1b p2 p2b vdd vss cmfb_sc

* slot gap reset
* The summing nodes are left out of the reset. They end each window at the
* OTA's own virtual ground, offset included, and a tie to vcmi would take
* that offset times their capacitance from the next slot's integrator.
Xdrso dop don rs rsb vdd vss sw_tg
Xbrso bop bon rs rsb vdd vss sw_tg
.ends

* ----------------------------------------------------------------------------
* Biquad 1 (ota a, ota b) and biquad 2 (ota c, ota d)
* ----------------------------------------------------------------------------

.subckt biquad1 xp xn op on vcmo vcmi vbp vbpc vbnc vbn rs rsb p1 p1b p1e p2 p2b p2e
+ s0_p1 s0_p1b s0_p1e s0_p2 s0_p2b s0_p2e s0_we s0_web s0_wee s0_clr s0_clrb
+ s1_p1 s1_p1b s1_p1e s1_p2 s1_p2b s1_p2e s1_we s1_web s1_wee s1_clr s1_clrb
+ s2_p1 s2_p1b s2_p1e s2_p2 s2_p2b s2_p2e s2_we s2_web s2_wee s2_clr s2_clrb
+ s3_p1 s3_p1b s3_p1e s3_p2 s3_p2b s3_p2e s3_we s3_web s3_wee s3_clr s3_clrb
+ vdd vss
Xcore dsp dsn dop don bsp bsn op on vcmo vcmi vbp vbpc vbnc vbn rs rsb p1 p1b p2 p2b vdd vss biquad_core
Xs0 dsp dsn dop don bsp bsn op on xp xn vcmo vcmi
+ s0_p1 s0_p1b s0_p1e s0_p2 s0_p2b s0_p2e s0_we s0_web s0_wee s0_clr s0_clrb
+ p1 p1b p1e p2 p2b p2e vdd vss slot1_ch1
Xs1 dsp dsn dop don bsp bsn op on xp xn vcmo vcmi
+ s1_p1 s1_p1b s1_p1e s1_p2 s1_p2b s1_p2e s1_we s1_web s1_wee s1_clr s1_clrb
+ p1 p1b p1e p2 p2b p2e vdd vss slot1_ch12
Xs2 dsp dsn dop don bsp bsn op on xp xn vcmo vcmi
+ s2_p1 s2_p1b s2_p1e s2_p2 s2_p2b s2_p2e s2_we s2_web s2_wee s2_clr s2_clrb
+ p1 p1b p1e p2 p2b p2e vdd vss slot1_ch23
Xs3 dsp dsn dop don bsp bsn op on xp xn vcmo vcmi
+ s3_p1 s3_p1b s3_p1e s3_p2 s3_p2b s3_p2e s3_we s3_web s3_wee s3_clr s3_clrb
+ p1 p1b p1e p2 p2b p2e vdd vss slot1_zero
* wiring across the four slot arrays
XWdsp dsp vss cparasitic C=60f
XWdsn dsn vss cparasitic C=60f
XWdop dop vss cparasitic C=60f
XWdon don vss cparasitic C=60f
XWbsp bsp vss cparasitic C=60f
XWbsn bsn vss cparasitic C=60f
XWbop op vss cparasitic C=80f
XWbon on vss cparasitic C=80f
.ends

.subckt biquad2 xp xn op on vcmo vcmi vbp vbpc vbnc vbn rs rsb p1 p1b p1e p2 p2b p2e
+ s0_p1 s0_p1b s0_p1e s0_p2 s0_p2b s0_p2e s0_we s0_web s0_wee s0_clr s0_clrb
+ s1_p1 s1_p1b s1_p1e s1_p2 s1_p2b s1_p2e s1_we s1_web s1_wee s1_clr s1_clrb
+ s2_p1 s2_p1b s2_p1e s2_p2 s2_p2b s2_p2e s2_we s2_web s2_wee s2_clr s2_clrb
+ s3_p1 s3_p1b s3_p1e s3_p2 s3_p2b s3_p2e s3_we s3_web s3_wee s3_clr s3_clrb
+ vdd vss
Xcore dsp dsn dop don bsp bsn op on vcmo vcmi vbp vbpc vbnc vbn rs rsb p1 p1b p2 p2b vdd vss biquad_core

* wiring across the four slot arrays
XWdsp dsp vss cparasitic C=60f
XWdsn dsn vss cparasitic C=60f
XWdop dop vss cparasitic C=60f
XWdon don vss cparasitic C=60f
XWbsp bsp vss cparasitic C=60f
XWbsn bsn vss cparasitic C=60f
XWbop op vss cparasitic C=80f
XWbon on vss cparasitic C=80f

Xs0 dsp dsn dop don bsp bsn op on xp xn vcmo vcmi
+ s0_p1 s0_p1b s0_p1e s0_p2 s0_p2b s0_p2e s0_we s0_web s0_wee s0_clr s0_clrb
+ p1 p1b p1e p2 p2b p2e vdd vss slot2_ch1
Xs1 dsp dsn dop don bsp bsn op on xp xn vcmo vcmi
+ s1_p1 s1_p1b s1_p1e s1_p2 s1_p2b s1_p2e s1_we s1_web s1_wee s1_clr s1_clrb
+ p1 p1b p1e p2 p2b p2e vdd vss slot2_ch12
Xs2 dsp dsn dop don bsp bsn op on xp xn vcmo vcmi
+ s2_p1 s2_p1b s2_p1e s2_p2 s2_p2b s2_p2e s2_we s2_web s2_wee s2_clr s2_clrb
+ p1 p1b p1e p2 p2b p2e vdd vss slot2_ch23
Xs3 dsp dsn dop don bsp bsn op on xp xn vcmo vcmi
+ s3_p1 s3_p1b s3_p1e s3_p2 s3_p2b s3_p2e s3_we s3_web s3_wee s3_clr s3_clrb
+ p1 p1b p1e p2 p2b p2e vdd vss slot2_zero
.ends
