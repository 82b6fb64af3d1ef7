# ----------------------------------------------------------------------------
# test_memory.tcl    Tests of the inter-slot memory figure
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. post.tcl]

test known {5 mV of change in 0.5 V is -40 dB} -body {
    format %.3f [post::memory_share {{0.5 0.004 0 0 0 0.3} {-0.5 -0.006 0 0 0 0.3}} 0.5 -0.5]
} -result -40.000

test worst-either-order {the largest OTA is picked in either order} -body {
    set a [post::memory_share {{0.5 0.005 0.001 0 0 0.3} {-0.5 -0.005 -0.001 0 0 0.3}} 0.5 -0.5]
    set b [post::memory_share {{0.5 0.001 0.005 0 0 0.3} {-0.5 -0.001 -0.005 0 0 0.3}} 0.5 -0.5]
    list [format %.3f $a] [format %.3f $b]
} -result {-40.000 -40.000}

test levels-as-printed {levels written as 1 and -1 match 1.0 and -1.0} -body {
    format %.3f [post::memory_share {{1 0.004 0 0 0 0.3} {-1 -0.006 0 0 0 0.3}} 1.0 -1.0]
} -result -40.000

test missing-level {a missing sign fails} -body {
    post::memory_share {{0.5 0.004 0 0 0 0.3}} 0.5 -0.5
} -returnCodes error -match glob -result {no runs*}

set log {
ota_b_end           =  1.0e-04
ota_d_end           =  0.0e+00
ota_a_end           =  -2.0e-04
ota_c_end           =  0.0e+00
l1                  =  2.9e-01
l2                  =  2.8e-01
l3                  =  3.0e-01
l4                  =  3.0e-01
l5                  =  3.0e-01
l6                  =  2.75e-01
l7                  =  3.0e-01
l8                  =  3.0e-01
}

test row {a run's row holds the differential outputs and the least summing node} -setup {
    set path [makeFile $log run.log]
} -body {
    lmap v [post::memory_row $path -0.5] {format %.6g $v}
} -cleanup {
    removeFile run.log
} -result {-0.5 0.0001 0 -0.0002 0 0.275}

test garbled {a meas that failed fails} -setup {
    set path [makeFile [string map {"ota_a_end           =  -2.0e-04" "ota_a_end           =  failed"} $log] run.log]
} -body {
    post::memory_row $path 0.5
} -cleanup {
    removeFile run.log
} -returnCodes error -match glob -result {*no number for ota_a_end}

test short-row {a log without one summing node fails} -setup {
    set path [makeFile [string map {"l8                  =  3.0e-01" ""} $log] run.log]
} -body {
    post::memory_row $path 0.5
} -cleanup {
    removeFile run.log
} -returnCodes error -match glob -result {*no number for l8}

test missing-file {a missing log fails} -body {
    post::memory_row /nonexistent/run.log 0.5
} -returnCodes error -match glob -result {no run log*}

test missing-deck {a rerun without the deck fails} -body {
    post::memory_rerun /nonexistent -0.5
} -returnCodes error -match glob -result {no deck*}

cleanupTests
