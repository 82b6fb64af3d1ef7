* topology: DC gain of biquad 1 from its input and from each OTA's offset
* ----------------------------------------------------------------------------
* topology.sp    Zero at DC and ratio-free offset gain on transistors
* ----------------------------------------------------------------------------

* This copy of the biquad core puts a source in series with the positive
* input of each OTA. It comes before block.inc, so ngspice keeps it and
* ignores the product's own definition (with a warning).
.subckt biquad_core dsp dsn dop don bsp bsn bop bon vcmo vcmi vbp vbpc vbnc vbn
+ rs rsb p1 p1b p2 p2b vdd vss
Vdos dsp dsp_ota PWL(0 0 {seg*period + 0.5*period} 0 {seg*period + 0.5*period + 10n} {offset}
+ {2*seg*period + 0.5*period} {offset} {2*seg*period + 0.5*period + 10n} 0)
Vbos bsp bsp_ota PWL(0 0 {2*seg*period + 0.5*period} 0 {2*seg*period + 0.5*period + 10n} {offset}
+ {3*seg*period + 0.5*period} {offset} {3*seg*period + 0.5*period + 10n} 0)
Xdota  dsp_ota dsn dop don dcm vbp vbpc vbnc vbn vdd vss ota_fc
Xdcmfb dop don dcm vcmo vbn p1 p1b p2 p2b vdd vss cmfb_sc
Xbota  bsp_ota bsn bop bon bcm vbp vbpc vbnc vbn vdd vss ota_fc
Xbcmfb bop bon bcm vcmo vbn p1 p1b p2 p2b vdd vss cmfb_sc
Xdrso dop don rs rsb vdd vss sw_tg
Xdrsp dsp vcmi rs vss sw_n
Xdrsn dsn vcmi rs vss sw_n
Xbrso bop bon rs rsb vdd vss sw_tg
Xbrsp bsp vcmi rs vss sw_n
Xbrsn bsn vcmi rs vss sw_n
XWdsp dsp vss cparasitic C=60f
XWdsn dsn vss cparasitic C=60f
XWdop dop vss cparasitic C=60f
XWdon don vss cparasitic C=60f
XWbsp bsp vss cparasitic C=60f
XWbsn bsn vss cparasitic C=60f
XWbop bop vss cparasitic C=80f
XWbon bon vss cparasitic C=80f
.ends

.include block.inc
.include ../build/preset/topology.ic

* four segments of seg periods: none, D-OTA offset, B-OTA offset, input step
.param seg=24 offset=1m dc_volts=0.2 dc_at={3*seg*period + 0.5*period}

.save v(b1p) v(b1n)
.tran 0.5u {4*seg*period + 0.5*period}

* ngspice -b runs the netlist's analysis again after the control section,
* so the section ends with quit.
.control
run
rusage all
let out = v(b1p) - v(b1n)
wrdata topology.txt out
quit 0
.endc
.end
