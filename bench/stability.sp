Hunvox amplifier loop stability
* ----------------------------------------------------------------------------
* stability.sp    Frozen-phase loop gain of every amplifier loop
* ----------------------------------------------------------------------------

.param adv=0 adi=0 acv=0 aci=0
.param unit_area=1.5025e-3

* The default solver finds the operating point by gmin stepping. KLU failed
* every stepping method here once the OTA carried its 13 pF loads.

* ----------------------------------------------------------------------------
* One amplifier frozen in its integrating phase
* ----------------------------------------------------------------------------

* Feedback caps cross from each output to the opposite summing node. The input
* caps return to vcmo, which stands for the held output or input that drives
* them. Both loop breaks sit at high-impedance gates and take Middlebrook's
* voltage and current injections in turn.
.subckt loop vbp vbpc vbnc vbn vcmo vcmi ph phb pho phob vdd vss cf=12p cin=1.53p
Xamp  gatep gaten outp outn cmgate vbp vbpc vbnc vbn vdd vss ota_fc
Xcmfb outp outn cmout vcmo vbn ph phb pho phob vdd vss cmfb_sc

Xfbp  outn sump cap_cmim w={sqrt(cf/unit_area)} l={sqrt(cf/unit_area)}
Xfbn  outp sumn cap_cmim w={sqrt(cf/unit_area)} l={sqrt(cf/unit_area)}
Xinp  sump vcmo cap_cmim w={sqrt(cin/unit_area)} l={sqrt(cin/unit_area)}
Xinn  sumn vcmo cap_cmim w={sqrt(cin/unit_area)} l={sqrt(cin/unit_area)}

Xwsp  sump vss cparasitic C=50f
Xwsn  sumn vss cparasitic C=50f
Xwop  outp vss cparasitic C=20f
Xwon  outn vss cparasitic C=20f

* differential break
Vzp   injp sump dc 0 ac {adv/2}
Vzn   injn sumn dc 0 ac {-adv/2}
Vxp   injp gatep 0
Vxn   injn gaten 0
Izp   vss injp dc 0 ac {adi/2}
Izn   vss injn dc 0 ac {-adi/2}

* common-mode break
Vzc   injc cmout dc 0 ac {acv}
Vxc   injc cmgate 0
Izc   vss injc dc 0 ac {aci}

* DC paths for the floating nodes. The summing nodes start at vcmi after the
* rs reset, and cmout holds the level that the refresh settles to. 10 Gohm
* across each feedback cap closes the differential loop at DC with a loop gain
* near A/100, so the operating point has a true solution with the outputs at
* their held level. The cmout path is 10 Mohm, well under the refresh's own
* 1/(fs Cs), because the off refresh switches leak about 1 nA at ff_hot and
* moved the output common mode by 63 mV through 100 Mohm. Each path acts three
* decades or more below the loop crossover.
Rsp   sump vcmi 100Meg
Rsn   sumn vcmi 100Meg
Rfp   outn sump 10G
Rfn   outp sumn 10G
Ecm   cmhold vss vol='v(vbn) + (v(outp) + v(outn))/2 - v(vcmo)'
Rcm   cmout cmhold 10Meg
.ends loop

* ----------------------------------------------------------------------------
* Supply, bias and frozen phases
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
* Loops, smallest and largest channel of each amplifier
* ----------------------------------------------------------------------------

* ota a integrates U on D in p1
Xa1   vbp vbpc vbnc vbn vcmo vcmi p1 p1b p2 p2b vdd 0 loop cf=12p    cin=1.53p
Xa23  vbp vbpc vbnc vbn vcmo vcmi p1 p1b p2 p2b vdd 0 loop cf=6p     cin=10.76p
* ota b integrates A and J on B with F in p2
Xb1   vbp vbpc vbnc vbn vcmo vcmi p2 p2b p1 p1b vdd 0 loop cf=12.446p cin=2.005p
Xb23  vbp vbpc vbnc vbn vcmo vcmi p2 p2b p1 p1b vdd 0 loop cf=7.29p  cin=12.461p
* ota c integrates U2 on D2 in p2
Xc1   vbp vbpc vbnc vbn vcmo vcmi p2 p2b p1 p1b vdd 0 loop cf=12p    cin=2.05p
Xc23  vbp vbpc vbnc vbn vcmo vcmi p2 p2b p1 p1b vdd 0 loop cf=6p     cin=11.2p
* ota d integrates J2 and A2 on B2 with F2 in p1
Xd1   vbp vbpc vbnc vbn vcmo vcmi p1 p1b p2 p2b vdd 0 loop cf=12.599p cin=3.317p
Xd23  vbp vbpc vbnc vbn vcmo vcmi p1 p1b p2 p2b vdd 0 loop cf=7.075p cin=12.887p
* sign stage transfers Cs into Cf in p1
Xe    vbp vbpc vbnc vbn vcmo vcmi p1 p1b p2 p2b vdd 0 loop cf=2p     cin=2p

* ----------------------------------------------------------------------------
* Open-loop transfer curve
* ----------------------------------------------------------------------------

* ota b's load and a CMFB held at its settled level, for the gain over the
* swing. The input is swept across the whole transfer curve.
Vgd   gdiff 0 dc 0
Egp   ginp vcmi gdiff 0 0.5
Egn   ginn vcmi gdiff 0 -0.5
Xg    ginp ginn goutp goutn gcm vbp vbpc vbnc vbn vdd 0 ota_fc
Egcm  gcmh 0 vol='v(vbn) + (v(goutp) + v(goutn))/2 - v(vcmo)'
Rgcm  gcmh gcm 100Meg
Xglp  goutp 0 cap_cmim w=90u l=90u
Xgln  goutn 0 cap_cmim w=90u l=90u

* ----------------------------------------------------------------------------
* Loop gain and margins
* ----------------------------------------------------------------------------

.control
set num_threads=1
set loops = ( a1 a23 b1 b23 c1 c23 d1 d23 e )

* operating point, checked against the levels the loops settle to. The
* margins are Vds over the model's Vdsat for the PMOS sources and the sinks.
op
let op_errors = 0
let tail_min_ua = 1e9
let source_margin_mv = 1e9
let sink_margin_mv = 1e9
let tail_max_ua = 0
foreach k $loops
  let cm_mv = ((v(x{$k}.outp) + v(x{$k}.outn)) / 2 - v(vcmo)) * 1000
  let sum_mv = ((v(x{$k}.sump) + v(x{$k}.sumn)) / 2 - v(vcmi)) * 1000
  let diff_mv = (v(x{$k}.outp) - v(x{$k}.outn)) * 1000
  let tail_ua = abs(@n.x{$k}.xamp.xm0.nsg13_lv_pmos[ids]) * 1e6
  echo "cm_{$k}_mv = $&cm_mv"
  echo "tail_{$k}_ua = $&tail_ua"
  if abs(cm_mv) > 25 or abs(sum_mv) > 15 or abs(diff_mv) > 10
    echo "operating point of loop $k is off: cm $&cm_mv mV, summing node $&sum_mv mV, diff $&diff_mv mV"
    let op_errors = op_errors + 1
  end
  if tail_ua < 7.5 or tail_ua > 10.5
    echo "tail current of loop $k is off: $&tail_ua uA"
    let op_errors = op_errors + 1
  end
  let source_mv = 1e9
  foreach m xm3 xm4
    let margin = (abs(@n.x{$k}.xamp.{$m}.nsg13_lv_pmos[vds]) - abs(@n.x{$k}.xamp.{$m}.nsg13_lv_pmos[vdss])) * 1000
    if margin < source_mv
      let source_mv = margin
    end
  end
  let sink_mv = 1e9
  foreach m xm9 xm10 xm11 xm12
    let margin = (abs(@n.x{$k}.xamp.{$m}.nsg13_lv_nmos[vds]) - abs(@n.x{$k}.xamp.{$m}.nsg13_lv_nmos[vdss])) * 1000
    if margin < sink_mv
      let sink_mv = margin
    end
  end
  echo "source_margin_{$k}_mv = $&source_mv"
  echo "sink_margin_{$k}_mv = $&sink_mv"
  if source_mv < source_margin_mv
    let source_margin_mv = source_mv
  end
  if sink_mv < sink_margin_mv
    let sink_margin_mv = sink_mv
  end
  if tail_ua < tail_min_ua
    let tail_min_ua = tail_ua
  end
  if tail_ua > tail_max_ua
    let tail_max_ua = tail_ua
  end
end
echo "op_errors = $&op_errors"
set op_bad = "$&op_errors"
echo "tail_min_ua = $&tail_min_ua"
echo "tail_max_ua = $&tail_max_ua"
echo "source_margin_mv = $&source_margin_mv"
echo "sink_margin_mv = $&sink_margin_mv"

* differential, voltage then current injection
alterparam adv=1
reset
ac dec 40 1k 1g
foreach k $loops
  let tv_{$k} = -(v(x{$k}.sump) - v(x{$k}.sumn)) / (v(x{$k}.injp) - v(x{$k}.injn))
end
alterparam adv=0
alterparam adi=1
reset
ac dec 40 1k 1g
foreach k $loops
  let ti_{$k} = (v.x{$k}.vzp#branch - v.x{$k}.vzn#branch) / (v.x{$k}.vxp#branch - v.x{$k}.vxn#branch)
end

let pm_diff_deg = 360
foreach k $loops
  let tl = (ac1.tv_{$k} * ti_{$k} - 1) / (ac1.tv_{$k} + ti_{$k} + 2)
  let tmag = mag(tl)
  let tph = 180 / pi * cph(tl)
  meas ac fu_diff_{$k} when tmag=1 fall=1
  meas ac ph_diff_{$k} find tph at=fu_diff_{$k}
  let pm = 180 + ph_diff_{$k}
  echo "pm_diff_{$k} = $&pm"
  if pm < pm_diff_deg
    let pm_diff_deg = pm
  end
end
set pm_diff_min = "$&pm_diff_deg"

* common mode, voltage then current injection
alterparam adi=0
alterparam acv=1
reset
ac dec 40 1k 1g
foreach k $loops
  let tv_{$k} = -v(x{$k}.cmout) / v(x{$k}.injc)
end
alterparam acv=0
alterparam aci=1
reset
ac dec 40 1k 1g
foreach k $loops
  let ti_{$k} = v.x{$k}.vzc#branch / v.x{$k}.vxc#branch
end

let pm_cm_deg = 360
foreach k $loops
  let tl = (ac3.tv_{$k} * ti_{$k} - 1) / (ac3.tv_{$k} + ti_{$k} + 2)
  let tmag = mag(tl)
  let tph = 180 / pi * cph(tl)
  meas ac fu_cm_{$k} when tmag=1 fall=1
  meas ac ph_cm_{$k} find tph at=fu_cm_{$k}
  let pm = 180 + ph_cm_{$k}
  echo "pm_cm_{$k} = $&pm"
  if pm < pm_cm_deg
    let pm_cm_deg = pm
  end
end

set pm_cm_min = "$&pm_cm_deg"

* gain over the swing, vcmo +-0.3 V on each side. Each half of the curve is
* swept out from zero, because a sweep that starts with the outputs at a rail
* needs ngspice's transient fallback for its first point.
set gain_half = ( )
set reach_half = ( )
foreach side 1 2
  if $side = 1
    dc Vgd 0 2m 2u
  else
    dc Vgd 0 -2m -2u
  end
  let vo = v(goutp) - v(goutn)
  let gain = abs(deriv(vo) / deriv(v(gdiff)))
  let inside = abs(vo) le 0.6
  let reach = vecmax(abs(vo)) ge 0.6
  let gain_db_all = db(gain * inside + 1e9 * (1 - inside))
  let gain_half_db = vecmin(gain_db_all)
  set gain_half = ( $gain_half "$&gain_half_db" )
  set reach_half = ( $reach_half "$&reach" )
end
let gain_min_db = $gain_half[1]
if $gain_half[2] < gain_min_db
  let gain_min_db = $gain_half[2]
end
let reach = $reach_half[1] * $reach_half[2]

* A run whose operating point is off, or whose swing was not reached, prints
* no figure, so its rows fail.
if $op_bad = 0 and reach = 1
  echo "gain_min_db = $&gain_min_db"
  echo "pm_diff_deg = $pm_diff_min"
  echo "pm_cm_deg = $pm_cm_min"
else
  echo "stability figures withheld: $op_bad operating point errors, swing reached $&reach"
end
.endc

.end
