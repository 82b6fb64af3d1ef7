# ----------------------------------------------------------------------------
# test_preset.tcl    Tests of the co-simulated benches' presets and check
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. preset.tcl]

# run log lines of the start states, each side carrying half of state
proc log_lines {states} {
    set lines {}
    foreach state $states slot {0 1 2 3} {
        foreach value $state biquad {1 1 2 2} cap {d b d b} {
            lappend lines [format "start_s%d_b%d_%s_p = %.6f" $slot $biquad $cap [expr {0.3 + $value/2.0}]]
            lappend lines [format "start_s%d_b%d_%s_n = %.6f" $slot $biquad $cap [expr {0.3 - $value/2.0}]]
        }
    }
    join $lines \n
}

test full-scale {a slot's full-scale state puts ota d at 0.5 V} -body {
    format %.4f [lindex [stimulus::full_scale_state 1] 3]
} -result 0.5000

test level {the memory preset scales with the deck's level, in both signs} -body {
    set plus [lindex [preset::states memory {level 0.5}] 1 3]
    set minus [lindex [preset::states memory {level -1}] 1 3]
    list [format %.4f $plus] [format %.4f $minus]
} -result {0.5000 -1.0000}

test settle-opposite {settle presets channels 12 and 23 with opposite ota d} -body {
    set states [preset::states settle {level 0.5}]
    list [format %.3f [lindex $states 1 3]] [format %.3f [lindex $states 2 3]]
} -result {0.500 -0.500}

test after-first {only slot 0 moves in period 0} -body {
    set before [preset::states tone]
    set after [preset::after_first tone]
    list [expr {[lindex $before 0] ne [lindex $after 0]}] [expr {[lrange $before 1 end] eq [lrange $after 1 end]}]
} -result {1 1}

test read-back {a log of the expected states reads back and passes} -setup {
    set expected [preset::after_first memory {level 0.5}]
    set path [makeFile [log_lines $expected] run.log]
} -body {
    set measured [lindex [preset::measured $path] 0]
    expr {[lindex [preset::check $measured $expected] 0] < 1e-5}
} -cleanup {
    removeFile run.log
} -result 1

test off-by-2pct {a state 2% of full scale off fails} -setup {
    set expected [preset::after_first memory {level 0.5}]
    set changed $expected
    lset changed 1 1 [expr {[lindex $expected 1 1] + 0.01}]
    set path [makeFile [log_lines $changed] run.log]
} -body {
    preset::check [lindex [preset::measured $path] 0] $expected
} -cleanup {
    removeFile run.log
} -returnCodes error -match glob -result {start state off by 10.00 mV*slot 1 ota_b*}

test half-pct {a state 0.5% of full scale off passes} -setup {
    set expected [preset::after_first memory {level 0.5}]
    set changed $expected
    lset changed 2 3 [expr {[lindex $expected 2 3] - 0.0025}]
    set path [makeFile [log_lines $changed] run.log]
} -body {
    format %.2f [expr {1e3*[lindex [preset::check [lindex [preset::measured $path] 0] $expected] 0]}]
} -cleanup {
    removeFile run.log
} -result 2.50

test missing-side {a log without one side fails} -setup {
    set lines [split [log_lines [preset::after_first memory {level 0.5}]] \n]
    set path [makeFile [join [lrange $lines 1 end] \n] run.log]
} -body {
    preset::measured $path
} -cleanup {
    removeFile run.log
} -returnCodes error -match glob -result {*no start state of slot 0 biquad 1 d p}

test garbled {a start state that is no number fails} -setup {
    set path [makeFile "start_s0_b1_d_p = failed\n" run.log]
} -body {
    preset::measured $path
} -cleanup {
    removeFile run.log
} -returnCodes error -match glob -result {*is no number}

test missing-log {a missing log fails} -body {
    preset::measured /nonexistent/run.log
} -returnCodes error -match glob -result {no run log*}

test unknown-parameter {a preset state with an unknown parameter fails} -body {
    preset::states memory {}
} -returnCodes error -match glob -result {no value for the preset parameter*}

cleanupTests
