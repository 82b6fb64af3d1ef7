* memory: channel 12's full-scale sample in channel 23's next sample
* ----------------------------------------------------------------------------
* memory.sp    Inter-slot memory, overload and least summing-node voltage
* ----------------------------------------------------------------------------

.include frontend.inc
.include ../build/preset/whole/memory.ic
.include saves.inc

* Channel 12 preset at level, channel 23 at zero, no input. The co-simulated
* sequencer runs once a process, so scripts/post.tcl memory runs this deck
* again at -0.5, 1 and -1 with level set at its end.
.param level=0.5 tone_volts=0

.save v(xdut.xbq1.dsp) v(xdut.xbq1.dsn) v(xdut.xbq1.bsp) v(xdut.xbq1.bsn)
+     v(xdut.xbq2.dsp) v(xdut.xbq2.dsn) v(xdut.xbq2.bsp) v(xdut.xbq2.bsn)
.tran 0.1u {3.5*period}

* Channel 23's four OTA outputs late in p2 of its period, as differences
* formed before meas prints them to seven digits, and the least summing-node
* voltage over that period, read from the log by the post
.control
* trtol 1, because at 7 the solver let the rectifier latch jump to its
* other state within one step at some clock edges
set xtrtol=1
run
.include checks.inc
meas tran ota_b_end find ota_b at=83.4731u
meas tran ota_d_end find ota_d at=83.4731u
meas tran ota_a_end find ota_a at=83.4731u
meas tran ota_c_end find ota_c at=83.4731u
meas tran l1 min v(xdut.xbq1.dsp) from=59.9808u to=83.9731u
meas tran l2 min v(xdut.xbq1.dsn) from=59.9808u to=83.9731u
meas tran l3 min v(xdut.xbq1.bsp) from=59.9808u to=83.9731u
meas tran l4 min v(xdut.xbq1.bsn) from=59.9808u to=83.9731u
meas tran l5 min v(xdut.xbq2.dsp) from=59.9808u to=83.9731u
meas tran l6 min v(xdut.xbq2.dsn) from=59.9808u to=83.9731u
meas tran l7 min v(xdut.xbq2.bsp) from=59.9808u to=83.9731u
meas tran l8 min v(xdut.xbq2.bsn) from=59.9808u to=83.9731u
.endc
.end
