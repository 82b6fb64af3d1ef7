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
* Channel 12 at full scale in both signs, then at twice full scale
* ----------------------------------------------------------------------------

* Each run writes channel 23's four OTA outputs late in its period and the
* least summing-node voltage. scripts/post.tcl memory takes half the change
* between the two signs, so the slot's own offset drops out.
.control
echo "# level ota_b ota_d ota_a ota_c summing_min" > memory_runs.txt
foreach level 0.5 -0.5 1 -1
  alterparam level=$level
  reset
  run
  meas tran bp find v(xdut.b1p) at=83.4731u
  meas tran bn find v(xdut.b1n) at=83.4731u
  meas tran dp find v(xdut.b2p) at=83.4731u
  meas tran dn find v(xdut.b2n) at=83.4731u
  meas tran ap find v(xdut.xbq1.dop) at=83.4731u
  meas tran an find v(xdut.xbq1.don) at=83.4731u
  meas tran cp find v(xdut.xbq2.dop) at=83.4731u
  meas tran cn find v(xdut.xbq2.don) at=83.4731u
  meas tran l1 min v(xdut.xbq1.dsp) from=59.9808u to=83.9731u
  meas tran l2 min v(xdut.xbq1.dsn) from=59.9808u to=83.9731u
  meas tran l3 min v(xdut.xbq1.bsp) from=59.9808u to=83.9731u
  meas tran l4 min v(xdut.xbq1.bsn) from=59.9808u to=83.9731u
  meas tran l5 min v(xdut.xbq2.dsp) from=59.9808u to=83.9731u
  meas tran l6 min v(xdut.xbq2.dsn) from=59.9808u to=83.9731u
  meas tran l7 min v(xdut.xbq2.bsp) from=59.9808u to=83.9731u
  meas tran l8 min v(xdut.xbq2.bsn) from=59.9808u to=83.9731u
  let b = bp - bn
  let d = dp - dn
  let a = ap - an
  let c = cp - cn
  let lows = vector(8)
  let lows[0] = l1
  let lows[1] = l2
  let lows[2] = l3
  let lows[3] = l4
  let lows[4] = l5
  let lows[5] = l6
  let lows[6] = l7
  let lows[7] = l8
  let low = vecmin(lows)
  echo "$level $&b $&d $&a $&c $&low" >> memory_runs.txt
end
.endc
.end
