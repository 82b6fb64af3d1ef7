* power: whole circuit on a tone
* ----------------------------------------------------------------------------
* power.sp    Supply power of the whole circuit
* ----------------------------------------------------------------------------

.include frontend.inc
.include ../build/preset/whole/power.ic
.include saves.inc

.save i(Vdd) v(vdd)
.tran 0.1u {6*period}

* A frame serves every slot once. The one from the third period is taken,
* because the first period draws 10% less current and the second 0.6% less
* while the common mode recovers from the start. In a run of 8 periods the
* frame of periods 3 to 6 came within 0.04% of periods 5 to 8.
.control
* trtol 1, because at 7 the solver let the rectifier latch jump to its
* other state within one step at some clock edges
set xtrtol=1
run
.include checks.inc
meas tran supply_a avg i(Vdd) from=47.9846u to=143.9539u
let power_uw = -supply_a*v(vdd)[0]*1e6
print power_uw
.endc
.end
