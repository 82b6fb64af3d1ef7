* power: whole circuit on a tone
* ----------------------------------------------------------------------------
* power.sp    Supply power of the whole circuit
* ----------------------------------------------------------------------------

.include frontend.inc
.include ../build/preset/whole/power.ic
.include saves.inc

.save i(Vdd) v(vdd)
.tran 0.1u {8*period}

* the second frame, once the references have recovered from the start
.control
* trtol 1, because at 7 the solver let the rectifier latch jump to its
* other state within one step at some clock edges
set xtrtol=1
run
.include checks.inc
meas tran supply_a avg i(Vdd) from=95.97u to=191.94u
let power_uw = -supply_a*v(vdd)[0]*1e6
print power_uw
.endc
.end
