# ----------------------------------------------------------------------------
# test_compare.tcl    Tests of the error against a reference
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. compare.tcl]

test known {0.01 off a peak of 0.2 is 5%} -body {
    lassign [compare::error_pct {0.1 0.21 0.05} {0.1 0.2 0.05}] pct at
    list [format %.3f $pct] $at
} -result {5.000 1}

test worst-either-order {the largest error is picked in either order} -body {
    lassign [compare::error_pct {0.11 0.2 0.02} {0.1 0.2 0.0}] a first
    lassign [compare::error_pct {0.12 0.2 0.01} {0.1 0.2 0.0}] b second
    list [format %.2f $a] $first [format %.2f $b] $second
} -result {10.00 2 10.00 0}

test sign {a sample of the wrong sign is a large error} -body {
    lassign [compare::error_pct {-0.2} {0.2}] pct at
    format %.1f $pct
} -result 200.0

test length {unequal lengths fail} -body {
    compare::error_pct {0.1 0.2} {0.1}
} -returnCodes error -match glob -result {*}

test empty {no samples fail} -body {
    compare::error_pct {} {}
} -returnCodes error -match glob -result {*}

test garbled {a sample that is no number fails} -body {
    compare::error_pct {0.1 x} {0.1 0.2}
} -returnCodes error -match glob -result {*no number*}

cleanupTests
