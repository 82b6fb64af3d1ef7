* ringdown: channel 12's first biquad released from a preset state
* ----------------------------------------------------------------------------
* ringdown.sp    Resonance of channel 12 from a ring-down
* ----------------------------------------------------------------------------

.include block.inc
.include ../build/preset/ringdown.ic

* ota b of channel 12 preset at 0.3 V, no input, 100 master periods
.param periods=100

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
