# ----------------------------------------------------------------------------
# test_nodeset.tcl    Tests of the starting guesses
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. nodeset.tcl]

set log {
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.2
clk                                 9.3314e-09
xdut.vcmo                                  0.6
xdut.xbq1.xs0.bpo                        0.55
vdd#branch                        -2.0e-05

No. of Data Rows : 2454
}

test known {nodes are scaled by the run's vdd, and preset and source nodes are left out} -body {
    set path [makeFile $log run.log]
    set nodes [nodeset::solution $path]
    nodeset::lines $nodes {v(xdut.xbq1.xs0.bpo) 1} [dict get $nodes vdd]
} -cleanup {
    removeFile run.log
} -result {{.nodeset v(clk)={vdd*7.77617e-09}} {.nodeset v(xdut.vcmo)={vdd*0.5}}}

test no-solution {a log without the initial solution fails} -body {
    set path [makeFile "Circuit: x\nNo. of Data Rows : 3\n" run.log]
    nodeset::solution $path
} -cleanup {
    removeFile run.log
} -returnCodes error -match glob -result {*holds no initial transient solution}

test empty-solution {a solution without nodes fails} -body {
    set path [makeFile "Initial Transient Solution\n---\n\nNode Voltage\n---- ----\n\n" run.log]
    nodeset::solution $path
} -cleanup {
    removeFile run.log
} -returnCodes error -match glob -result {*holds no node}

test missing {a missing log fails} -body {
    nodeset::solution /nonexistent/run.log
} -returnCodes error -match glob -result {no run log*}

cleanupTests
