# ----------------------------------------------------------------------------
# test_agreement.tcl    Tests of the model's agreement figure
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. agreement.tcl]

test known {a miss of 3 mV on a 300 mV peak is 1%} -body {
    format %.3f [agreement::error_pct {0.3 -0.2 0.1} {0.3 -0.197 0.1}]
} -result 1.000

test peak-sign {a negative peak counts as the peak} -body {
    format %.3f [agreement::error_pct {0.1 -0.3} {0.106 -0.3}]
} -result 2.000

test worst-either-order {the worst miss is found first or last} -body {
    list [format %.2f [agreement::error_pct {0.2 0.2} {0.21 0.202}]] \
         [format %.2f [agreement::error_pct {0.2 0.2} {0.202 0.21}]]
} -result {5.00 5.00}

test factor-two {a model at half the amplitude misses by half the peak} -body {
    format %.1f [agreement::error_pct {0.3 -0.2} {0.15 -0.1}]
} -result 50.0

test unequal {records of unequal length fail} -body {
    agreement::error_pct {0.1 0.2} {0.1}
} -returnCodes error -match glob -result {*cannot be compared*}

test garbled {a garbled sample fails} -body {
    agreement::error_pct {0.1 abc} {0.1 0.2}
} -returnCodes error -match glob -result {*no number*}

test flat {an all-zero record fails} -body {
    agreement::error_pct {0.0 0.0} {0.1 0.2}
} -returnCodes error -match glob -result {*all zero*}

cleanupTests
