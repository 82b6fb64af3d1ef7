# ----------------------------------------------------------------------------
# test_threshold.tcl    Tests of the rectifier threshold search
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. threshold.tcl]

# staircase from -5 mV in 1 mV steps; q goes high from the source 'flip' on,
# and the pins sit 'shift' above the source
proc staircase {flip {shift 0.0} {count 11}} {
    set rows {}
    for {set k 0} {$k < $count} {incr k} {
        set source [expr {-5e-3 + 1e-3*$k}]
        set q [expr {$source >= $flip ? 1.2 : 0.0}]
        lappend rows [list $k $source [expr {$source + $shift}] $q 0.0]
    }
    return $rows
}

proc table {text} {
    set path [makeFile $text staircase.txt]
    return $path
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
test positive {a flip between 2 and 3 mV gives 2.5 mV} -body {
    lassign [threshold::measure [staircase 2.5e-3] 1.2] mv offset
    list [format %.3f $mv] [format %.3f $offset]
} -result {2.500 2.500}

test negative {a flip between -4 and -3 mV gives 3.5 mV, offset negative} -body {
    lassign [threshold::measure [staircase -3.5e-3] 1.2] mv offset
    list [format %.3f $mv] [format %.3f $offset]
} -result {3.500 -3.500}

test pins {the offset follows the pins, the threshold the source} -body {
    lassign [threshold::measure [staircase 0.5e-3 -0.2e-3] 1.2] mv offset
    list [format %.3f $mv] [format %.3f $offset]
} -result {0.500 0.300}

test file {the table is read from a file with its header} -body {
    set path [table "# step source_v pin_v q_v rect_v\n0 -1e-3 -1e-3 1e-7 1e-3\n1 0 0 1e-7 0\n2 1e-3 1e-3 1.19 1e-3\n"]
    lassign [threshold::measure [threshold::read_table $path] 1.2] mv offset
    format %.3f $mv
} -result {0.500}

# ----------------------------------------------------------------------------
# Swapped sign and bad tables
# ----------------------------------------------------------------------------
test swapped {q falling as the source rises fails} -body {
    set rows {}
    foreach row [staircase 1.5e-3] {
        lappend rows [lreplace $row 3 3 [expr {1.2 - [lindex $row 3]}]]
    }
    threshold::measure $rows 1.2
} -returnCodes error -match glob -result {*swapped*}

test never {a staircase with no flip fails} -body {
    threshold::measure [staircase 9e-3] 1.2
} -returnCodes error -match glob -result {*never changes*}

test chatter {a decision that changes twice fails} -body {
    set rows [staircase 0.5e-3]
    lset rows 10 3 0.0
    threshold::measure $rows 1.2
} -returnCodes error -match glob -result {*2 times*}

test falling {a source that does not rise fails} -body {
    set rows [staircase 0.5e-3]
    lset rows 4 1 -4.5e-3
    threshold::measure $rows 1.2
} -returnCodes error -match glob -result {*falls*}

test unresolved {q between the rails fails} -body {
    set rows [staircase 0.5e-3]
    lset rows 6 3 0.6
    threshold::measure $rows 1.2
} -returnCodes error -match glob -result {*neither*}

test missing {a missing table fails} -body {
    threshold::read_table [file join [temporaryDirectory] no_such_table.txt]
} -returnCodes error -match glob -result {*no staircase table*}

test garbled {a word in a row fails} -body {
    threshold::read_table [table "0 -1e-3 -1e-3 0 0\n1 0 x 0 0\n"]
} -returnCodes error -match glob -result {*no number*}

test short-row {a row with a missing column fails} -body {
    threshold::read_table [table "0 -1e-3 -1e-3 0 0\n1 0 0 0\n"]
} -returnCodes error -match glob -result {*4 columns*}

test empty {an empty table fails} -body {
    threshold::read_table [table "# step source_v pin_v q_v rect_v\n"]
} -returnCodes error -match glob -result {*too few*}

cleanupTests
