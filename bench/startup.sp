Hunvox bias start-up
* ----------------------------------------------------------------------------
* startup.sp    Bias start-up after a supply ramp
* ----------------------------------------------------------------------------

.param ramp_us=1
.param window_us=300
.param clock_period=23.99u

* ----------------------------------------------------------------------------
* Supply ramp and bench clock drivers
* ----------------------------------------------------------------------------

Vsup  vsup 0 pwl(0 0 {ramp_us*1u} {vdd})
Rsup  vsup vdd 10
Vramp ramp_end 0 {ramp_us*1u}

.subckt driver in out vdd vss
Xn  out in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
Xp  out in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
.ends driver

* The phase drivers run from the ramping supply, so p1b and p2b rise with it
* and every CMFB switch sees the levels it would see in the chip.
Vck1  ck1 0 pulse(0 1.32 0.1u 5n 5n {clock_period/2 - 0.3u} {clock_period})
Vck2  ck2 0 pulse(0 1.32 {clock_period/2 + 0.1u} 5n 5n {clock_period/2 - 0.3u} {clock_period})
Rck1  ck1 ck1r 1k
Rck2  ck2 ck2r 1k
Xd1a  ck1r p1b vdd 0 driver
Xd1b  p1b p1 vdd 0 driver
Xd2a  ck2r p2b vdd 0 driver
Xd2b  p2b p2 vdd 0 driver

* ----------------------------------------------------------------------------
* Bias and its five amplifiers
* ----------------------------------------------------------------------------

Xbias vbp vbpc vbnc vbn vcmo vcmi vdd 0 bias_gen

.subckt stage vbp vbpc vbnc vbn vcmo vcmi p1 p1b p2 p2b vdd vss
Xamp  vcmi vcmi outp outn cmfb vbp vbpc vbnc vbn vdd vss ota_fc
Xcmfb outp outn cmfb vcmo vbn p1 p1b p2 p2b vdd vss cmfb_sc
Xlp   outp vss cap_cmim w=36.5u l=36.5u
Xln   outn vss cap_cmim w=36.5u l=36.5u
.ends stage

Xs1   vbp vbpc vbnc vbn vcmo vcmi p1 p1b p2 p2b vdd 0 stage
Xs2   vbp vbpc vbnc vbn vcmo vcmi p1 p1b p2 p2b vdd 0 stage
Xs3   vbp vbpc vbnc vbn vcmo vcmi p1 p1b p2 p2b vdd 0 stage
Xs4   vbp vbpc vbnc vbn vcmo vcmi p1 p1b p2 p2b vdd 0 stage
Xs5   vbp vbpc vbnc vbn vcmo vcmi p1 p1b p2 p2b vdd 0 stage

* ----------------------------------------------------------------------------
* Settling of every bias output
* ----------------------------------------------------------------------------

* Each output counts as settled once it stays within 1% of its mean over the
* last master period. The clock kicks stay inside that band.
.tran 20n {ramp_us*1u + window_us*1u} 0 100n

.control
set num_threads=1
run
let t_ramp = v(ramp_end)[0]
let t_stop = time[length(time) - 1]
let t_start = t_stop - 23.99u
let start_us = 0
foreach node vbp vbpc vbnc vbn vcmo vcmi
  meas tran final_{$node} avg v({$node}) from=$&t_start to=$&t_stop
  let error = abs(v({$node}) / final_{$node} - 1)
  meas tran settled_{$node} when error=0.01 cross=last
  let t_node = (settled_{$node} - t_ramp) / 1u
  echo "start_{$node}_us = $&t_node"
  if t_node > start_us
    let start_us = t_node
  end
end
meas tran supply_current avg i(vsup) from=$&t_start to=$&t_stop
let supply_ua = -supply_current / 1u
echo "supply_ua = $&supply_ua"
echo "start_us = $&start_us"
.endc

.end
