Hunvox rectifier threshold
* ----------------------------------------------------------------------------
* threshold.sp    Rectifier sign threshold by bisection
* ----------------------------------------------------------------------------

.include $ROOT/spice/sign_stage.spice

* ----------------------------------------------------------------------------
* Timing and search
* ----------------------------------------------------------------------------
* The first level moves at 74 us, after the bias has started (59 us at tt).
* Eight steps over +-32 mV bracket the flip to 0.25 mV.
.param period         = 23.99u
.param half_period    = {period/2}
.param edge           = 1n
.param strobe_delay   = {period - 220n}
.param settle_periods = 3
.param move_start     = 2u
.param lowest         = -32m
.param highest        = 32m
.param steps          = 8

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
* The supply ramps up, so the run starts from a trivial operating point and
* the bias generator starts as it does in the chip.
Vdd vdd 0 pwl(0 0 1u {vdd})
XB vbp vbpc vbnc vbn vcmo vcmi vdd 0 bias_gen

* ----------------------------------------------------------------------------
* Phases, buffered by standard cells
* ----------------------------------------------------------------------------
Vc1  c1  0 pulse(0 {vdd} 0                  {edge} {edge} {half_period - 40n}  {period})
Vc1e c1e 0 pulse(0 {vdd} 10n                {edge} {edge} {half_period - 70n}  {period})
Vc2  c2  0 pulse(0 {vdd} {half_period}      {edge} {edge} {half_period - 240n} {period})
Vc2e c2e 0 pulse(0 {vdd} {half_period + 10n} {edge} {edge} {half_period - 270n} {period})
Vcs  cs  0 pulse(0 {vdd} {strobe_delay}     {edge} {edge} 100n                 {period})
XD1  p1     c1  vdd 0 sg13g2_buf_2
XD1B p1b    p1  vdd 0 sg13g2_inv_2
XD2  p1e    c1e vdd 0 sg13g2_buf_2
XD3  p2     c2  vdd 0 sg13g2_buf_2
XD3B p2b    p2  vdd 0 sg13g2_inv_2
XD4  p2e    c2e vdd 0 sg13g2_buf_2
XD5  strobe cs  vdd 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Input level
* ----------------------------------------------------------------------------
* The search alters Vlevel early in p1 of each step. The 100 ns filter gives
* the move a real edge, and it has settled long before p2 samples it.
Vlevel level 0 dc 0
Rmove  level diff 100k
Cmove  diff  0    1p
Bp srcp 0 V = vdd/2 + v(diff)/2
Bn srcn 0 V = vdd/2 - v(diff)/2

* held ota d output, about 3 kohm and 6 pF a side
XRP srcp inp 0 rppd w=0.5u l=6u
XRN srcn inn 0 rppd w=0.5u l=6u
XHP inp 0 cap_cmim w=63.2u l=63.2u
XHN inn 0 cap_cmim w=63.2u l=63.2u

* ----------------------------------------------------------------------------
* Rectifier
* ----------------------------------------------------------------------------
XSA inp inn strobe q qb vdd 0 strongarm
XSS inp inn outp outn q qb p1 p1b p1e p2 p2b p2e vcmo vcmi vbp vbpc vbnc vbn
+ vdd 0 sign_stage

.csparam period = {period}
.csparam strobe_delay = {strobe_delay}
.csparam settle_periods = {settle_periods}
.csparam move_start = {move_start}
.csparam lowest = {lowest}
.csparam highest = {highest}
.csparam steps = {steps}

* ----------------------------------------------------------------------------
* Bisection, one strobe a step
* ----------------------------------------------------------------------------
* The transient pauses early in p1 of every step to move Vlevel, and the
* strobe of that period decides which half of the interval is kept. The whole
* search is one transient, so the bias start-up is paid once. The strobe of
* period 0 sets the SR latch before the first measured strobe.
.control
set num_threads=1
save v(inp) v(inn) v(srcp) v(srcn) v(q) v(qb)
let low = lowest
let high = highest
let level = (low + high)/2
let finish = (settle_periods + steps)*period
echo "# step source_v pin_v q_v" > threshold_steps.txt

let pause = settle_periods*period + move_start
stop when time > $&pause
tran 0.5u $&finish

let k = 0
while k < steps
  alter vlevel dc = $&level
  delete all
  if k < steps - 1
    let pause = (settle_periods + k + 1)*period + move_start
    stop when time > $&pause
  end
  resume

  let strobe_time = (settle_periods + k)*period + strobe_delay
  let before = strobe_time - 2n
  let after = strobe_time + 150n
  let source = v(srcp) - v(srcn)
  let pin = v(inp) - v(inn)
  meas tran source_v find source at=$&strobe_time
  meas tran pin_v find pin at=$&before
  meas tran q_v find v(q) at=$&after
  meas tran qb_v find v(qb) at=$&after
  echo "$&k $&source_v $&pin_v $&q_v" >> threshold_steps.txt

  if q_v > qb_v
    let high = level
  else
    let low = level
  end
  let level = (low + high)/2
  let k = k + 1
end
rusage time
.endc
.end
