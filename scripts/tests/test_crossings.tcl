# ----------------------------------------------------------------------------
# test_crossings.tcl    Tests of the crossing-corner table
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. crossings.tcl]

set cases [file join [file dirname [info script]] .. .. tests cases crossings]
set limits [file join $cases limits.toml]

test limits-read {rows and bounds are read, the stretch row is left out} -body {
    set rows [crossings::limits $limits]
    list [llength $rows] [dict get [lindex $rows 0] max] [dict get [lindex $rows 1] min]
} -result {2 100 60}

test figures-read {values of a row over the run's ramps} -body {
    lassign [crossings::figures $cases startup@hot] status figures
    list $status [dict get $figures startup]
} -result {0 {23.244 0.3}}

test max-judged {a max is met below and missed above} -body {
    set row {name startup figure startup.start_us max 100}
    list [lindex [crossings::judge 0 {startup 23.2} startup $row] 1] \
         [lindex [crossings::judge 0 {startup 123.5} startup $row] 1]
} -result {pass fail}

test min-judged {a min is met above and missed below} -body {
    set row {name stability_diff figure stability.pm_diff_deg min 60}
    list [lindex [crossings::judge 0 {stability_diff 71.5} stability_diff $row] 1] \
         [lindex [crossings::judge 0 {stability_diff 59.9} stability_diff $row] 1]
} -result {pass fail}

test worst-either-order {the worse end is judged whatever the order of values} -body {
    list [crossings::judge 0 {startup {0.3 120.5}} startup {max 100}] \
         [crossings::judge 0 {startup {120.5 0.3}} startup {max 100}] \
         [crossings::judge 0 {stability_diff {61 59}} stability_diff {min 60}]
} -result {{120.5 fail} {120.5 fail} {59 fail}}

test samples {the worst sample of a mismatch run is judged} -body {
    lassign [crossings::figures $cases threshold@hot] status figures
    crossings::judge $status $figures threshold {max 12}
} -result {13.5 fail}

test failed-run {a run that failed with no value is a failure} -body {
    lassign [crossings::figures $cases stability@cold] status figures
    crossings::judge $status $figures stability_diff {min 60}
} -result {{no figure (run exit 1)} fail}

test table {one miss and one failed run are both counted} -body {
    lassign [crossings::table $cases $limits {startup stability} {hot cold}] text failures
    list $failures [regexp {123.5 \(missed\)} $text] [regexp {run exit 1} $text]
} -result {2 1 1}

test missing-log {a missing log fails} -body {
    crossings::table $cases $limits {startup} {hot nowhere}
} -returnCodes error -match glob -result {no log*}

test garbled-value {a value that is no number fails} -body {
    crossings::figures $cases garbled@hot
} -returnCodes error -match glob -result {*not a number*}

test garbled-header {a table of another form fails} -body {
    crossings::figures $cases badhead@hot
} -returnCodes error -match glob -result {unknown header*}

test no-table {a run that wrote no table gives no value} -body {
    lassign [crossings::figures $cases nolist@hot] status figures
    crossings::judge $status $figures startup {max 100}
} -result {{not printed} fail}

test no-exit-line {a log cut before its exit line fails} -body {
    set path [makeFile "startup hot" cut@hot.txt]
    crossings::figures [file dirname $path] cut@hot
} -returnCodes error -match glob -result {no exit status*}

test unknown-bench {a bench that no limit names fails} -body {
    crossings::table $cases $limits {clocks} {hot}
} -returnCodes error -match glob -result {no limit names*}

test document {corners come from the configuration with their passives} -body {
    lassign [crossings::document $cases $limits [file join $cases corners.toml] {startup} {hot cold}] text failures
    list $failures [regexp {\| hot \| ff \| 1.08 \| 85 \| bcs \|} $text] [regexp {\| cold \| ss \| 1.32 \| -20 \| typical \|} $text]
} -result {1 1 1}

test unknown-corner {a corner that the configuration lacks fails} -body {
    crossings::document $cases $limits [file join $cases corners.toml] {startup} {hot warm}
} -returnCodes error -match glob -result {corner warm*}

cleanupTests
