# ----------------------------------------------------------------------------
# test_rectifier.tcl    Tests of the rectifier latch check
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. rectifier.tcl]

# A run of strobes on a 1 us grid at vdd = 1.2 V. Each entry of 'levels' is
# the input that one strobe decides on. The latch follows the input 10 ns
# into the strobe, and p1 rises 200 ns after the strobe ends. 'events' adds
# {time name value} points, and 'flips' moves a change of q and qb to a time.
proc run {levels {events {}} {flips {}}} {
    set vdd 1.2
    set times {}
    set q 0.0
    set state {}
    set k 0
    foreach level $levels {
        set base [expr {$k*1e-6}]
        set decided [expr {$level > 0 ? $vdd : 0.0}]
        lappend times \
            [list [expr {$base + 100e-9}] strobe 0.0 q $q input $level p1 0.0] \
            [list [expr {$base + 101e-9}] strobe $vdd q $q input $level p1 0.0] \
            [list [expr {$base + 110e-9}] strobe $vdd q $q input $level p1 0.0] \
            [list [expr {$base + 111e-9}] strobe $vdd q $decided input $level p1 0.0] \
            [list [expr {$base + 300e-9}] strobe $vdd q $decided input $level p1 0.0] \
            [list [expr {$base + 301e-9}] strobe 0.0 q $decided input $level p1 0.0] \
            [list [expr {$base + 500e-9}] strobe 0.0 q $decided input $level p1 0.0] \
            [list [expr {$base + 501e-9}] strobe 0.0 q $decided input $level p1 $vdd] \
            [list [expr {$base + 900e-9}] strobe 0.0 q $decided input $level p1 $vdd] \
            [list [expr {$base + 901e-9}] strobe 0.0 q $decided input $level p1 0.0]
        set q $decided
        incr k
    }
    foreach event $events {
        lappend times [list [lindex $event 0] extra [lrange $event 1 end]]
    }
    set times [lsort -real -index 0 $times]

    set table [dict create time {}]
    foreach name $rectifier::names {
        dict set table $name {}
    }
    set current [dict create strobe 0.0 q 0.0 input 0.0 p1 0.0 oa 0.0 ob 0.0]
    foreach point $times {
        set time [lindex $point 0]
        if {[lindex $point 1] eq "extra"} {
            dict set current {*}[lindex $point 2]
            set extra 1
        } else {
            set current [dict merge $current [lrange $point 1 end]]
            set extra 0
        }
        set qv [dict get $current q]
        foreach flip $flips {
            if {$time >= $flip} {
                set qv [expr {$vdd - $qv}]
            }
        }
        if {$extra && [dict exists [lindex $point 2] q]} {
            set qv [dict get [lindex $point 2] q]
            dict set current q $qv
        }
        dict lappend table time $time
        dict lappend table strobe [dict get $current strobe]
        dict lappend table p1 [dict get $current p1]
        dict lappend table q $qv
        dict lappend table qb [expr {$vdd - $qv}]
        dict lappend table oa [dict get $current oa]
        dict lappend table ob [dict get $current ob]
        dict lappend table straight 0.0
        dict lappend table crossed 0.0
        dict lappend table diff [dict get $current input]
        dict lappend table out 0.0
    }
    return $table
}

proc figure {result name} {
    dict get [lindex $result 0] $name
}

# the table as the bench's wrdata writes it
proc written {table} {
    set lines {}
    set count [llength [dict get $table time]]
    for {set i 0} {$i < $count} {incr i} {
        set time [lindex [dict get $table time] $i]
        set line {}
        foreach name $rectifier::names {
            lappend line $time [lindex [dict get $table $name] $i]
        }
        lappend lines [join $line " "]
    }
    join $lines \n
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
test clean {a latch that follows every strobe passes} -body {
    set result [rectifier::check [run {0.3 -0.3 0.02 -0.02}] 1.2]
    list [figure $result latch_breaches] [figure $result latch_changes] \
        [figure $result wrong_decisions] [figure $result decisions_checked]
} -result {0 8 0 4}

test breach {a flip with strobe low is a breach, at its own time} -body {
    set result [rectifier::check [run {0.3 -0.3 0.3} {{1.599e-6 p1 1.2} {1.6e-6 p1 1.2}} {1.6e-6}] 1.2]
    list [figure $result latch_breaches] [lindex $result 2]
} -result {2 {{q rises at 1.5995 us with strobe low} {qb falls at 1.5995 us with strobe low}}}

test step {a change in the step where strobe rises is inside the pulse} -body {
    set table [run {0.3 -0.3}]
    set times [dict get $table time]
    set at [lsearch -real -exact $times 1.111e-6]
    set strobe [lreplace [dict get $table strobe] [expr {$at - 2}] $at 0.0 0.0 1.0]
    dict set table strobe $strobe
    list [figure [rectifier::check $table 1.2] latch_breaches] \
        [format %.2f [rectifier::value_at $table strobe 1.1105e-6]]
} -result {0 0.50}

test wrong {a decision against the input's sign counts} -body {
    set table [run {0.3 -0.3 0.3}]
    dict set table diff [lmap value [dict get $table diff] {expr {-$value}}]
    figure [rectifier::check $table 1.2] wrong_decisions
} -result {3}

test small {inputs below 10 mV are not judged for sign} -body {
    set table [run {0.3 0.002 -0.3}]
    figure [rectifier::check $table 1.2] decisions_checked
} -result {2}

test droop {a 30 mV dip of q after p1 rises gives 30 mV} -body {
    set result [rectifier::check [run {0.3 -0.3} {{0.52e-6 q 1.17} {0.53e-6 q 1.2}}] 1.2]
    format %.2f [figure $result latch_droop_mv]
} -result {30.00}

test peak {the larger reset peak of two edges is taken, in either order} -body {
    set first [run {0.3 -0.3} {{0.51e-6 oa 0.04} {0.52e-6 oa 0.0} {1.51e-6 ob 0.07} {1.52e-6 ob 0.0}}]
    set second [run {0.3 -0.3} {{0.51e-6 oa 0.07} {0.52e-6 oa 0.0} {1.51e-6 ob 0.04} {1.52e-6 ob 0.0}}]
    list [format %.1f [figure [rectifier::check $first 1.2] reset_peak_mv]] \
        [format %.1f [figure [rectifier::check $second 1.2] reset_peak_mv]]
} -result {70.0 70.0}

test reports {one report for each rising p1} -body {
    llength [lindex [rectifier::check [run {0.3 -0.3 0.3}] 1.2] 1]
} -result {3}

# ----------------------------------------------------------------------------
# Files and bad runs
# ----------------------------------------------------------------------------
test file {the table is read back as written} -body {
    set path [makeFile [written [run {0.3 -0.3}]] rectifier.txt]
    figure [rectifier::check [rectifier::read_table $path] 1.2] latch_changes
} -result {4}

test missing {a missing table fails} -body {
    rectifier::read_table [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {no waveform file *}

test garbled {a word in the table fails} -body {
    set text [written [run {0.3 -0.3}]]
    set path [makeFile [string map {"0.3 " "nan3 "} $text] rectifier.txt]
    rectifier::read_table $path
} -returnCodes error -match glob -result {*which is no number}

test short {a line with a column missing fails} -body {
    set path [makeFile "0 1 0 1 0 1\n" rectifier.txt]
    rectifier::read_table $path
} -returnCodes error -match glob -result {*has 6 columns, not 20}

test backwards {a time that runs backwards fails} -body {
    set lines [split [string trim [written [run {0.3 -0.3}]]] \n]
    set swapped [concat [lrange $lines 0 1] [list [lindex $lines 3] [lindex $lines 2]] [lrange $lines 4 end]]
    set path [makeFile [join $swapped \n] rectifier.txt]
    rectifier::read_table $path
} -returnCodes error -match glob -result {*time runs backwards at *}

test unresolved {a latch left between the rails at strobe end fails} -body {
    set table [run {0.3 -0.3}]
    dict set table q [lmap time [dict get $table time] value [dict get $table q] {
        expr {$time > 0.2e-6 && $time < 0.4e-6 ? 0.6 : $value}
    }]
    dict set table qb [lmap value [dict get $table q] {expr {1.2 - $value}}]
    rectifier::check $table 1.2
} -returnCodes error -match glob -result {q = 0.600 V and qb = 0.600 V when strobe falls*}

test no_strobe {a run with no strobe fails} -body {
    set table [run {0.3 -0.3}]
    dict set table strobe [lmap value [dict get $table strobe] {expr {0.0}}]
    rectifier::check $table 1.2
} -returnCodes error -result {the run holds no whole strobe}

test no_sure_input {a run with only small inputs fails} -body {
    rectifier::check [run {0.002 -0.002}] 1.2
} -returnCodes error -match glob -result {no strobe saw an input beyond*}

cleanupTests
