# ----------------------------------------------------------------------------
# test_slot_arrays.tcl    Tests of the slot array generator
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. slot_arrays.tcl]

proc units {lines name} {
    llength [lsearch -all -regexp $lines "^X${name}\\d+ "]
}

test unit-side {a 1 pF unit is close to the 25.77 um square} -body {
    expr {abs([arrays::side_um 1.0] - $arrays::unit_um) < 0.01}
} -result 1

test half-unit {half a picofarad is not half the side} -body {
    expr {[arrays::side_um 0.5] > 0.6*25.77}
} -result 1

test split-whole {12 pF is twelve units and no partial one} -body {
    arrays::split 12.0
} -result {12 0}

test split-partial {0.445 pF is one partial unit} -body {
    lassign [arrays::split 0.445] whole rest
    list $whole [format %.3f $rest]
} -result {0 0.445}

test integrators {channel 12's B has twelve units a side, channel 23's six} -body {
    list [units [arrays::slot 1 ch12] Bp] [units [arrays::slot 1 ch23] Bp]
} -result {12 6}

test zero-input {the zero-input slot's J takes vcmo, not the input} -body {
    set lines [arrays::slot 1 zero]
    list [llength [lsearch -all -regexp $lines {^XJpin .* vcmo }]] [llength [lsearch -all -regexp $lines {^XJpin .* xp }]]
} -result {1 0}

test biquad-phases {biquad 1 integrates U in p1 and biquad 2 in p2} -body {
    list [regexp -line {^XUpon .* s_p1 } [join [arrays::slot 1 ch12] \n]] \
         [regexp -line {^XUpon .* s_p2 } [join [arrays::slot 2 ch12] \n]]
} -result {1 1}

test unknown-slot {an unknown slot fails} -body {
    arrays::slot 1 ch99
} -returnCodes error -match glob -result {*}

cleanupTests
