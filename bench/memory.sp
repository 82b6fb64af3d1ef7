* memory: channel 12's full-scale sample in channel 23's next sample
* ----------------------------------------------------------------------------
* memory.sp    Inter-slot memory, overload and slot boundary gaps
* ----------------------------------------------------------------------------

.include frontend.inc
.include ../build/preset/memory.ic

* channel 12 preset at level, channel 23 at zero, no input
.param level=0.5 tone_volts=0

.save v(xdut.b1p) v(xdut.b1n) v(xdut.b2p) v(xdut.b2n)
+     v(xdut.xbq1.dop) v(xdut.xbq1.don) v(xdut.xbq2.dop) v(xdut.xbq2.don)
+     v(xdut.xbq1.dsp) v(xdut.xbq1.dsn) v(xdut.xbq1.bsp) v(xdut.xbq1.bsn)
+     v(xdut.xbq2.dsp) v(xdut.xbq2.dsn) v(xdut.xbq2.bsp) v(xdut.xbq2.bsn)
+     v(xdut.p1) v(xdut.p1e) v(xdut.p2) v(xdut.p2e) v(xdut.strobe) v(xdut.rs)
+     v(xdut.xtime.we) v(xdut.xtime.wee) v(xdut.xtime.seq_clk)
.tran 0.1u {3.5*period}

* ----------------------------------------------------------------------------
* Boundary between channel 12 and channel 23
* ----------------------------------------------------------------------------

.param half={vdd/2} edge={2.5*period - 50n}
.meas tran t_p2e_fall when v(xdut.p2e)=half fall=1 from=edge
.meas tran t_p2_fall  when v(xdut.p2)=half fall=1 from=edge
.meas tran t_st_rise  when v(xdut.strobe)=half rise=1 from=edge
.meas tran t_wee_fall when v(xdut.xtime.wee)=half fall=1 from=edge
.meas tran t_we_fall  when v(xdut.xtime.we)=half fall=1 from=edge
.meas tran t_rs_rise  when v(xdut.rs)=half rise=1 from=edge
.meas tran t_seq_rise when v(xdut.xtime.seq_clk)=half rise=1 from=edge
.meas tran t_rs_fall  when v(xdut.rs)=half fall=1 from=edge
.meas tran t_we_rise  when v(xdut.xtime.we)=half rise=1 from=edge
.meas tran t_p1_rise  when v(xdut.p1)=half rise=1 from=edge
.meas tran gap_p2e_p2_ns     param='(t_p2_fall - t_p2e_fall)*1e9'
.meas tran gap_p2_strobe_ns  param='(t_st_rise - t_p2_fall)*1e9'
.meas tran gap_strobe_wee_ns param='(t_wee_fall - t_st_rise)*1e9'
.meas tran gap_wee_we_ns     param='(t_we_fall - t_wee_fall)*1e9'
.meas tran gap_we_rs_ns      param='(t_rs_rise - t_we_fall)*1e9'
.meas tran gap_rs_seq_ns     param='(t_seq_rise - t_rs_rise)*1e9'
.meas tran gap_seq_rs_ns     param='(t_rs_fall - t_seq_rise)*1e9'
.meas tran gap_rs_we_ns      param='(t_we_rise - t_rs_fall)*1e9'
.meas tran gap_we_p1_ns      param='(t_p1_rise - t_we_rise)*1e9'

* ----------------------------------------------------------------------------
* Channel 23's states late in its period, and the least summing node
* ----------------------------------------------------------------------------

.meas tran ota_b find par('v(xdut.b1p)-v(xdut.b1n)') at={3.5*period - 0.5u}
.meas tran ota_d find par('v(xdut.b2p)-v(xdut.b2n)') at={3.5*period - 0.5u}
.meas tran ota_a find par('v(xdut.xbq1.dop)-v(xdut.xbq1.don)') at={3.5*period - 0.5u}
.meas tran ota_c find par('v(xdut.xbq2.dop)-v(xdut.xbq2.don)') at={3.5*period - 0.5u}
.meas tran low_a min v(xdut.xbq1.dsp) from={2.5*period} to={3.5*period}
.meas tran low_b min v(xdut.xbq1.bsp) from={2.5*period} to={3.5*period}
.meas tran low_c min v(xdut.xbq2.dsp) from={2.5*period} to={3.5*period}
.meas tran low_d min v(xdut.xbq2.bsp) from={2.5*period} to={3.5*period}
.meas tran low_an min v(xdut.xbq1.dsn) from={2.5*period} to={3.5*period}
.meas tran low_bn min v(xdut.xbq1.bsn) from={2.5*period} to={3.5*period}
.meas tran low_cn min v(xdut.xbq2.dsn) from={2.5*period} to={3.5*period}
.meas tran low_dn min v(xdut.xbq2.bsn) from={2.5*period} to={3.5*period}

* ----------------------------------------------------------------------------
* Full scale in both signs, then twice full scale
* ----------------------------------------------------------------------------

* Each figure is half the change of channel 23's states between channel 12
* at +level and at -level, so the slot's own offset drops out.
.control
alterparam level=0.5
reset
run
alterparam level=-0.5
reset
run
alterparam level=1.0
reset
run
alterparam level=-1.0
reset
run
let share_b = abs(tran1.ota_b - tran2.ota_b)/2
let share_d = abs(tran1.ota_d - tran2.ota_d)/2
let share_a = abs(tran1.ota_a - tran2.ota_a)/2
let share_c = abs(tran1.ota_c - tran2.ota_c)/2
let worst = share_b
if share_d > worst
  let worst = share_d
end
if share_a > worst
  let worst = share_a
end
if share_c > worst
  let worst = share_c
end
let crosstalk_db = 20*log10(worst/0.5)
let over_b = abs(tran3.ota_b - tran4.ota_b)/2
let over_d = abs(tran3.ota_d - tran4.ota_d)/2
let over_a = abs(tran3.ota_a - tran4.ota_a)/2
let over_c = abs(tran3.ota_c - tran4.ota_c)/2
let over = over_b
if over_d > over
  let over = over_d
end
if over_a > over
  let over = over_a
end
if over_c > over
  let over = over_c
end
let overload_db = 20*log10(over/0.5)
let lows = vector(16)
let lows[0] = tran3.low_a
let lows[1] = tran3.low_b
let lows[2] = tran3.low_c
let lows[3] = tran3.low_d
let lows[4] = tran3.low_an
let lows[5] = tran3.low_bn
let lows[6] = tran3.low_cn
let lows[7] = tran3.low_dn
let lows[8] = tran4.low_a
let lows[9] = tran4.low_b
let lows[10] = tran4.low_c
let lows[11] = tran4.low_d
let lows[12] = tran4.low_an
let lows[13] = tran4.low_bn
let lows[14] = tran4.low_cn
let lows[15] = tran4.low_dn
let summing_min_v = vecmin(lows)
print crosstalk_db
print overload_db
print summing_min_v
.endc
.end
