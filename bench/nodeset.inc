* ----------------------------------------------------------------------------
* nodeset.inc    Starting guesses of the whole front end
* ----------------------------------------------------------------------------

* Written by scripts/nodeset.tcl from the tone preset's run at tt. A guess
* on a node that no longer exists stops ngspice, so the file is written
* again after a change of a block's nets.
.nodeset v(clk)={vdd*7.77617e-09}
.nodeset v(xcclk.1)={vdd*7.77617e-09}
.nodeset v(vinp)={vdd*0.5}
.nodeset v(vinn)={vdd*0.5}
.nodeset v(xcinp.1)={vdd*0.5}
.nodeset v(xcinn.1)={vdd*0.5}
.nodeset v(xdut.xbias.ncore)={vdd*0.503561}
.nodeset v(xdut.xbias.nmid)={vdd*0.275737}
.nodeset v(xdut.vbp)={vdd*0.620207}
.nodeset v(xdut.xbias.gref)={vdd*0.316847}
.nodeset v(xdut.xbias.rs1)={vdd*0.277241}
.nodeset v(xdut.xbias.xr1.dt)={vdd*0}
.nodeset v(xdut.xbias.rs2)={vdd*0.237635}
.nodeset v(xdut.xbias.xr2.dt)={vdd*0}
.nodeset v(xdut.xbias.rs3)={vdd*0.198029}
.nodeset v(xdut.xbias.xr3.dt)={vdd*0}
.nodeset v(xdut.xbias.rs4)={vdd*0.158423}
.nodeset v(xdut.xbias.xr4.dt)={vdd*0}
.nodeset v(xdut.xbias.rs5)={vdd*0.118818}
.nodeset v(xdut.xbias.xr5.dt)={vdd*0}
.nodeset v(xdut.xbias.rs6)={vdd*0.0792116}
.nodeset v(xdut.xbias.xr6.dt)={vdd*0}
.nodeset v(xdut.xbias.rs7)={vdd*0.0396058}
.nodeset v(xdut.xbias.xr7.dt)={vdd*0}
.nodeset v(xdut.xbias.xr8.dt)={vdd*0}
.nodeset v(xdut.xbias.start)={vdd*0.00104462}
.nodeset v(xdut.vbn)={vdd*0.3073}
.nodeset v(xdut.xbias.nrep)={vdd*0.217587}
.nodeset v(xdut.vbnc)={vdd*0.462659}
.nodeset v(xdut.vbpc)={vdd*0.472066}
.nodeset v(xdut.xbias.pstack)={vdd*0.823277}
.nodeset v(xdut.xbias.vtop)={vdd*0.75}
.nodeset v(xdut.xbias.xr10.dt)={vdd*0}
.nodeset v(xdut.vcmo)={vdd*0.5}
.nodeset v(xdut.xbias.xr11.dt)={vdd*0}
.nodeset v(xdut.vcmi)={vdd*0.25}
.nodeset v(xdut.xbias.xr12.dt)={vdd*0}
.nodeset v(xdut.xbias.xr13.dt)={vdd*0}
.nodeset v(xdut.xbias.xc1.1)={vdd*0.5}
.nodeset v(xdut.xbias.xc2.1)={vdd*0.25}
.nodeset v(xdut.xbias.xc3.1)={vdd*0.3073}
.nodeset v(xdut.xbias.xc4.1)={vdd*1}
.nodeset v(xdut.xbias.xc5.1)={vdd*1}
.nodeset v(xdut.xbias.xc6.1)={vdd*0.462659}
.nodeset v(xdut.xtime.xclk.clk_b)={vdd*1}
.nodeset v(xdut.xtime.xclk.d0)={vdd*1.15371e-07}
.nodeset v(xdut.xtime.xclk.ramp1)={vdd*0.999992}
.nodeset v(xdut.xtime.xclk.xc1.1)={vdd*0.999992}
.nodeset v(xdut.xtime.xclk.d1)={vdd*1.81237e-07}
.nodeset v(xdut.xtime.xclk.ramp2)={vdd*0.999992}
.nodeset v(xdut.xtime.xclk.xc2.1)={vdd*0.999992}
.nodeset v(xdut.xtime.xclk.d2)={vdd*3.18077e-07}
.nodeset v(xdut.xtime.xclk.ramp3)={vdd*0.999992}
.nodeset v(xdut.xtime.xclk.xc3.1)={vdd*0.999992}
.nodeset v(xdut.xtime.xclk.d3)={vdd*1.36118e-07}
.nodeset v(xdut.xtime.xclk.ramp4)={vdd*1}
.nodeset v(xdut.xtime.xclk.xc4.1)={vdd*1}
.nodeset v(xdut.xtime.xclk.d4)={vdd*1.36101e-07}
.nodeset v(xdut.xtime.xclk.ramp5)={vdd*1}
.nodeset v(xdut.xtime.xclk.xc5.1)={vdd*1}
.nodeset v(xdut.xtime.xclk.d5)={vdd*1.36101e-07}
.nodeset v(xdut.xtime.xclk.ramp6)={vdd*1}
.nodeset v(xdut.xtime.xclk.xc6.1)={vdd*1}
.nodeset v(xdut.xtime.xclk.d6)={vdd*1.36763e-07}
.nodeset v(xdut.xtime.xclk.ramp7)={vdd*1}
.nodeset v(xdut.xtime.xclk.xc7.1)={vdd*1}
.nodeset v(xdut.xtime.xclk.d7)={vdd*1.36763e-07}
.nodeset v(xdut.xtime.xclk.ramp8)={vdd*1}
.nodeset v(xdut.xtime.xclk.xc8.1)={vdd*1}
.nodeset v(xdut.xtime.xclk.d8)={vdd*1.36763e-07}
.nodeset v(xdut.xtime.xclk.ramp9)={vdd*1}
.nodeset v(xdut.xtime.xclk.xc9.1)={vdd*1}
.nodeset v(xdut.xtime.xclk.d9)={vdd*1.06233e-07}
.nodeset v(xdut.xtime.xclk.d7b)={vdd*1}
.nodeset v(xdut.xtime.xclk.d8b)={vdd*1}
.nodeset v(xdut.xtime.xclk.n_p1)={vdd*1}
.nodeset v(xdut.xtime.xclk.x14.net1)={vdd*0.0407388}
.nodeset v(xdut.p1)={vdd*7.27402e-08}
.nodeset v(xdut.p1b)={vdd*1}
.nodeset v(xdut.xtime.xclk.n_p1e)={vdd*1}
.nodeset v(xdut.xtime.xclk.x17.net1)={vdd*0.0407388}
.nodeset v(xdut.p1e)={vdd*6.93416e-08}
.nodeset v(xdut.xtime.p1eb)={vdd*1}
.nodeset v(xdut.xtime.xclk.n_p2)={vdd*1}
.nodeset v(xdut.xtime.xclk.x20.net1)={vdd*1}
.nodeset v(xdut.p2b)={vdd*2.2146e-07}
.nodeset v(xdut.p2)={vdd*1}
.nodeset v(xdut.xtime.xclk.n_p2e)={vdd*1}
.nodeset v(xdut.xtime.xclk.x23.net1)={vdd*1}
.nodeset v(xdut.xtime.p2eb)={vdd*6.42354e-08}
.nodeset v(xdut.p2e)={vdd*1}
.nodeset v(xdut.xtime.xclk.n_wee)={vdd*1}
.nodeset v(xdut.xtime.xclk.x26.net2)={vdd*0.0406922}
.nodeset v(xdut.xtime.xclk.x26.net3)={vdd*1.11455e-08}
.nodeset v(xdut.xtime.weeb)={vdd*6.42653e-08}
.nodeset v(xdut.xtime.wee)={vdd*1}
.nodeset v(xdut.xtime.xclk.n_we)={vdd*1}
.nodeset v(xdut.xtime.xclk.x29.net2)={vdd*0.0406922}
.nodeset v(xdut.xtime.xclk.x29.net3)={vdd*1.11455e-08}
.nodeset v(xdut.xtime.web)={vdd*6.42653e-08}
.nodeset v(xdut.xtime.we)={vdd*1}
.nodeset v(xdut.xtime.xclk.n_rs)={vdd*1}
.nodeset v(xdut.xtime.xclk.x32.net2)={vdd*0.0406922}
.nodeset v(xdut.xtime.xclk.x32.net3)={vdd*1.11455e-08}
.nodeset v(xdut.rs)={vdd*5.09835e-08}
.nodeset v(xdut.xtime.xclk.n_rs_c)={vdd*1.08411e-07}
.nodeset v(xdut.rsb)={vdd*1}
.nodeset v(xdut.xtime.xclk.n_strobe)={vdd*1}
.nodeset v(xdut.xtime.xclk.x36.net1)={vdd*2.2105e-08}
.nodeset v(xdut.strobe)={vdd*5.69148e-08}
.nodeset v(xdut.xtime.xclk.n_seq)={vdd*1}
.nodeset v(xdut.xtime.seq_clk)={vdd*4.9467e-08}
.nodeset v(xdut.xtime.xseq.hold)={vdd*1}
.nodeset v(xdut.xtime.slot_0)={vdd*0}
.nodeset v(xdut.xtime.slot_1)={vdd*0}
.nodeset v(xdut.xtime.slot_2)={vdd*0}
.nodeset v(xdut.xtime.slot_3)={vdd*1}
.nodeset v(xdut.xtime.clear)={vdd*0}
.nodeset v(out_slot_0)={vdd*0}
.nodeset v(out_slot_1)={vdd*1}
.nodeset v(out_valid)={vdd*1}
.nodeset v(xdut.xtime.xdrv0.clear_b)={vdd*1}
.nodeset v(xdut.xtime.xdrv0.x2.net1)={vdd*1}
.nodeset v(xdut.xtime.xdrv0.x2.net2)={vdd*2.14159e-08}
.nodeset v(xdut.xtime.xdrv0.enable)={vdd*9.468e-08}
.nodeset v(xdut.xtime.xdrv0.g_p1)={vdd*1}
.nodeset v(xdut.xtime.xdrv0.x3.net1)={vdd*0.0406921}
.nodeset v(xdut.s0_p1)={vdd*5.66615e-08}
.nodeset v(xdut.xtime.xdrv0.x5.net1)={vdd*1.32565e-07}
.nodeset v(xdut.s0_p1b)={vdd*1}
.nodeset v(xdut.xtime.xdrv0.g_p1e)={vdd*1}
.nodeset v(xdut.xtime.xdrv0.x6.net1)={vdd*0.0406921}
.nodeset v(xdut.s0_p1e)={vdd*4.95614e-08}
.nodeset v(xdut.xtime.xdrv0.g_p2)={vdd*1}
.nodeset v(xdut.xtime.xdrv0.x8.net1)={vdd*2.21049e-08}
.nodeset v(xdut.s0_p2)={vdd*5.37838e-08}
.nodeset v(xdut.xtime.xdrv0.x10.net1)={vdd*1.32565e-07}
.nodeset v(xdut.s0_p2b)={vdd*1}
.nodeset v(xdut.xtime.xdrv0.g_p2e)={vdd*1}
.nodeset v(xdut.xtime.xdrv0.x11.net1)={vdd*2.21049e-08}
.nodeset v(xdut.s0_p2e)={vdd*4.95615e-08}
.nodeset v(xdut.xtime.xdrv0.g_we)={vdd*1}
.nodeset v(xdut.xtime.xdrv0.x13.net1)={vdd*2.21049e-08}
.nodeset v(xdut.s0_we)={vdd*5.52245e-08}
.nodeset v(xdut.xtime.xdrv0.x15.net1)={vdd*1.32565e-07}
.nodeset v(xdut.s0_web)={vdd*1}
.nodeset v(xdut.xtime.xdrv0.g_wee)={vdd*1}
.nodeset v(xdut.xtime.xdrv0.x16.net1)={vdd*2.21049e-08}
.nodeset v(xdut.s0_wee)={vdd*4.95615e-08}
.nodeset v(xdut.xtime.xdrv0.x18.net1)={vdd*1}
.nodeset v(xdut.s0_clr)={vdd*5.53113e-08}
.nodeset v(xdut.s0_clrb)={vdd*1}
.nodeset v(xdut.xtime.xdrv1.clear_b)={vdd*1}
.nodeset v(xdut.xtime.xdrv1.x2.net1)={vdd*1}
.nodeset v(xdut.xtime.xdrv1.x2.net2)={vdd*2.14159e-08}
.nodeset v(xdut.xtime.xdrv1.enable)={vdd*9.468e-08}
.nodeset v(xdut.xtime.xdrv1.g_p1)={vdd*1}
.nodeset v(xdut.xtime.xdrv1.x3.net1)={vdd*0.0406921}
.nodeset v(xdut.s1_p1)={vdd*5.66615e-08}
.nodeset v(xdut.xtime.xdrv1.x5.net1)={vdd*1.32565e-07}
.nodeset v(xdut.s1_p1b)={vdd*1}
.nodeset v(xdut.xtime.xdrv1.g_p1e)={vdd*1}
.nodeset v(xdut.xtime.xdrv1.x6.net1)={vdd*0.0406921}
.nodeset v(xdut.s1_p1e)={vdd*4.95614e-08}
.nodeset v(xdut.xtime.xdrv1.g_p2)={vdd*1}
.nodeset v(xdut.xtime.xdrv1.x8.net1)={vdd*2.21049e-08}
.nodeset v(xdut.s1_p2)={vdd*5.37838e-08}
.nodeset v(xdut.xtime.xdrv1.x10.net1)={vdd*1.32565e-07}
.nodeset v(xdut.s1_p2b)={vdd*1}
.nodeset v(xdut.xtime.xdrv1.g_p2e)={vdd*1}
.nodeset v(xdut.xtime.xdrv1.x11.net1)={vdd*2.21049e-08}
.nodeset v(xdut.s1_p2e)={vdd*4.95615e-08}
.nodeset v(xdut.xtime.xdrv1.g_we)={vdd*1}
.nodeset v(xdut.xtime.xdrv1.x13.net1)={vdd*2.21049e-08}
.nodeset v(xdut.s1_we)={vdd*5.54136e-08}
.nodeset v(xdut.xtime.xdrv1.x15.net1)={vdd*1.32565e-07}
.nodeset v(xdut.s1_web)={vdd*1}
.nodeset v(xdut.xtime.xdrv1.g_wee)={vdd*1}
.nodeset v(xdut.xtime.xdrv1.x16.net1)={vdd*2.21049e-08}
.nodeset v(xdut.s1_wee)={vdd*4.95615e-08}
.nodeset v(xdut.xtime.xdrv1.x18.net1)={vdd*1}
.nodeset v(xdut.s1_clr)={vdd*5.55005e-08}
.nodeset v(xdut.s1_clrb)={vdd*1}
.nodeset v(xdut.xtime.xdrv2.clear_b)={vdd*1}
.nodeset v(xdut.xtime.xdrv2.x2.net1)={vdd*1}
.nodeset v(xdut.xtime.xdrv2.x2.net2)={vdd*2.14159e-08}
.nodeset v(xdut.xtime.xdrv2.enable)={vdd*9.468e-08}
.nodeset v(xdut.xtime.xdrv2.g_p1)={vdd*1}
.nodeset v(xdut.xtime.xdrv2.x3.net1)={vdd*0.0406921}
.nodeset v(xdut.s2_p1)={vdd*5.66615e-08}
.nodeset v(xdut.xtime.xdrv2.x5.net1)={vdd*1.32565e-07}
.nodeset v(xdut.s2_p1b)={vdd*1}
.nodeset v(xdut.xtime.xdrv2.g_p1e)={vdd*1}
.nodeset v(xdut.xtime.xdrv2.x6.net1)={vdd*0.0406921}
.nodeset v(xdut.s2_p1e)={vdd*4.95614e-08}
.nodeset v(xdut.xtime.xdrv2.g_p2)={vdd*1}
.nodeset v(xdut.xtime.xdrv2.x8.net1)={vdd*2.21049e-08}
.nodeset v(xdut.s2_p2)={vdd*5.37838e-08}
.nodeset v(xdut.xtime.xdrv2.x10.net1)={vdd*1.32565e-07}
.nodeset v(xdut.s2_p2b)={vdd*1}
.nodeset v(xdut.xtime.xdrv2.g_p2e)={vdd*1}
.nodeset v(xdut.xtime.xdrv2.x11.net1)={vdd*2.21049e-08}
.nodeset v(xdut.s2_p2e)={vdd*4.95615e-08}
.nodeset v(xdut.xtime.xdrv2.g_we)={vdd*1}
.nodeset v(xdut.xtime.xdrv2.x13.net1)={vdd*2.21049e-08}
.nodeset v(xdut.s2_we)={vdd*5.52243e-08}
.nodeset v(xdut.xtime.xdrv2.x15.net1)={vdd*1.32565e-07}
.nodeset v(xdut.s2_web)={vdd*1}
.nodeset v(xdut.xtime.xdrv2.g_wee)={vdd*1}
.nodeset v(xdut.xtime.xdrv2.x16.net1)={vdd*2.21049e-08}
.nodeset v(xdut.s2_wee)={vdd*4.95615e-08}
.nodeset v(xdut.xtime.xdrv2.x18.net1)={vdd*1}
.nodeset v(xdut.s2_clr)={vdd*5.53112e-08}
.nodeset v(xdut.s2_clrb)={vdd*1}
.nodeset v(xdut.xtime.xdrv3.clear_b)={vdd*1}
.nodeset v(xdut.xtime.xdrv3.x2.net1)={vdd*2.54088e-07}
.nodeset v(xdut.xtime.xdrv3.x2.net2)={vdd*1.35058e-07}
.nodeset v(xdut.xtime.xdrv3.enable)={vdd*1}
.nodeset v(xdut.xtime.xdrv3.g_p1)={vdd*1}
.nodeset v(xdut.xtime.xdrv3.x3.net1)={vdd*0.857633}
.nodeset v(xdut.s3_p1)={vdd*5.66617e-08}
.nodeset v(xdut.xtime.xdrv3.x5.net1)={vdd*1.32565e-07}
.nodeset v(xdut.s3_p1b)={vdd*1}
.nodeset v(xdut.xtime.xdrv3.g_p1e)={vdd*1}
.nodeset v(xdut.xtime.xdrv3.x6.net1)={vdd*0.857633}
.nodeset v(xdut.s3_p1e)={vdd*4.95615e-08}
.nodeset v(xdut.xtime.xdrv3.g_p2)={vdd*3.58134e-07}
.nodeset v(xdut.xtime.xdrv3.x8.net1)={vdd*1.87341e-07}
.nodeset v(xdut.s3_p2)={vdd*1}
.nodeset v(xdut.xtime.xdrv3.x10.net1)={vdd*1}
.nodeset v(xdut.s3_p2b)={vdd*1.19078e-07}
.nodeset v(xdut.xtime.xdrv3.g_p2e)={vdd*3.15582e-07}
.nodeset v(xdut.xtime.xdrv3.x11.net1)={vdd*1.66065e-07}
.nodeset v(xdut.s3_p2e)={vdd*1}
.nodeset v(xdut.xtime.xdrv3.g_we)={vdd*3.58134e-07}
.nodeset v(xdut.xtime.xdrv3.x13.net1)={vdd*1.87341e-07}
.nodeset v(xdut.s3_we)={vdd*1}
.nodeset v(xdut.xtime.xdrv3.x15.net1)={vdd*1}
.nodeset v(xdut.s3_web)={vdd*1.42312e-07}
.nodeset v(xdut.xtime.xdrv3.g_wee)={vdd*3.15582e-07}
.nodeset v(xdut.xtime.xdrv3.x16.net1)={vdd*1.66065e-07}
.nodeset v(xdut.s3_wee)={vdd*1}
.nodeset v(xdut.xtime.xdrv3.x18.net1)={vdd*1}
.nodeset v(xdut.s3_clr)={vdd*5.53111e-08}
.nodeset v(xdut.s3_clrb)={vdd*1}
.nodeset v(xdut.xbq1.xcore.xdota.tail)={vdd*0.616902}
.nodeset v(xdut.xbq1.xcore.xdota.foldn)={vdd*0.609109}
.nodeset v(xdut.xbq1.dsp)={vdd*0.25}
.nodeset v(xdut.xbq1.xcore.xdota.foldp)={vdd*0.609109}
.nodeset v(xdut.xbq1.dsn)={vdd*0.25}
.nodeset v(xdut.xbq1.xcore.xdota.srcp)={vdd*0.820688}
.nodeset v(xdut.xbq1.xcore.xdota.srcn)={vdd*0.820688}
.nodeset v(xdut.xbq1.dop)={vdd*0.500347}
.nodeset v(xdut.xbq1.don)={vdd*0.500347}
.nodeset v(xdut.xbq1.xcore.dcm)={vdd*0.136235}
.nodeset v(xdut.xbq1.xcore.xdota.xc7.1)={vdd*0.500347}
.nodeset v(xdut.xbq1.xcore.xdota.xc8.1)={vdd*0.500347}
.nodeset v(xdut.xbq1.xcore.xdcmfb.xc1.1)={vdd*0.500347}
.nodeset v(xdut.xbq1.xcore.xdcmfb.xc2.1)={vdd*0.500347}
.nodeset v(xdut.xbq1.xcore.xdcmfb.tap1)={vdd*0.500347}
.nodeset v(xdut.xbq1.xcore.xdcmfb.xc3.1)={vdd*0.500347}
.nodeset v(xdut.xbq1.xcore.xdcmfb.bot1)={vdd*0.136235}
.nodeset v(xdut.xbq1.xcore.xdcmfb.tan1)={vdd*0.500347}
.nodeset v(xdut.xbq1.xcore.xdcmfb.xc4.1)={vdd*0.500347}
.nodeset v(xdut.xbq1.xcore.xdcmfb.tap2)={vdd*0.5}
.nodeset v(xdut.xbq1.xcore.xdcmfb.xc5.1)={vdd*0.5}
.nodeset v(xdut.xbq1.xcore.xdcmfb.bot2)={vdd*0.3073}
.nodeset v(xdut.xbq1.xcore.xdcmfb.tan2)={vdd*0.5}
.nodeset v(xdut.xbq1.xcore.xdcmfb.xc6.1)={vdd*0.5}
.nodeset v(xdut.xbq1.xcore.xbota.tail)={vdd*0.616888}
.nodeset v(xdut.xbq1.xcore.xbota.foldn)={vdd*0.609093}
.nodeset v(xdut.xbq1.bsp)={vdd*0.25}
.nodeset v(xdut.xbq1.xcore.xbota.foldp)={vdd*0.609093}
.nodeset v(xdut.xbq1.bsn)={vdd*0.25}
.nodeset v(xdut.xbq1.xcore.xbota.srcp)={vdd*0.820688}
.nodeset v(xdut.xbq1.xcore.xbota.srcn)={vdd*0.820688}
.nodeset v(xdut.b1p)={vdd*0.500347}
.nodeset v(xdut.b1n)={vdd*0.500347}
.nodeset v(xdut.xbq1.xcore.bcm)={vdd*0.136238}
.nodeset v(xdut.xbq1.xcore.xbota.xc7.1)={vdd*0.500347}
.nodeset v(xdut.xbq1.xcore.xbota.xc8.1)={vdd*0.500347}
.nodeset v(xdut.xbq1.xcore.xbcmfb.xc1.1)={vdd*0.500347}
.nodeset v(xdut.xbq1.xcore.xbcmfb.xc2.1)={vdd*0.500347}
.nodeset v(xdut.xbq1.xcore.xbcmfb.tap1)={vdd*0.500347}
.nodeset v(xdut.xbq1.xcore.xbcmfb.xc3.1)={vdd*0.500347}
.nodeset v(xdut.xbq1.xcore.xbcmfb.bot1)={vdd*0.136238}
.nodeset v(xdut.xbq1.xcore.xbcmfb.tan1)={vdd*0.500347}
.nodeset v(xdut.xbq1.xcore.xbcmfb.xc4.1)={vdd*0.500347}
.nodeset v(xdut.xbq1.xcore.xbcmfb.tap2)={vdd*0.5}
.nodeset v(xdut.xbq1.xcore.xbcmfb.xc5.1)={vdd*0.5}
.nodeset v(xdut.xbq1.xcore.xbcmfb.bot2)={vdd*0.3073}
.nodeset v(xdut.xbq1.xcore.xbcmfb.tan2)={vdd*0.5}
.nodeset v(xdut.xbq1.xcore.xbcmfb.xc6.1)={vdd*0.5}
.nodeset v(xdut.xbq1.xs0.xbp1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xbp2.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xbp3.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xbp4.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xbp5.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xbp6.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xbp7.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xbp8.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xbp9.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xbp10.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xbp11.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xbp12.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xbn1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xbn2.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xbn3.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xbn4.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xbn5.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xbn6.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xbn7.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xbn8.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xbn9.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xbn10.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xbn11.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xbn12.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xdp1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xdp2.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xdp3.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xdp4.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xdp5.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xdp6.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xdp7.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xdp8.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xdp9.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xdp10.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xdp11.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xdp12.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xdn1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xdn2.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xdn3.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xdn4.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xdn5.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xdn6.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xdn7.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xdn8.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xdn9.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xdn10.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xdn11.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xdn12.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xup1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xupr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xun1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xunr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xap1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xapr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xan1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xanr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xjpr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xjnr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xfpr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs0.xfnr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xbp1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xbp2.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xbp3.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xbp4.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xbp5.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xbp6.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xbp7.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xbp8.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xbp9.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xbp10.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xbp11.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xbp12.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xbn1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xbn2.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xbn3.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xbn4.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xbn5.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xbn6.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xbn7.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xbn8.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xbn9.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xbn10.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xbn11.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xbn12.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xdp1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xdp2.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xdp3.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xdp4.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xdp5.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xdp6.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xdp7.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xdp8.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xdp9.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xdp10.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xdp11.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xdp12.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xdn1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xdn2.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xdn3.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xdn4.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xdn5.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xdn6.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xdn7.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xdn8.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xdn9.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xdn10.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xdn11.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xdn12.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xup1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xup2.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xup3.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xup4.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xup5.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xup6.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xup7.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xup8.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xup9.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xupr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xun1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xun2.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xun3.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xun4.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xun5.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xun6.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xun7.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xun8.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xun9.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xunr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xap1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xap2.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xap3.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xap4.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xap5.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xap6.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xap7.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xap8.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xap9.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xapr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xan1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xan2.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xan3.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xan4.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xan5.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xan6.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xan7.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xan8.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xan9.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xanr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xjpr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xjnr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xfpr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs1.xfnr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xbp1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xbp2.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xbp3.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xbp4.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xbp5.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xbp6.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xbn1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xbn2.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xbn3.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xbn4.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xbn5.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xbn6.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xdp1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xdp2.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xdp3.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xdp4.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xdp5.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xdp6.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xdn1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xdn2.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xdn3.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xdn4.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xdn5.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xdn6.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xup1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xup2.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xup3.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xup4.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xup5.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xup6.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xup7.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xup8.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xup9.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xup10.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xupr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xun1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xun2.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xun3.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xun4.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xun5.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xun6.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xun7.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xun8.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xun9.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xun10.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xunr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xap1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xap2.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xap3.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xap4.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xap5.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xap6.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xap7.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xap8.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xap9.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xap10.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xap11.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xapr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xan1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xan2.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xan3.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xan4.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xan5.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xan6.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xan7.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xan8.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xan9.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xan10.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xan11.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xanr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xjpr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xjnr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xfp1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xfpr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xfn1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs2.xfnr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xbp1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xbp2.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xbp3.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xbp4.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xbp5.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xbp6.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xbp7.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xbp8.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xbp9.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xbp10.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xbp11.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xbp12.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xbn1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xbn2.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xbn3.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xbn4.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xbn5.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xbn6.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xbn7.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xbn8.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xbn9.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xbn10.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xbn11.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xbn12.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xdp1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xdp2.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xdp3.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xdp4.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xdp5.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xdp6.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xdp7.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xdp8.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xdp9.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xdp10.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xdp11.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xdp12.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xdn1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xdn2.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xdn3.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xdn4.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xdn5.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xdn6.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xdn7.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xdn8.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xdn9.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xdn10.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xdn11.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xdn12.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xup1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xup2.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xup3.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xup4.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xup5.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xup6.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xup7.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xup8.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xup9.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xupr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xun1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xun2.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xun3.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xun4.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xun5.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xun6.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xun7.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xun8.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xun9.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xunr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xap1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xap2.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xap3.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xap4.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xap5.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xap6.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xap7.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xap8.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xap9.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xapr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xan1.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xan2.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xan3.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xan4.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xan5.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xan6.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xan7.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xan8.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xan9.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xanr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xjpr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xjnr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xfpr.1)={vdd*0.25}
.nodeset v(xdut.xbq1.xs3.xfnr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xcore.xdota.tail)={vdd*0.616897}
.nodeset v(xdut.xbq2.xcore.xdota.foldn)={vdd*0.609104}
.nodeset v(xdut.xbq2.dsp)={vdd*0.25}
.nodeset v(xdut.xbq2.xcore.xdota.foldp)={vdd*0.609104}
.nodeset v(xdut.xbq2.dsn)={vdd*0.25}
.nodeset v(xdut.xbq2.xcore.xdota.srcp)={vdd*0.820689}
.nodeset v(xdut.xbq2.xcore.xdota.srcn)={vdd*0.820689}
.nodeset v(xdut.xbq2.dop)={vdd*0.500694}
.nodeset v(xdut.xbq2.don)={vdd*0.500694}
.nodeset v(xdut.xbq2.xcore.dcm)={vdd*0.136236}
.nodeset v(xdut.xbq2.xcore.xdota.xc7.1)={vdd*0.500694}
.nodeset v(xdut.xbq2.xcore.xdota.xc8.1)={vdd*0.500694}
.nodeset v(xdut.xbq2.xcore.xdcmfb.xc1.1)={vdd*0.500694}
.nodeset v(xdut.xbq2.xcore.xdcmfb.xc2.1)={vdd*0.500694}
.nodeset v(xdut.xbq2.xcore.xdcmfb.tap1)={vdd*0.500694}
.nodeset v(xdut.xbq2.xcore.xdcmfb.xc3.1)={vdd*0.500694}
.nodeset v(xdut.xbq2.xcore.xdcmfb.bot1)={vdd*0.136236}
.nodeset v(xdut.xbq2.xcore.xdcmfb.tan1)={vdd*0.500694}
.nodeset v(xdut.xbq2.xcore.xdcmfb.xc4.1)={vdd*0.500694}
.nodeset v(xdut.xbq2.xcore.xdcmfb.tap2)={vdd*0.5}
.nodeset v(xdut.xbq2.xcore.xdcmfb.xc5.1)={vdd*0.5}
.nodeset v(xdut.xbq2.xcore.xdcmfb.bot2)={vdd*0.3073}
.nodeset v(xdut.xbq2.xcore.xdcmfb.tan2)={vdd*0.5}
.nodeset v(xdut.xbq2.xcore.xdcmfb.xc6.1)={vdd*0.5}
.nodeset v(xdut.xbq2.xcore.xbota.tail)={vdd*0.61691}
.nodeset v(xdut.xbq2.xcore.xbota.foldn)={vdd*0.609118}
.nodeset v(xdut.xbq2.bsp)={vdd*0.25}
.nodeset v(xdut.xbq2.xcore.xbota.foldp)={vdd*0.609118}
.nodeset v(xdut.xbq2.bsn)={vdd*0.25}
.nodeset v(xdut.xbq2.xcore.xbota.srcp)={vdd*0.820688}
.nodeset v(xdut.xbq2.xcore.xbota.srcn)={vdd*0.820688}
.nodeset v(xdut.b2p)={vdd*0.500347}
.nodeset v(xdut.b2n)={vdd*0.500347}
.nodeset v(xdut.xbq2.xcore.bcm)={vdd*0.136233}
.nodeset v(xdut.xbq2.xcore.xbota.xc7.1)={vdd*0.500347}
.nodeset v(xdut.xbq2.xcore.xbota.xc8.1)={vdd*0.500347}
.nodeset v(xdut.xbq2.xcore.xbcmfb.xc1.1)={vdd*0.500347}
.nodeset v(xdut.xbq2.xcore.xbcmfb.xc2.1)={vdd*0.500347}
.nodeset v(xdut.xbq2.xcore.xbcmfb.tap1)={vdd*0.500347}
.nodeset v(xdut.xbq2.xcore.xbcmfb.xc3.1)={vdd*0.500347}
.nodeset v(xdut.xbq2.xcore.xbcmfb.bot1)={vdd*0.136233}
.nodeset v(xdut.xbq2.xcore.xbcmfb.tan1)={vdd*0.500347}
.nodeset v(xdut.xbq2.xcore.xbcmfb.xc4.1)={vdd*0.500347}
.nodeset v(xdut.xbq2.xcore.xbcmfb.tap2)={vdd*0.5}
.nodeset v(xdut.xbq2.xcore.xbcmfb.xc5.1)={vdd*0.5}
.nodeset v(xdut.xbq2.xcore.xbcmfb.bot2)={vdd*0.3073}
.nodeset v(xdut.xbq2.xcore.xbcmfb.tan2)={vdd*0.5}
.nodeset v(xdut.xbq2.xcore.xbcmfb.xc6.1)={vdd*0.5}
.nodeset v(xdut.xbq2.xs0.xbp1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xbp2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xbp3.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xbp4.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xbp5.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xbp6.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xbp7.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xbp8.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xbp9.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xbp10.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xbp11.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xbp12.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xbn1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xbn2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xbn3.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xbn4.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xbn5.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xbn6.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xbn7.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xbn8.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xbn9.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xbn10.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xbn11.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xbn12.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xdp1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xdp2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xdp3.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xdp4.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xdp5.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xdp6.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xdp7.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xdp8.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xdp9.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xdp10.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xdp11.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xdp12.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xdn1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xdn2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xdn3.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xdn4.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xdn5.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xdn6.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xdn7.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xdn8.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xdn9.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xdn10.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xdn11.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xdn12.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xup1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xup2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xupr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xun1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xun2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xunr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xap1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xap2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xapr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xan1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xan2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xanr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xjp1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xjpr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xjn1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xjnr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xfpr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs0.xfnr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xbp1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xbp2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xbp3.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xbp4.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xbp5.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xbp6.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xbp7.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xbp8.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xbp9.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xbp10.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xbp11.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xbp12.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xbn1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xbn2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xbn3.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xbn4.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xbn5.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xbn6.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xbn7.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xbn8.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xbn9.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xbn10.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xbn11.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xbn12.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xdp1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xdp2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xdp3.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xdp4.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xdp5.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xdp6.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xdp7.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xdp8.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xdp9.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xdp10.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xdp11.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xdp12.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xdn1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xdn2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xdn3.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xdn4.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xdn5.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xdn6.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xdn7.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xdn8.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xdn9.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xdn10.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xdn11.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xdn12.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xup1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xup2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xup3.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xup4.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xup5.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xup6.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xup7.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xup8.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xup9.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xupr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xun1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xun2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xun3.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xun4.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xun5.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xun6.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xun7.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xun8.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xun9.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xunr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xap1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xap2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xap3.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xap4.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xap5.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xap6.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xap7.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xap8.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xap9.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xap10.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xapr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xan1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xan2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xan3.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xan4.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xan5.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xan6.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xan7.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xan8.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xan9.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xan10.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xanr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xjp1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xjpr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xjn1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xjnr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xfpr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs1.xfnr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xbp1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xbp2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xbp3.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xbp4.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xbp5.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xbp6.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xbn1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xbn2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xbn3.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xbn4.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xbn5.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xbn6.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xdp1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xdp2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xdp3.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xdp4.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xdp5.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xdp6.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xdn1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xdn2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xdn3.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xdn4.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xdn5.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xdn6.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xup1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xup2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xup3.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xup4.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xup5.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xup6.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xup7.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xup8.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xup9.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xup10.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xup11.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xupr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xun1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xun2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xun3.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xun4.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xun5.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xun6.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xun7.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xun8.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xun9.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xun10.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xun11.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xunr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xap1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xap2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xap3.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xap4.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xap5.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xap6.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xap7.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xap8.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xap9.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xap10.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xap11.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xap12.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xapr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xan1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xan2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xan3.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xan4.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xan5.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xan6.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xan7.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xan8.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xan9.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xan10.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xan11.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xan12.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xanr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xjpr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xjnr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xfp1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xfpr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xfn1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs2.xfnr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xbp1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xbp2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xbp3.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xbp4.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xbp5.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xbp6.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xbp7.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xbp8.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xbp9.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xbp10.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xbp11.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xbp12.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xbn1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xbn2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xbn3.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xbn4.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xbn5.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xbn6.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xbn7.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xbn8.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xbn9.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xbn10.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xbn11.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xbn12.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xdp1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xdp2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xdp3.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xdp4.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xdp5.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xdp6.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xdp7.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xdp8.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xdp9.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xdp10.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xdp11.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xdp12.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xdn1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xdn2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xdn3.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xdn4.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xdn5.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xdn6.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xdn7.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xdn8.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xdn9.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xdn10.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xdn11.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xdn12.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xup1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xup2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xup3.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xup4.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xup5.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xup6.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xup7.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xup8.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xup9.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xupr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xun1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xun2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xun3.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xun4.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xun5.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xun6.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xun7.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xun8.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xun9.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xunr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xap1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xap2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xap3.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xap4.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xap5.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xap6.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xap7.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xap8.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xap9.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xap10.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xapr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xan1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xan2.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xan3.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xan4.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xan5.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xan6.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xan7.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xan8.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xan9.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xan10.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xanr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xjp1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xjpr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xjn1.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xjnr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xfpr.1)={vdd*0.25}
.nodeset v(xdut.xbq2.xs3.xfnr.1)={vdd*0.25}
.nodeset v(xdut.xcmp.strobeb)={vdd*1}
.nodeset v(xdut.xcmp.tail)={vdd*0.594167}
.nodeset v(xdut.xcmp.xa)={vdd*4.40181e-08}
.nodeset v(xdut.xcmp.xb)={vdd*4.40181e-08}
.nodeset v(xdut.xcmp.oa)={vdd*1.91125e-08}
.nodeset v(xdut.xcmp.ob)={vdd*1.95898e-08}
.nodeset v(xdut.xcmp.x2.net1)={vdd*1}
.nodeset v(xdut.xcmp.x3.net1)={vdd*1}
.nodeset v(xdut.xsign.sump)={vdd*0.25}
.nodeset v(xdut.xsign.xcs1a.1)={vdd*0.25}
.nodeset v(xdut.xsign.samplep)={vdd*0.500347}
.nodeset v(xdut.xsign.xcs1b.1)={vdd*0.25}
.nodeset v(xdut.xsign.sumn)={vdd*0.25}
.nodeset v(xdut.xsign.xcs2a.1)={vdd*0.25}
.nodeset v(xdut.xsign.samplen)={vdd*0.500347}
.nodeset v(xdut.xsign.xcs2b.1)={vdd*0.25}
.nodeset v(xdut.xsign.xg1.net4)={vdd*1}
.nodeset v(xdut.xsign.xg1.net2)={vdd*2.14159e-08}
.nodeset v(xdut.xsign.straight)={vdd*4.93929e-08}
.nodeset v(xdut.xsign.xg2.net4)={vdd*1}
.nodeset v(xdut.xsign.xg2.net2)={vdd*0.040168}
.nodeset v(xdut.xsign.crossed)={vdd*4.93929e-08}
.nodeset v(xdut.xsign.virtp)={vdd*0.25}
.nodeset v(xdut.xsign.virtn)={vdd*0.25}
.nodeset v(xdut.xsign.xcf1a.1)={vdd*0.25}
.nodeset v(rectn)={vdd*0.999992}
.nodeset v(xdut.xsign.xcf1b.1)={vdd*0.25}
.nodeset v(xdut.xsign.xcf2a.1)={vdd*0.25}
.nodeset v(rectp)={vdd*0.999992}
.nodeset v(xdut.xsign.xcf2b.1)={vdd*0.25}
.nodeset v(xdut.xsign.xa.tail)={vdd*0.616938}
.nodeset v(xdut.xsign.xa.foldn)={vdd*0.609149}
.nodeset v(xdut.xsign.xa.foldp)={vdd*0.609149}
.nodeset v(xdut.xsign.xa.srcp)={vdd*0.999992}
.nodeset v(xdut.xsign.xa.srcn)={vdd*0.999992}
.nodeset v(xdut.xsign.cmfb)={vdd*0.136237}
.nodeset v(xdut.xsign.xa.xc7.1)={vdd*0.999992}
.nodeset v(xdut.xsign.xa.xc8.1)={vdd*0.999992}
.nodeset v(xdut.xsign.xcm.xc1.1)={vdd*0.999992}
.nodeset v(xdut.xsign.xcm.xc2.1)={vdd*0.999992}
.nodeset v(xdut.xsign.xcm.tap1)={vdd*0.999992}
.nodeset v(xdut.xsign.xcm.xc3.1)={vdd*0.999992}
.nodeset v(xdut.xsign.xcm.bot1)={vdd*0.136238}
.nodeset v(xdut.xsign.xcm.tan1)={vdd*0.999992}
.nodeset v(xdut.xsign.xcm.xc4.1)={vdd*0.999992}
.nodeset v(xdut.xsign.xcm.tap2)={vdd*0.5}
.nodeset v(xdut.xsign.xcm.xc5.1)={vdd*0.5}
.nodeset v(xdut.xsign.xcm.bot2)={vdd*0.3073}
.nodeset v(xdut.xsign.xcm.tan2)={vdd*0.5}
.nodeset v(xdut.xsign.xcm.xc6.1)={vdd*0.5}
.nodeset v(xcrp.1)={vdd*0.999992}
.nodeset v(xcrn.1)={vdd*0.999992}
