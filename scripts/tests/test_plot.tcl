# ----------------------------------------------------------------------------
# test_plot.tcl    Tests of the PNG plots
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. plot.tcl]

proc header {path} {
    set handle [open $path rb]
    set bytes [read $handle 33]
    close $handle
    binary scan $bytes a8Ia4II signature length type width height
    list [string equal $signature \x89PNG\r\n\x1a\n] $type $width $height
}

test known {a two-series plot is a 640 by 320 PNG} -setup {
    set path [makeFile {} plot.png]
} -body {
    plot::png $path [list {{0 1 2} {0 1 0}} {{0 1 2} {1 0 1}}]
    header $path
} -cleanup {
    removeFile plot.png
} -result {1 IHDR 640 320}

test line-ends {a line reaches both of its end points} -body {
    set pixels [lrepeat [expr {$plot::width*$plot::height}] {255 255 255}]
    plot::line pixels 10 20 30 25 {0 0 0}
    list [lindex $pixels [expr {20*$plot::width + 10}]] [lindex $pixels [expr {25*$plot::width + 30}]] [lindex $pixels [expr {25*$plot::width + 10}]]
} -result {{0 0 0} {0 0 0} {255 255 255}}

test empty {no series fails} -body {
    plot::png /nonexistent.png {}
} -returnCodes error -match glob -result {nothing to plot}

test garbled {a point that is no number fails} -body {
    plot::png /nonexistent.png [list {{0 1} {0 x}}]
} -returnCodes error -match glob -result {*no pair of numbers*}

cleanupTests
