Hunvox amplifier transfer curve
* ----------------------------------------------------------------------------
* ota_gain.sp    DC transfer curve and gain over the swing
* ----------------------------------------------------------------------------

Vdd   vsup 0 {vdd}
Rdd   vsup vdd 1
Xbias vbp vbpc vbnc vbn vcmo vcmi vdd 0 bias_gen

* ----------------------------------------------------------------------------
* Open loop, input about vcmi, CMFB held at its settled level
* ----------------------------------------------------------------------------

Vdiff diff 0 dc 0
Einp  inp vcmi diff 0 0.5
Einn  inn vcmi diff 0 -0.5
Xamp  inp inn outp outn cmfb vbp vbpc vbnc vbn vdd 0 ota_fc
Ecm   cmhold 0 vol='v(vbn) + (v(outp) + v(outn))/2 - v(vcmo)'
Rcm   cmhold cmfb 100Meg
XClp  outp 0 cap_cmim w=90u l=90u
XCln  outn 0 cap_cmim w=90u l=90u

* ----------------------------------------------------------------------------
* Gain at each output level
* ----------------------------------------------------------------------------

* The table gives the incremental differential gain at differential outputs
* from -0.6 V to 0.6 V (vcmo +-0.3 V on each side), for the sizing of
* capacitor-ratio predistortion.
.control
set num_threads=1
dc Vdiff -3m 3m 1u
let vo = v(outp) - v(outn)
let gain_db = db(abs(deriv(vo) / deriv(v(diff))))
let reach = vecmax(vo) ge 0.6 and vecmin(vo) le -0.6
foreach level -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6
  meas dc g_at find gain_db when vo=$level cross=1
  echo "gain at $level V: $&g_at dB"
end
let inside = abs(vo) le 0.6
let gain_all = gain_db * inside + 1e3 * (1 - inside)
let gain_min_db = vecmin(gain_all)
meas dc gain_mid_db find gain_db when vo=0 cross=1
if reach = 1
  echo "gain_min_db = $&gain_min_db"
else
  echo "swing not reached: gain_min_db withheld"
end
.endc

.end
