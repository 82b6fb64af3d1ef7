# ----------------------------------------------------------------------------
# test_threshold.tcl    Tests of the rectifier threshold search
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. threshold.tcl]

# bisection over -32 to +32 mV as the bench runs it; q goes high from the
# source 'flip' on, and the pins sit 'shift' above the source
proc search {flip {shift 0.0} {steps 8}} {
    set low -32e-3
    set high 32e-3
    set rows {}
    for {set k 0} {$k < $steps} {incr k} {
        set level [expr {($low + $high)/2.0}]
        set q [expr {$level >= $flip ? 1.2 : 0.0}]
        lappend rows [list $k $level [expr {$level + $shift}] $q]
        if {$q > 0.6} {
            set high $level
        } else {
            set low $level
        }
    }
    return $rows
}

proc table {text} {
    set path [makeFile $text search.txt]
    return $path
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
test positive {a flip between 2.5 and 2.75 mV gives 2.625 mV} -body {
    lassign [threshold::measure [search 2.6e-3] 1.2] mv offset
    list [format %.3f $mv] [format %.3f $offset]
} -result {2.625 2.625}

test negative {a flip between -3.5 and -3.25 mV gives 3.375 mV, offset negative} -body {
    lassign [threshold::measure [search -3.4e-3] 1.2] mv offset
    list [format %.3f $mv] [format %.3f $offset]
} -result {3.375 -3.375}

test far {a flip near the end of the range is found} -body {
    lassign [threshold::measure [search 21.1e-3] 1.2] mv offset
    format %.3f $mv
} -result {21.125}

test pins {the offset follows the pins, the threshold the source} -body {
    lassign [threshold::measure [search 0.6e-3 -0.2e-3] 1.2] mv offset
    list [format %.3f $mv] [format %.3f $offset]
} -result {0.625 0.425}

test file {the table is read from a file with its header} -body {
    set path [table "# step source_v pin_v q_v\n0 0 0 1e-7\n1 1e-3 1e-3 1.19\n2 0.5e-3 0.5e-3 1.19\n"]
    lassign [threshold::measure [threshold::read_table $path] 1.2] mv offset
    format %.3f $mv
} -result {0.250}

# ----------------------------------------------------------------------------
# Row order
# ----------------------------------------------------------------------------
test reversed {the bracket does not depend on the order of the rows} -body {
    lassign [threshold::measure [lreverse [search 2.6e-3]] 1.2] mv offset
    format %.3f $mv
} -result {2.625}

test closest {the closest rows on either side are taken, in either order} -body {
    set rows {{0 1e-3 1e-3 1.2} {1 0.4e-3 0.4e-3 1.2} {2 -1e-3 -1e-3 0} {3 0.1e-3 0.1e-3 0}}
    set forward [lindex [threshold::measure $rows 1.2] 0]
    set backward [lindex [threshold::measure [lreverse $rows] 1.2] 0]
    list [format %.3f $forward] [format %.3f $backward]
} -result {0.250 0.250}

# ----------------------------------------------------------------------------
# Swapped sign and bad tables
# ----------------------------------------------------------------------------
test swapped {q falling as the source rises fails} -body {
    set rows {}
    foreach row [search 1.5e-3] {
        lappend rows [lreplace $row 3 3 [expr {1.2 - [lindex $row 3]}]]
    }
    threshold::measure $rows 1.2
} -returnCodes error -match glob -result {*swapped*}

test never {a flip outside the range fails} -body {
    threshold::measure [search 40e-3] 1.2
} -returnCodes error -match glob -result {*never changes*}

test mixed {a q high below a q low fails} -body {
    set rows [search 0.6e-3]
    lappend rows {8 -10e-3 -10e-3 1.2}
    threshold::measure $rows 1.2
} -returnCodes error -match glob -result {*high at -10.000 mV but low at 0.500 mV*}

test coarse {a bracket wider than the resolution fails} -body {
    threshold::measure [search 2.6e-3 0.0 6] 1.2
} -returnCodes error -match glob -result {*wider than 0.500 mV*}

test unresolved {q between the rails fails} -body {
    set rows [search 0.6e-3]
    lset rows 6 3 0.6
    threshold::measure $rows 1.2
} -returnCodes error -match glob -result {*neither*}

test missing {a missing table fails} -body {
    threshold::read_table [file join [temporaryDirectory] no_such_table.txt]
} -returnCodes error -match glob -result {*no search table*}

test garbled {a word in a row fails} -body {
    threshold::read_table [table "0 0 0 0\n1 16e-3 x 1.2\n"]
} -returnCodes error -match glob -result {*no number*}

test short-row {a row with a missing column fails} -body {
    threshold::read_table [table "0 0 0 0\n1 16e-3 16e-3\n"]
} -returnCodes error -match glob -result {*3 columns*}

test staircase {a row of the former five-column table fails} -body {
    threshold::read_table [table "0 0 0 0 0\n1 16e-3 16e-3 1.2 0\n"]
} -returnCodes error -match glob -result {*5 columns*}

test empty {an empty table fails} -body {
    threshold::read_table [table "# step source_v pin_v q_v\n"]
} -returnCodes error -match glob -result {*too few*}

cleanupTests
