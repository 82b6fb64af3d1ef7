# ----------------------------------------------------------------------------
# test_selectivity.tcl    Tests of the selectivity figure
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. selectivity.tcl]

test known {0.2 V over 0.02 V is 20 dB} -body {
    lassign [selectivity::measure {1 {0.2 0.2} 0 {0.01 0.01} 2 {0.02 0.02}} 1] db worst
    list [format %.3f $db] $worst
} -result {20.000 2}

test worst-either-order {the largest other slot is picked in either order} -body {
    lassign [selectivity::measure {0 {0.02} 1 {0.2} 2 {0.01}} 1] a first
    lassign [selectivity::measure {0 {0.01} 1 {0.2} 2 {0.02}} 1] b second
    list [format %.3f $a] $first [format %.3f $b] $second
} -result {20.000 0 20.000 2}

test negative-other {a negative level of another slot counts by its size} -body {
    lassign [selectivity::measure {0 {-0.02} 1 {0.2} 2 {0.001}} 1] db worst
    list [format %.3f $db] $worst
} -result {20.000 0}

test missing-slot {no samples of the wanted slot fails} -body {
    selectivity::measure {0 {0.1} 2 {0.1}} 1
} -returnCodes error -match glob -result {no samples*}

test garbled {a sample that is no number fails} -body {
    selectivity::measure {0 {0.1} 1 {nan-ish}} 1
} -returnCodes error -match glob -result {*no number*}

test no-signal {a slot with no rectified signal fails} -body {
    selectivity::measure {0 {0.1} 1 {0.0 0.0}} 1
} -returnCodes error -match glob -result {*no rectified signal*}

test rectified-mean {signed samples of another slot count by their size, not their mean} -body {
    lassign [selectivity::measure {0 {0.01 -0.01 0.01 -0.01} 1 {0.1 0.1}} 1] db worst
    list [format %.3f $db] $worst
} -result {20.000 0}

test known-level {the level is the mean rectified amplitude} -body {
    format %.4f [selectivity::level {0.2 -0.1 0.3 -0.2}]
} -result 0.2000

cleanupTests
