Hunvox amplifier sampled noise estimate
* ----------------------------------------------------------------------------
* ota_noise.sp    .noise estimate of ota a against switch kT/C
* ----------------------------------------------------------------------------

.param d_cap=12p u_cap=9.28p unit_area=1.5025e-3

* ----------------------------------------------------------------------------
* Supply, bias and frozen phase p1
* ----------------------------------------------------------------------------

Vdd   vsup 0 {vdd}
Rdd   vsup vdd 1
Xbias vbp vbpc vbnc vbn vcmo vcmi vdd 0 bias_gen

Vhi   hi 0 {vdd}
Rp1   hi p1 1k
Rp1b  0 p1b 1k
Rp2   0 p2 1k
Rp2b  hi p2b 1k

* ----------------------------------------------------------------------------
* Channel 12's ota a integrating U on D
* ----------------------------------------------------------------------------

Xamp  sump sumn outp outn cmfb vbp vbpc vbnc vbn vdd 0 ota_fc
Xcmfb outp outn cmfb vcmo vbn p1 p1b p2 p2b vdd 0 cmfb_sc

XDp   outn sump cap_cmim w={sqrt(d_cap/unit_area)} l={sqrt(d_cap/unit_area)}
XDn   outp sumn cap_cmim w={sqrt(d_cap/unit_area)} l={sqrt(d_cap/unit_area)}
XUp   sump heldp cap_cmim w={sqrt(u_cap/unit_area)} l={sqrt(u_cap/unit_area)}
XUn   sumn heldn cap_cmim w={sqrt(u_cap/unit_area)} l={sqrt(u_cap/unit_area)}
XWsp  sump 0 cparasitic C=50f
XWsn  sumn 0 cparasitic C=50f
XWop  outp 0 cparasitic C=20f
XWon  outn 0 cparasitic C=20f

* U's far plates sit on ota b's held output, here vcmo
Vup   heldp vcmo dc 0 ac 0.5
Vun   heldn vcmo dc 0 ac -0.5

* Noiseless DC paths, as in the stability bench. A 100 Mohm path would add
* its own thermal noise to the integral below 1 kHz. The CMFB path is 10 Mohm
* because the off refresh switches leak about 1 nA at ff_hot, which moved the
* output common mode by 62 mV through 100 Mohm.
Rsp   sump vcmi 100Meg noisy=0
Rsn   sumn vcmi 100Meg noisy=0
Rfp   outn sump 10G noisy=0
Rfn   outp sumn 10G noisy=0
Ecm   cmhold 0 vol='v(vbn) + (v(outp) + v(outn))/2 - v(vcmo)'
Rcm   cmfb cmhold 10Meg noisy=0

* kT/C of one U, from a resistor's noise at the corner's temperature
Rkt   ktc 0 1Meg
XCkt  ktc 0 cap_cmim w={sqrt(u_cap/unit_area)} l={sqrt(u_cap/unit_area)}

* ----------------------------------------------------------------------------
* Output noise against switch kT/C
* ----------------------------------------------------------------------------

* The OTA leaves (1 - beta) of its output noise on D when U opens, and U's
* own kT/C, sampled and emptied once a period on both sides, reaches the
* output as 4kT U/D^2. beta counts 0.5 pF of input pair and wiring. Both
* are estimates from .noise, which knows no sampling.
.control
set num_threads=1
op
let cm_mv = ((v(outp) + v(outn)) / 2 - v(vcmo)) * 1000
let diff_mv = (v(outp) - v(outn)) * 1000
let tail_ua = abs(@n.xamp.xm0.nsg13_lv_pmos[ids]) * 1e6
echo "cm_mv = $&cm_mv"
echo "diff_mv = $&diff_mv"
echo "tail_ua = $&tail_ua"
set op_bad = 0
if abs(cm_mv) > 25 or abs(diff_mv) > 10
  set op_bad = 1
end
noise v(outp, outn) Vup dec 20 100 1g
noise v(ktc) Vup dec 20 1 1g
let ota_uv = noise2.onoise_total * 1e6
let d_cap = 12e-12
let u_cap = 9.28e-12
let beta = d_cap / (d_cap + u_cap + 0.5e-12)
let left_uv = (1 - beta) * ota_uv
let ktc_uv = 2 * noise4.onoise_total * 1e6 * u_cap / d_cap
let share = (left_uv / ktc_uv)^2
echo "ota_out_uv = $&ota_uv"
echo "ota_left_uv = $&left_uv"
echo "switch_ktc_uv = $&ktc_uv"
if $op_bad = 0
  echo "share = $&share"
else
  echo "noise estimate withheld: operating point off"
end
.endc

.end
