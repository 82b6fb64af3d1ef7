* ringdown: channel 12's first biquad released from a preset state
* ----------------------------------------------------------------------------
* ringdown.sp    Resonance of channel 12 from a ring-down
* ----------------------------------------------------------------------------

.include block.inc
.include ../build/preset/ringdown.ic

* channel 12 released from its full-scale state, no input, 100 master periods
.param periods=100 level=0.5

.save v(b1p) v(b1n)
.tran 0.5u {periods*period}

* ngspice -b runs the netlist's analysis again after the control section,
* so the section ends with quit.
.control
run
rusage all
let out = v(b1p) - v(b1n)
wrdata ringdown.txt out
quit 0
.endc
.end
