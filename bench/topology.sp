* topology: DC gain of biquad 1 from its input and from each OTA's offset
* ----------------------------------------------------------------------------
* topology.sp    Zero at DC and ratio-free offset gain on transistors
* ----------------------------------------------------------------------------

.include block.inc
.include ../build/preset/topology.ic

* an unfitted lead-in of lead periods, then four segments of seg periods:
* none, D-OTA offset, B-OTA offset, input step
.param lead=48 seg=48 offset=1m dc_volts=0.2
.param first={lead*period + 0.5*period} dc_at={first + 3*seg*period}

* ----------------------------------------------------------------------------
* Input offsets
* ----------------------------------------------------------------------------

* Biquad 1's extraction is flat, so no source can be placed in series with
* an OTA's input from the deck. Each offset is applied instead as the change
* of the positive input device's current that the offset at its gate would
* cause: two copies of that device see its drain, source and body, one with
* the gate at the summing node and one with the gate moved down by the
* offset, and their difference is added from tail to foldn. The net names
* are those of the schematic, so the same lines serve with --schematic.
.subckt input_offset sum fold tail shift
Egate      gate       0 sum   0     1
Eshifted   shifted    0 sum   shift 1
Edrain     drain      0 fold  0     1
Esource    source     0 tail  0     1
Vplain     source     plain   0
Vmoved     source     moved   0
* copy of ota_fc's input device
XMplain drain gate    plain plain sg13_lv_pmos w=64u l=1u ng=8 m=1 ad=12.16p as=14.56p pd=67.04u ps=83.64u
XMmoved drain shifted moved moved sg13_lv_pmos w=64u l=1u ng=8 m=1 ad=12.16p as=14.56p pd=67.04u ps=83.64u
Fmoved tail fold Vmoved 1
Fplain fold tail Vplain 1
.ends

Vdos dos 0 PWL(0 0 {first + seg*period} 0 {first + seg*period + 10n} {offset}
+ {first + 2*seg*period} {offset} {first + 2*seg*period + 10n} 0)
Vbos bos 0 PWL(0 0 {first + 2*seg*period} 0 {first + 2*seg*period + 10n} {offset}
+ {first + 3*seg*period} {offset} {first + 3*seg*period + 10n} 0)
Xdos xdut.xbq1.dsp xdut.xbq1.xcore.xdota.foldn xdut.xbq1.xcore.xdota.tail dos input_offset
Xbos xdut.xbq1.bsp xdut.xbq1.xcore.xbota.foldn xdut.xbq1.xcore.xbota.tail bos input_offset

.save v(b1p) v(b1n) v(xdut.xbq1.dsp) v(xdut.xbq1.dsn) v(xdut.xbq1.bsp) v(xdut.xbq1.bsn)
* Maximum step 0.1 us: at the block deck's 0.5 us, channel 1's output
* wandered by tens of uV late in its windows at ff_hot, and its slow ring
* magnifies that about 60 times in the fitted level.
.tran 0.1u {first + 4*seg*period}

* ngspice -b runs the netlist's analysis again after the control section,
* so the section ends with quit.
.control
run
rusage all
let out = v(b1p) - v(b1n)
wrdata topology.txt out

* summing-node common modes, to show the lead-in settled
let dcm = (v(xdut.xbq1.dsp) + v(xdut.xbq1.dsn))/2
let bcm = (v(xdut.xbq1.bsp) + v(xdut.xbq1.bsn))/2
wrdata topology_cm.txt dcm bcm
quit 0
.endc
.end
