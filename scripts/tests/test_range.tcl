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

cleanupTests
