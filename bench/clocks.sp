clocks bench: clk_gen, slot_seq and four slot_drv
* ----------------------------------------------------------------------------
* clocks.sp    Boundary order and margins of the slot clocks
* ----------------------------------------------------------------------------

.include slot_seq_preset.inc

.param vh  = {vdd / 2}
.param tm  = 23.99u
.param t0  = 1u

* ----------------------------------------------------------------------------
* Supply and sources
* ----------------------------------------------------------------------------

Vdd  vdd 0 {vdd}
Vss  vss 0 0

* clk comes through 1 kohm with 3 ns edges
Vclk clk_src 0 pulse(0 {vdd} {t0} 3n 3n {tm / 2 - 3n} {tm})
Rclk clk_src clk 1k

* The co-simulated sequencer starts in slot 3 whatever rst_n does. Its
* XSPICE bridges force trtol to 1, which only makes this short run more exact.
Vrst rst_n 0 pwl(0 0 {t0 - 0.8u} 0 {t0 - 0.8u + 3n} {vdd})

* ----------------------------------------------------------------------------
* Clock generator, sequencer and slot drivers
* ----------------------------------------------------------------------------

Xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb we web wee weeb rs rsb strobe seq_clk
+    vdd vss clk_gen
Xseq seq_clk rst_n slot_0 slot_1 slot_2 slot_3 clear out_slot_0 out_slot_1
+    out_valid vdd vss slot_seq

.subckt slot_load s_p1 s_p1b s_p1e s_p2 s_p2b s_p2e s_we s_web s_wee s_clr s_clrb vss
X1  s_p1   vss cparasitic C=0.5p
X2  s_p1b  vss cparasitic C=0.5p
X3  s_p1e  vss cparasitic C=0.5p
X4  s_p2   vss cparasitic C=0.5p
X5  s_p2b  vss cparasitic C=0.5p
X6  s_p2e  vss cparasitic C=0.5p
X7  s_we   vss cparasitic C=0.5p
X8  s_web  vss cparasitic C=0.5p
X9  s_wee  vss cparasitic C=0.5p
X10 s_clr  vss cparasitic C=0.5p
X11 s_clrb vss cparasitic C=0.5p
.ends slot_load

Xdrv0 slot_0 clear p1 p1e p2 p2e we wee a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 vdd vss slot_drv
Xdrv1 slot_1 clear p1 p1e p2 p2e we wee b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 vdd vss slot_drv
Xdrv2 slot_2 clear p1 p1e p2 p2e we wee c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 vdd vss slot_drv
Xdrv3 slot_3 clear p1 p1e p2 p2e we wee d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 vdd vss slot_drv
Xld0  a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 vss slot_load
Xld1  b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 vss slot_load
Xld2  c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 vss slot_load
Xld3  d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 vss slot_load

* Replica driver with we held high, so that its s_we follows slot_0 and
* shows the delay from seq_clk through slot_seq and slot_drv
Xprobe slot_0 vss vss vss vss vss vdd vdd e1 e2 e3 e4 e5 e6 probe_we e8 e9 e10 e11
+      vdd vss slot_drv
Xldp   e1 e2 e3 e4 e5 e6 probe_we e8 e9 e10 e11 vss slot_load

* ----------------------------------------------------------------------------
* Phase loads
* ----------------------------------------------------------------------------

* switch gates of eight slot arrays on every phase, complements of the
* early phases included
Xl_p1   p1   vss cparasitic C=3p
Xl_p1b  p1b  vss cparasitic C=3p
Xl_p1e  p1e  vss cparasitic C=3p
Xl_p1eb p1eb vss cparasitic C=3p
Xl_p2   p2   vss cparasitic C=3p
Xl_p2b  p2b  vss cparasitic C=3p
Xl_p2e  p2e  vss cparasitic C=3p
Xl_p2eb p2eb vss cparasitic C=3p

* reset switches of four OTAs, StrongARM clock, wiring
Xl_clk  clk    vss cparasitic C=20f
Xl_rst  rst_n  vss cparasitic C=20f
Xl_rs   rs     vss cparasitic C=0.3p
Xl_rsb  rsb    vss cparasitic C=0.3p
Xl_st   strobe vss cparasitic C=0.1p
Xl_web  web    vss cparasitic C=20f
Xl_weeb weeb   vss cparasitic C=20f
Xl_os0  out_slot_0 vss cparasitic C=20f
Xl_os1  out_slot_1 vss cparasitic C=20f
Xl_ov   out_valid  vss cparasitic C=20f

* ----------------------------------------------------------------------------
* Boundary 2, one period after reset is released
* ----------------------------------------------------------------------------

.save v(clk) v(p1) v(p1e) v(p2) v(p2e) v(strobe) v(we) v(wee) v(rs) v(seq_clk)
+     v(slot_1) v(probe_we) v(b7) i(Vdd)
.tran 1n {t0 + tm + 0.6u} 0 100n


.meas tran t_p2e_fall   when v(p2e)=vh    fall=2
.meas tran t_p2_fall    when v(p2)=vh     fall=2
.meas tran t_st_rise    when v(strobe)=vh rise=2
.meas tran t_wee_fall   when v(wee)=vh    fall=2
.meas tran t_we_fall    when v(we)=vh     fall=2
.meas tran t_rs_rise    when v(rs)=vh     rise=2
.meas tran t_seq_rise   when v(seq_clk)=vh rise=2
.meas tran t_rs_fall    when v(rs)=vh     fall=2
.meas tran t_we_rise    when v(we)=vh     rise=2
.meas tran t_wee_rise   when v(wee)=vh    rise=2
.meas tran t_st_fall    when v(strobe)=vh fall=2
.meas tran t_p1_rise    when v(p1)=vh     rise=2
.meas tran t_p1e_rise   when v(p1e)=vh    rise=2

.meas tran gap_p2e_p2_ns     param='(t_p2_fall - t_p2e_fall) * 1e9'
.meas tran gap_p2_strobe_ns  param='(t_st_rise - t_p2_fall) * 1e9'
.meas tran gap_strobe_wee_ns param='(t_wee_fall - t_st_rise) * 1e9'
.meas tran gap_wee_we_ns     param='(t_we_fall - t_wee_fall) * 1e9'
.meas tran gap_we_rs_ns      param='(t_rs_rise - t_we_fall) * 1e9'
.meas tran gap_rs_seq_ns     param='(t_seq_rise - t_rs_rise) * 1e9'
.meas tran gap_seq_rs_ns     param='(t_rs_fall - t_seq_rise) * 1e9'
.meas tran gap_rs_we_ns      param='(min(t_we_rise, t_wee_rise) - t_rs_fall) * 1e9'
.meas tran gap_we_p1_ns      param='(min(t_p1_rise, t_p1e_rise) - max(t_we_rise, t_wee_rise)) * 1e9'
.meas tran rs_high_ns        param='(t_rs_fall - t_rs_rise) * 1e9'
.meas tran strobe_high_ns    param='(t_st_fall - t_st_rise) * 1e9'
.meas tran strobe_to_p1_ns   param='(min(t_p1_rise, t_p1e_rise) - t_st_fall) * 1e9'
.meas tran we_to_seq_ns      param='(t_seq_rise - t_we_fall) * 1e9'
.meas tran boundary_ns       param='(max(t_p1_rise, t_p1e_rise) - t_p2e_fall) * 1e9'

* ----------------------------------------------------------------------------
* Mid-period before boundary 2
* ----------------------------------------------------------------------------

.meas tran t_p1e_fall   when v(p1e)=vh    fall=1
.meas tran t_p1_fall    when v(p1)=vh     fall=1
.meas tran t_p2e_rise   when v(p2e)=vh    rise=1
.meas tran t_p2_rise    when v(p2)=vh     rise=1

.meas tran gap_mid_p1e_p1_ns param='(t_p1_fall - t_p1e_fall) * 1e9'
.meas tran gap_mid_p1_p2_ns  param='(min(t_p2_rise, t_p2e_rise) - t_p1_fall) * 1e9'

.meas tran gap_min_ns param='min(min(min(min(gap_p2e_p2_ns, gap_p2_strobe_ns), min(gap_strobe_wee_ns, gap_wee_we_ns)),
+                                min(min(gap_we_rs_ns, gap_rs_seq_ns), min(gap_seq_rs_ns, gap_rs_we_ns))),
+                            min(gap_we_p1_ns, min(gap_mid_p1e_p1_ns, gap_mid_p1_p2_ns)))'

* ----------------------------------------------------------------------------
* Sequencer and slot driver delay, boundaries 1 and 2
* ----------------------------------------------------------------------------

.meas tran t_seq1       when v(seq_clk)=vh rise=1
.meas tran t_probe_rise when v(probe_we)=vh rise=1
.meas tran t_probe_fall when v(probe_we)=vh fall=1
.meas tran seq_delay_ns param='max(t_probe_rise - t_seq1, t_probe_fall - t_seq_rise) * 1e9'
.meas tran gap_over_delay param='gap_min_ns / seq_delay_ns'

* ----------------------------------------------------------------------------
* Edges at the switch gates
* ----------------------------------------------------------------------------

.meas tran p1_rise     trig v(p1) val='0.1 * vdd' rise=2 targ v(p1) val='0.9 * vdd' rise=2
.meas tran swe_rise    trig v(b7) val='0.1 * vdd' rise=1 targ v(b7) val='0.9 * vdd' rise=1
.meas tran p1_rise_ns  param='p1_rise * 1e9'
.meas tran swe_rise_ns param='swe_rise * 1e9'

.meas tran supply_avg avg i(Vdd) from={t0} to={t0 + tm}
.meas tran power_uw   param='-supply_avg * vdd * 1e6'

.end
