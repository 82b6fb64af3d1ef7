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

test figures-read {figures of the bench's own line} -body {
    lassign [crossings::figures [file join $cases startup@hot.txt] startup] status figures
    list $status [dict get $figures start_us]
} -result {0 23.244}

test max-judged {a max is met below and missed above} -body {
    set row {figure startup.start_us max 100}
    list [lindex [crossings::judge 0 {start_us 23.2} start_us $row] 1] \
         [lindex [crossings::judge 0 {start_us 123.5} start_us $row] 1]
} -result {pass fail}

test min-judged {a min is met above and missed below} -body {
    set row {figure stability.pm_diff_deg min 60}
    list [lindex [crossings::judge 0 {pm_diff_deg 71.5} pm_diff_deg $row] 1] \
         [lindex [crossings::judge 0 {pm_diff_deg 59.9} pm_diff_deg $row] 1]
} -result {pass fail}

test failed-run {a run that exited non-zero fails whatever it printed} -body {
    crossings::judge 1 {start_us 20} start_us {max 100}
} -result {{run failed (exit 1)} fail}

test table {one miss and one failed run are both counted} -body {
    lassign [crossings::table $cases $limits {startup stability} {hot cold}] text failures
    list $failures [regexp {123.5 \(missed\)} $text] [regexp {run failed} $text]
} -result {2 1 1}

test missing-log {a missing log fails} -body {
    crossings::table $cases $limits {startup} {hot nowhere}
} -returnCodes error -match glob -result {no log*}

test garbled-log {a figure that is no number fails} -body {
    crossings::figures [file join $cases garbled@hot.txt] garbled
} -returnCodes error -match glob -result {*not a number*}

test no-exit-line {a log cut before its exit line fails} -body {
    set path [makeFile "startup hot: start_us=1" cut@hot.txt]
    crossings::figures $path startup
} -returnCodes error -match glob -result {no exit status*}

test unknown-bench {a bench that no limit names fails} -body {
    crossings::table $cases $limits {clocks} {hot}
} -returnCodes error -match glob -result {no limit names*}

test worst-of-lines {the worst of several lines is judged, in either order} -body {
    lassign [crossings::figures [file join $cases startup@ramps.txt] startup] status figures
    set row {figure startup.start_us max 20}
    list [crossings::judge $status $figures start_us $row] \
         [crossings::judge 0 {start_us {0.3 20.5}} start_us $row] \
         [crossings::judge 0 {start_us {61 59}} start_us {min 60}]
} -result {{20.5 fail} {20.5 fail} {59 fail}}

test document {corners come from the configuration with their passives} -body {
    lassign [crossings::document $cases $limits [file join $cases corners.toml] {startup} {hot cold}] text failures
    list $failures [regexp {\| hot \| ff \| 1.08 \| 85 \| bcs \|} $text] [regexp {\| cold \| ss \| 1.32 \| -20 \| typical \|} $text]
} -result {1 1 1}

test unknown-corner {a corner that the configuration lacks fails} -body {
    crossings::document $cases $limits [file join $cases corners.toml] {startup} {hot warm}
} -returnCodes error -match glob -result {corner warm*}

cleanupTests
