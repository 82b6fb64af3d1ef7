* settle: switched nodes at the slot change from channel 12 to channel 23
* ----------------------------------------------------------------------------
* settle.sp    In-circuit settling of plates and outputs
* ----------------------------------------------------------------------------

.include frontend.inc
.include ../build/preset/whole/settle.ic
.include saves.inc

* channel 12 and channel 23 preset at opposite full-scale states, no input
.param level=0.5 tone_volts=0

.save v(xdut.p1) v(xdut.p2) v(xdut.xtime.we)
+     v(xdut.xbq1.xs2.upl) v(xdut.xbq1.xs2.unl) v(xdut.xbq1.xs2.apl) v(xdut.xbq1.xs2.anl)
+     v(xdut.xbq1.xs2.fpl) v(xdut.xbq1.xs2.fnl) v(xdut.xbq2.xs2.upl) v(xdut.xbq2.xs2.unl)
+     v(xdut.xbq2.xs2.apl) v(xdut.xbq2.xs2.anl) v(xdut.xbq2.xs2.jpl) v(xdut.xbq2.xs2.jnl)
+     v(xdut.xbq2.xs2.fpl) v(xdut.xbq2.xs2.fnl)
.tran 50n {3.5*period + 0.5u} 0 50n

.control
* trtol 1, because at 7 the solver let the rectifier latch jump to its
* other state within one step at some clock edges
set xtrtol=1
run
.include checks.inc
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let we = v(xdut.xtime.we)
let ota_a = v(xdut.xbq1.dop) - v(xdut.xbq1.don)
let ota_b = v(xdut.b1p) - v(xdut.b1n)
let ota_c = v(xdut.xbq2.dop) - v(xdut.xbq2.don)
let ota_d = v(xdut.b2p) - v(xdut.b2n)
let u1 = v(xdut.xbq1.xs2.upl) - v(xdut.xbq1.xs2.unl)
let a1 = v(xdut.xbq1.xs2.apl) - v(xdut.xbq1.xs2.anl)
let f1 = v(xdut.xbq1.xs2.fpl) - v(xdut.xbq1.xs2.fnl)
let u2 = v(xdut.xbq2.xs2.upl) - v(xdut.xbq2.xs2.unl)
let a2 = v(xdut.xbq2.xs2.apl) - v(xdut.xbq2.xs2.anl)
let j2 = v(xdut.xbq2.xs2.jpl) - v(xdut.xbq2.xs2.jnl)
let f2 = v(xdut.xbq2.xs2.fpl) - v(xdut.xbq2.xs2.fnl)
wrdata settle.txt p1 p2 we ota_a ota_b ota_c ota_d u1 a1 f1 u2 a2 j2 f2
.endc
.end
