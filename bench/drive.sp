drive bench: output resistance and edges of slot_drv
* ----------------------------------------------------------------------------
* drive.sp    Output resistance and edges of the slot drivers
* ----------------------------------------------------------------------------

.param tm = 23.99u

Vdd vdd 0 {vdd}
Vss vss 0 0

* ----------------------------------------------------------------------------
* Edges into 0.5 pF of switch gates
* ----------------------------------------------------------------------------

* p1 as clk_gen's inv_16 gives it, 1 ns edges
Vp1 p1 0 pulse(0 {vdd} 1u 1n 1n 1.5u 8u)
Xedge vdd 0 p1 0 0 0 0 0 e_p1 e_p1b e_p1e e_p2 e_p2b e_p2e e_we e_web e_wee e_clr e_clrb vdd vss slot_drv
XCe1 e_p1  vss cparasitic C=0.5p
XCe2 e_p1b vss cparasitic C=0.5p

* ----------------------------------------------------------------------------
* Output resistance 100 mV from each rail
* ----------------------------------------------------------------------------

* true output (inv_4) and complement (buf_4), high then low
Xhigh vdd 0 vdd 0 0 0 0 0 h_p1 h_p1b h_p1e h_p2 h_p2b h_p2e h_we h_web h_wee h_clr h_clrb vdd vss slot_drv
Xlow  vdd 0 0   0 0 0 0 0 l_p1 l_p1b l_p1e l_p2 l_p2b l_p2e l_we l_web l_wee l_clr l_clrb vdd vss slot_drv
Vth  h_p1  0 {vdd - 0.1}
Vtl  l_p1  0 0.1
Vthb l_p1b 0 {vdd - 0.1}
Vtlb h_p1b 0 0.1

.control
op
let r_true_high = 0.1/abs(i(vth))
let r_true_low  = 0.1/abs(i(vtl))
let r_comp_high = 0.1/abs(i(vthb))
let r_comp_low  = 0.1/abs(i(vtlb))
echo "r_true_high_ohm = $&r_true_high"
echo "r_true_low_ohm = $&r_true_low"
echo "r_comp_high_ohm = $&r_comp_high"
echo "r_comp_low_ohm = $&r_comp_low"
save vdd e_p1 e_p1b
tran 0.2n 3.5u 0.9u
let low  = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
meas tran rise_true trig v(e_p1)  val=$&low  rise=1 targ v(e_p1)  val=$&high rise=1
meas tran fall_true trig v(e_p1)  val=$&high fall=1 targ v(e_p1)  val=$&low  fall=1
meas tran rise_comp trig v(e_p1b) val=$&low  rise=1 targ v(e_p1b) val=$&high rise=1
meas tran fall_comp trig v(e_p1b) val=$&high fall=1 targ v(e_p1b) val=$&low  fall=1
let rise_true_ns = rise_true*1e9
let fall_true_ns = fall_true*1e9
let rise_comp_ns = rise_comp*1e9
let fall_comp_ns = fall_comp*1e9
echo "rise_true_ns = $&rise_true_ns"
echo "fall_true_ns = $&fall_true_ns"
echo "rise_comp_ns = $&rise_comp_ns"
echo "fall_comp_ns = $&fall_comp_ns"
.endc
.end
