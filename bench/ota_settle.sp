Hunvox amplifier settling after a slot change
* ----------------------------------------------------------------------------
* ota_settle.sp    Settling of ota b to 0.1% on channel 23's load
* ----------------------------------------------------------------------------

.param b_cap=7.29p in_cap=12.461p unit_area=1.5025e-3
.param step_volts=0.5

* ----------------------------------------------------------------------------
* Supply, bias and frozen phase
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
* ota b integrating channel 23's J and A on B with F
* ----------------------------------------------------------------------------

Xamp  sump sumn outp outn cmfb vbp vbpc vbnc vbn vdd 0 ota_fc
Xcmfb outp outn cmfb vcmo vbn p1 p1b p2 p2b vdd 0 cmfb_sc

XBp   outn sump cap_cmim w={sqrt(b_cap/unit_area)} l={sqrt(b_cap/unit_area)}
XBn   outp sumn cap_cmim w={sqrt(b_cap/unit_area)} l={sqrt(b_cap/unit_area)}
XIp   sump drivep cap_cmim w={sqrt(in_cap/unit_area)} l={sqrt(in_cap/unit_area)}
XIn   sumn driven cap_cmim w={sqrt(in_cap/unit_area)} l={sqrt(in_cap/unit_area)}
XWsp  sump 0 cparasitic C=50f
XWsn  sumn 0 cparasitic C=50f
XWop  outp 0 cparasitic C=20f
XWon  outn 0 cparasitic C=20f

* The input plates step so that the output moves by step_volts differential,
* as a slot change does after the rs reset.
.param drive_volts={step_volts * b_cap / in_cap}
Vdp   drivep vcmo pwl(0 0 1u 0 1.005u {drive_volts/2})
Vdn   driven vcmo pwl(0 0 1u 0 1.005u {-drive_volts/2})

* DC paths as in the stability bench
Rsp   sump vcmi 100Meg
Rsn   sumn vcmi 100Meg
Rfp   outn sump 10G
Rfn   outp sumn 10G
Ecm   cmhold 0 vol='v(vbn) + (v(outp) + v(outn))/2 - v(vcmo)'
Rcm   cmfb cmhold 10Meg

* ----------------------------------------------------------------------------
* Settling to 0.1% of the step
* ----------------------------------------------------------------------------

.tran 2n 9u 0 10n

.control
set num_threads=1
run
let vo = v(outp) - v(outn)
meas tran final avg vo from=8u to=9u
meas tran start find vo at=0.9u
let step_v = final - start
let error = abs(vo - final) / abs(step_v)
meas tran settled when error=1e-3 cross=last
let settle_us = (settled - 1u) * 1e6
echo "step_v = $&step_v"
if abs(step_v) > 0.45
  echo "settle_us = $&settle_us"
else
  echo "step too small: settle_us withheld"
end
.endc

.end
