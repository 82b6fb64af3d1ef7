# ----------------------------------------------------------------------------
# test_memory.tcl    Tests of the inter-slot memory figure
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. post.tcl]

test known {5 mV of change in 0.5 V is -40 dB} -body {
    format %.3f [post::memory_share {{0.5 0.004 0 0 0 0.3} {-0.5 -0.006 0 0 0 0.3}} 0.5 -0.5]
} -result -40.000

test worst-either-order {the largest OTA is picked in either order} -body {
    set a [post::memory_share {{0.5 0.005 0.001 0 0 0.3} {-0.5 -0.005 -0.001 0 0 0.3}} 0.5 -0.5]
    set b [post::memory_share {{0.5 0.001 0.005 0 0 0.3} {-0.5 -0.001 -0.005 0 0 0.3}} 0.5 -0.5]
    list [format %.3f $a] [format %.3f $b]
} -result {-40.000 -40.000}

test levels-as-printed {levels written as 1 and -1 match 1.0 and -1.0} -body {
    format %.3f [post::memory_share {{1 0.004 0 0 0 0.3} {-1 -0.006 0 0 0 0.3}} 1.0 -1.0]
} -result -40.000

test missing-level {a missing sign fails} -body {
    post::memory_share {{0.5 0.004 0 0 0 0.3}} 0.5 -0.5
} -returnCodes error -match glob -result {no runs*}

test row {a run's row gets its level in front} -setup {
    set path [makeFile "0.004 0 0 0 0.3\n" row.txt]
} -body {
    post::memory_row $path -0.5
} -cleanup {
    removeFile row.txt
} -result {-0.5 0.004 0 0 0 0.3}

test garbled {a garbled row fails} -setup {
    set path [makeFile "0.004 x 0 0 0.3\n" row.txt]
} -body {
    post::memory_row $path 0.5
} -cleanup {
    removeFile row.txt
} -returnCodes error -match glob -result {*no number*}

test short-row {a row with a column missing fails} -setup {
    set path [makeFile "0.004 0 0 0.3\n" row.txt]
} -body {
    post::memory_row $path 0.5
} -cleanup {
    removeFile row.txt
} -returnCodes error -match glob -result {*not 5}

test missing-file {a missing row fails} -body {
    post::memory_row /nonexistent/memory_row.txt 0.5
} -returnCodes error -match glob -result {no table*}

test missing-deck {a rerun without the deck fails} -body {
    post::memory_rerun /nonexistent -0.5
} -returnCodes error -match glob -result {no deck*}

cleanupTests
