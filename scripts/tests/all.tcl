# ----------------------------------------------------------------------------
# all.tcl    Runs every script test and counts the results
# ----------------------------------------------------------------------------

package require tcltest

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# each file in a child interpreter, so one file's state cannot mask another's
# the measurement scripts' tests and the flow script's
set root [file dirname [file dirname $here]]
set paths [lsort [glob -nocomplain -directory $here test_*.tcl]]
lappend paths {*}[lsort [glob -nocomplain -directory [file join $root flow tests] test_*.tcl]]
foreach path $paths {
    set child [interp create]
    $child eval [list set ::argv {}]
    $child eval {package require tcltest}
    $child eval {tcltest::configure -verbose {}}
    $child eval {
        rename tcltest::cleanupTests tcltest::cleanupOriginal
        proc tcltest::cleanupTests {args} {
            foreach kind {Passed Failed Skipped} {
                set ::counted($kind) $tcltest::numTests($kind)
            }
            tcltest::cleanupOriginal
        }
    }
    if {[catch {$child eval [list source $path]} message]} {
        puts "[file tail $path]: could not run: $message"
        incr failed
    } else {
        if {![$child eval {info exists ::counted(Passed)}]} {
            puts "[file tail $path]: never reached cleanupTests"
            incr failed
        } else {
            incr passed [$child eval {set ::counted(Passed)}]
            incr failed [$child eval {set ::counted(Failed)}]
            if {[$child eval {set ::counted(Skipped)}] > 0} {
                puts "[file tail $path]: a skipped test counts as failed"
                incr failed [$child eval {set ::counted(Skipped)}]
            }
        }
    }
    interp delete $child
}

if {$passed + $failed == 0} {
    puts "no test ran"
    set failed 1
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
