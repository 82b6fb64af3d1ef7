Hunvox rectifier threshold
* ----------------------------------------------------------------------------
* threshold.sp    Rectifier sign threshold by input staircase
* ----------------------------------------------------------------------------

.include $ROOT/spice/sign_stage.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param period         = 23.99u
.param half_period    = {period/2}
.param edge           = 1n
.param strobe_delay   = {period - 220n}
.param settle_periods = 5
.param levels         = 81
.param lowest         = -30m
.param stride         = 0.75m
.param move_start     = 2u
.param move_time      = 100n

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
* Input staircase
* ----------------------------------------------------------------------------
* One level a period, rising through every level. Each move ramps over
* move_time early in p1, so the input has settled long before p2 samples it.
.func stair_index(t) {floor((t - settle_periods*period - move_start)/period) - 1}
.func stair_level(k) {min(max(k, 0), levels - 1)}
.func stair_ramp(t) {min(1, max(0, (t - settle_periods*period - move_start
+ - (stair_index(t) + 1)*period)/move_time))}
Bd diff 0 V = lowest + stride*(stair_level(stair_index(time))
+ + (stair_level(stair_index(time) + 1) - stair_level(stair_index(time)))*stair_ramp(time))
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

* The strobe of the first period sets the SR latch, so it is defined long
* before the first strobe that is measured.

.csparam period = {period}
.csparam half_period = {half_period}
.csparam strobe_delay = {strobe_delay}
.csparam settle_periods = {settle_periods}
.csparam levels = {levels}

.control
set num_threads=1
save v(inp) v(inn) v(srcp) v(srcn) v(q) v(qb) v(outp) v(outn)
let runs = levels
let stop = (settle_periods + runs + 2)*period
tran 0.5u $&stop
let source = v(srcp) - v(srcn)
let pin = v(inp) - v(inn)
let rectified = v(outp) - v(outn)

* ----------------------------------------------------------------------------
* One row a strobe: source and pin differential, decision, rectified output
* ----------------------------------------------------------------------------
echo "# step source_v pin_v q_v rect_v" > threshold_steps.txt
let k = 0
while k < runs
  let strobe_time = (settle_periods + k)*period + strobe_delay
  let before = strobe_time - 2n
  let after = strobe_time + 150n
  let held = (settle_periods + k + 1)*period + half_period - 60n
  meas tran source_v find source at=$&strobe_time
  meas tran pin_v find pin at=$&before
  meas tran q_v find v(q) at=$&after
  meas tran rect_v find rectified at=$&held
  echo "$&k $&source_v $&pin_v $&q_v $&rect_v" >> threshold_steps.txt
  let k = k + 1
end
.endc
.end
