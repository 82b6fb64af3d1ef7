* ----------------------------------------------------------------------------
* frontend.inc    Whole front end with its bench sources
* ----------------------------------------------------------------------------

.include ../spice/slot_arrays.spice
.include ../spice/biquad.spice
.include ../spice/sign_stage.spice
.include ../spice/hunvox.spice
.include slot_seq_preset.inc
.include sources.inc
.include nodeset.inc

* The summing nodes have no DC path, as nothing ties them between slots, so
* the operating point takes them from vcmi's level and the slots' switched
* capacitors then set their common mode in the transient
.ic v(xdut.xbq1.dsp)={vdd/4} v(xdut.xbq1.dsn)={vdd/4} v(xdut.xbq1.bsp)={vdd/4} v(xdut.xbq1.bsn)={vdd/4}
.ic v(xdut.xbq2.dsp)={vdd/4} v(xdut.xbq2.dsn)={vdd/4} v(xdut.xbq2.bsp)={vdd/4} v(xdut.xbq2.bsn)={vdd/4}

Xdut vdd 0 clk rst_n vinp vinn rectp rectn out_slot_0 out_slot_1 out_valid hunvox

* next stage: the low-pass section's sampling capacitors and logic inputs
XCrp rectp 0 cap_cmim w=25.77u l=25.77u
XCrn rectn 0 cap_cmim w=25.77u l=25.77u
XCs0 out_slot_0 0 cparasitic C=10f
XCs1 out_slot_1 0 cparasitic C=10f
XCv  out_valid  0 cparasitic C=10f

* ----------------------------------------------------------------------------
* Run check
* ----------------------------------------------------------------------------

* Event monitors of the sequencer and the rectifier latch, written by eprvcd
* for scripts/runcheck.tcl
Amon [xdut.xtime.seq_clk rst_n xdut.xtime.slot_0 xdut.xtime.slot_1 xdut.xtime.slot_2
+     xdut.xtime.slot_3 xdut.xtime.clear xdut.strobe xdut.q xdut.qb]
+    [mon_seq_clk mon_rst_n mon_slot_0 mon_slot_1 mon_slot_2 mon_slot_3 mon_clear
+     mon_strobe mon_q mon_qb] monitor
.model monitor adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
