# ----------------------------------------------------------------------------
# test_offset.tcl    Tests of the difference offset figure
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. offset.tcl]

# rows of a model run: each slot's ota d settles at its own level
proc rows {levels count} {
    set rows {}
    for {set m 0} {$m < 4*$count} {incr m} {
        set slot [expr {$m % 4}]
        set level [lindex $levels $slot]
        set ring [expr {$m < 8 ? 0.1 : 0.0}]
        lappend rows [list $m $slot 0.0 0.0 0.0 [expr {$level + $ring}] 0.0]
    }
    return $rows
}

test levels-known {each slot's level is the mean of its last samples} -body {
    set levels [offset::levels [rows {1e-3 -2e-3 0.5e-3 0.0} 20] 10]
    lmap slot {0 1 2 3} {format %.2f [expr {1e3*[dict get $levels $slot]}]}
} -result {1.00 -2.00 0.50 0.00}

test difference-known {the spread of 1, -2, 0.5 and 0 mV is 3 mV} -body {
    format %.2f [expr {1e3*[offset::difference [offset::levels [rows {1e-3 -2e-3 0.5e-3 0.0} 20] 10]]}]
} -result 3.00

test difference-order {the spread is the same whichever slot holds the extremes} -body {
    list [format %.2f [expr {1e3*[offset::difference [dict create 0 -2e-3 1 1e-3 2 0 3 0]]}]] \
         [format %.2f [expr {1e3*[offset::difference [dict create 0 1e-3 1 0 2 0 3 -2e-3]]}]]
} -result {3.00 3.00}

test short {a slot with too few samples fails} -body {
    offset::levels [rows {0 0 0 0} 5] 10
} -returnCodes error -match glob -result {*fewer than*}

test three-slots {a difference of three slots fails} -body {
    offset::difference [dict create 0 1e-3 1 0 2 0]
} -returnCodes error -match glob -result {*four slots*}

test garbled {a garbled output fails} -body {
    set bad [rows {0 0 0 0} 20]
    lset bad 5 5 abc
    offset::levels $bad 10
} -returnCodes error -match glob -result {*no number*}

cleanupTests
