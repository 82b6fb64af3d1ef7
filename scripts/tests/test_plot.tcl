# ----------------------------------------------------------------------------
# test_plot.tcl    Tests of the PNG plots
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. plot.tcl]

tcltest::configure -tmpdir [file join [file dirname [file normalize [info script]]] .. .. build tests]
file mkdir [tcltest::temporaryDirectory]

proc header {path} {
    set handle [open $path rb]
    set bytes [read $handle 24]
    close $handle
    binary scan $bytes a8Ia4II signature length type width height
    list [string equal $signature \x89PNG\r\n\x1a\n] $type $width $height
}

test known {a two-series plot is an 800 by 400 PNG} -body {
    set path [file join [temporaryDirectory] plot.png]
    plot::png $path [list {{0 1 2} {0 1 0} first lines} {{0 1 2} {1 0 1} second points}] \
        "Test plot" "Time (ms)" "Output (mV)"
    header $path
} -result {1 IHDR 800 400}

test empty {no series fails} -body {
    plot::png [file join [temporaryDirectory] empty.png] {} "Title" "x (s)" "y (V)"
} -returnCodes error -match glob -result {nothing to plot}

test garbled {a point that is no number fails} -body {
    plot::png [file join [temporaryDirectory] garbled.png] [list {{0 1} {0 x} one lines}] "Title" "x (s)" "y (V)"
} -returnCodes error -match glob -result {*no pair of numbers*}

test no-label {a plot without an axis label fails} -body {
    plot::png [file join [temporaryDirectory] bare.png] [list {{0 1} {0 1} one lines}] "Title" "" "y (V)"
} -returnCodes error -match glob -result {*title and both axis labels}

file delete {*}[glob -nocomplain -directory [temporaryDirectory] plot.* garbled.* empty.* bare.*]
cleanupTests
