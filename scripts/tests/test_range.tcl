# ----------------------------------------------------------------------------
# test_range.tcl    Tests of the dynamic range spectra
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. range.tcl]

proc tone {amplitude bin third {count 512}} {
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set phase [expr {2*3.14159265358979*$bin*$n/$count}]
        lappend samples [expr {$amplitude*sin($phase) + $third*sin(3*$phase + 0.3)}]
    }
    return $samples
}

test amplitude {a 0.5 V tone reads 0.5 V} -body {
    format %.4f [range::amplitude [tone 0.5 67 0.0] 67]
} -result 0.5000

test thd-known {a third harmonic at 1/100 of the tone is 1% THD} -body {
    format %.3f [range::thd [tone 0.5 67 0.005] 67]
} -result 1.000

test thd-folded {a third harmonic past Nyquist is folded back and counted} -body {
    format %.3f [range::thd [tone 0.5 201 0.01] 201]
} -result 2.000

test thd-clean {a clean tone has no THD} -body {
    expr {[range::thd [tone 0.5 67 0.0] 67] < 1e-6}
} -result 1

test band-known {a 1 mV tone inside the band reads 0.707 mV rms, outside none} -body {
    set hz [reference::sample_hz]
    set samples [tone 1e-3 [expr {int(1365.0*1024/$hz)}] 0.0 1024]
    list [format %.4f [expr {1e3*[range::band_rms $samples $hz 1300 1430]}]] \
         [expr {[range::band_rms $samples $hz 2000 2500] < 1e-9}]
} -result {0.7071 1}

test band-white {white noise of 1 mV rms over 1/40 of the band reads near 1/sqrt(40) mV} -body {
    expr {srand(7)}
    set samples {}
    for {set n 0} {$n < 8192} {incr n} {
        lappend samples [expr {1e-3*sqrt(-2*log(rand()))*cos(2*3.14159265358979*rand())}]
    }
    set hz [reference::sample_hz]
    set rms [range::band_rms $samples $hz 1300 [expr {1300 + $hz/80.0}]]
    expr {abs($rms/(1e-3/sqrt(40)) - 1) < 0.2}
} -result 1

test band-backwards {a band that ends before it starts fails} -body {
    range::band_rms [tone 0.5 67 0.0] [reference::sample_hz] 1430 1300
} -returnCodes error -match glob -result {*no band*}

test garbled {a garbled record fails} -body {
    range::thd [lreplace [tone 0.5 67 0.0] 3 3 abc] 67
} -returnCodes error -match glob -result {*no number*}

test silent {a record with no tone fails} -body {
    range::thd [lrepeat 512 0.0] 67
} -returnCodes error -match glob -result {*no tone*}

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

set folder [file join [tcltest::temporaryDirectory] range_runs]
file mkdir $folder
set image [model::compile $folder]

# every slot on channel 12's design coefficients with integrators of c_pf,
# a near-ideal OTA and sampled noise as given
proc params {c_pf noise} {
    set inputs {}
    set outputs {}
    for {set i -1000} {$i <= 1000} {incr i} {
        lappend inputs [expr {$i*1e-9}]
        lappend outputs [expr {$i*1e-3}]
    }
    set c [reference::coefficients ch12]
    set ratios {}
    set errors {}
    foreach slot {0 1 2 3} {
        foreach biquad {1 2} {
            dict set ratios $slot $biquad [dict create C $c_pf U [dict get $c U$biquad] \
                A [dict get $c A$biquad] F [dict get $c F$biquad] J [dict get $c J$biquad]]
            dict set errors $slot $biquad {0.0 0.0}
        }
    }
    set path [file join $::folder range_[incr ::runs].params]
    model::write_params $path [list $inputs $outputs] $ratios $errors {0 0 0 0} $noise 0.0
    return $path
}
set runs 0

test tone-gain {a small tone comes out at the cascade's gain, undistorted} -body {
    lassign [range::tone $folder $image [params 12.0 {300.0 0 0.0 1}] 0.01] thd amplitude
    set hz [expr {$range::tone_bin*[reference::sample_hz]/$range::record}]
    set c [reference::coefficients ch12]
    set gain [expr {[reference::biquad_gain [dict get $c J1] 0.0556 0.6150 $hz]*[reference::biquad_gain [dict get $c J2] 0.0586 0.6997 $hz]}]
    list [expr {$thd < 0.01}] [format %.3f [expr {$amplitude/(0.01*$gain)}]]
} -result {1 1.000}

test noise-capacitance {four times the capacitance halves the sampled noise} -body {
    set range::noise_record 2048
    set small [range::noise $folder $image [params 3.0 {300.0 1 0.0 5}]]
    set large [range::noise $folder $image [params 12.0 {300.0 1 0.0 5}]]
    format %.3f [expr {$small/$large}]
} -result 2.000

test noise-share {a quarter share gives half the OTA noise of a whole one} -body {
    set range::noise_record 2048
    set whole [range::noise $folder $image [params 12.0 {300.0 0 1.0 5}]]
    set quarter [range::noise $folder $image [params 12.0 {300.0 0 0.25 5}]]
    format %.3f [expr {$quarter/$whole}]
} -result 0.500

test noise-equal {a whole share is about as large as the kT/C} -body {
    set range::noise_record 2048
    set ktc [range::noise $folder $image [params 12.0 {300.0 1 0.0 5}]]
    set ota [range::noise $folder $image [params 12.0 {300.0 0 1.0 5}]]
    expr {abs($ota/$ktc - 1.0) < 0.35}
} -result 1

test noise-off {no kT/C and no share give no noise} -body {
    set range::noise_record 2048
    range::noise $folder $image [params 12.0 {300.0 0 0.0 5}]
} -result 0.0

file delete -force $folder

cleanupTests
