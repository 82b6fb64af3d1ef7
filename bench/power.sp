* power: whole circuit on a tone
* ----------------------------------------------------------------------------
* power.sp    Supply power of the whole circuit
* ----------------------------------------------------------------------------

.include frontend.inc
.include ../build/preset/power.ic

.save i(Vdd)
.tran 0.1u {8*period}

* the second frame, once the references have recovered from the start
.meas tran supply_a avg i(Vdd) from={4*period} to={8*period}
.meas tran power_uw param='-supply_a*vdd*1e6'
.end
