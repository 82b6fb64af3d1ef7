# ----------------------------------------------------------------------------
# test_flow.tcl    Tests of the flow report readers
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. flow.tcl]

# ----------------------------------------------------------------------------
# Router
# ----------------------------------------------------------------------------

set routing {
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
}
set two_listed "  violation type: Short\n    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n  violation type: Metal2 Spacing\n"

test route-last {the count after the last iteration is taken, not the first} -body {
    flow::route_violations $routing $two_listed
} -result 2

test route-clean {a clean route with an empty report gives zero} -body {
    flow::route_violations "$routing\[INFO DRT-0199\]   Number of violations = 0.\n" {}
} -result 0

test route-mismatch {a report that lists other than the count fails} -body {
    flow::route_violations $routing {}
} -returnCodes error -match glob -result {*counts 2*lists 0*}

test route-missing {a log without a count fails} -body {
    flow::route_violations "\[INFO DRT-0180\] Post processing.\n" {}
} -returnCodes error -match glob -result {*no violation count*}

test route-garbled {a count that is no number fails} -body {
    flow::route_violations "\[INFO DRT-0199\]   Number of violations = 1e2.\n" {}
} -returnCodes error -match glob -result {*no count*}

# ----------------------------------------------------------------------------
# KLayout DRC
# ----------------------------------------------------------------------------

proc database {items} {
    set text "<?xml version='1.0'?>\n<report-database>\n <categories>\n"
    foreach rule {Act.a M1.b} {
        append text "  <category>\n   <name>'$rule'</name>\n  </category>\n"
    }
    append text " </categories>\n <items>\n"
    for {set index 0} {$index < $items} {incr index} {
        append text "  <item>\n   <category>'M1.b'</category>\n  </item>\n"
    }
    return [append text " </items>\n</report-database>\n"]
}
set finished "INFO | Total DRC Run time: 211.10 seconds\n"

test drc-count {three items are counted as three} -body {
    flow::klayout_violations [database 3] $finished {Act.a M1.b}
} -result 3

test drc-clean {a clean report gives zero} -body {
    flow::klayout_violations [database 0] $finished {Act.a M1.b}
} -result 0

test drc-unfinished {a run that did not end fails} -body {
    flow::klayout_violations [database 0] "INFO | Running metal1 table\n" {Act.a}
} -returnCodes error -match glob -result {*did not finish*}

test drc-rule-missing {a report without a required rule fails} -body {
    flow::klayout_violations [database 0] $finished {Act.a NW.a}
} -returnCodes error -match glob -result {*lacks rule NW.a*}

test drc-rule-literal {a rule name is matched exactly, not as a pattern} -body {
    flow::klayout_violations [database 0] $finished {M1xb}
} -returnCodes error -match glob -result {*lacks rule M1xb*}

test drc-garbled {a cut-off report fails} -body {
    flow::klayout_violations [string range [database 2] 0 200] $finished {Act.a}
} -returnCodes error -match glob -result {*no report database*}

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

test slack-slow-worst {the slow corner is taken where it is worse} -body {
    flow::worst_slack "slack setup slow -0.5000\nslack setup fast 1.2000\n" setup
} -result -0.5000

test slack-fast-worst {the fast corner is taken where it is worse} -body {
    flow::worst_slack "slack hold slow 0.2987\nslack hold fast 0.1245\n" hold
} -result 0.1245

test slack-check-kept {setup lines are not read as hold} -body {
    flow::worst_slack "slack setup slow 0.0100\nslack setup fast 0.0200\nslack hold slow 3.0\nslack hold fast 4.0\n" hold
} -result 3.0

test slack-corner-missing {a missing corner fails} -body {
    flow::worst_slack "slack setup slow 5.7523\n" setup
} -returnCodes error -match glob -result {*at fast printed 0 times*}

test slack-twice {a corner printed twice fails} -body {
    flow::worst_slack "slack setup slow 1\nslack setup slow 2\nslack setup fast 3\n" setup
} -returnCodes error -match glob -result {*2 times*}

test slack-unconstrained {an unconstrained slack fails} -body {
    flow::worst_slack "slack setup slow 1000000000000000019884624838656.0000\nslack setup fast 1.0\n" setup
} -returnCodes error -match glob -result {*no finite time*}

test slack-garbled {a slack that is no number fails} -body {
    flow::worst_slack "slack hold slow INF\nslack hold fast 0.1\n" hold
} -returnCodes error -match glob -result {*no finite time*}

test slack-nan {a slack that is not a number fails} -body {
    flow::worst_slack "slack hold slow NaN\nslack hold fast 0.1\n" hold
} -returnCodes error -match glob -result {*no finite time*}

# ----------------------------------------------------------------------------
# Flow variables
# ----------------------------------------------------------------------------

test variable-known {a printed list is read whole} -body {
    flow::variable_value "SLOW_LIB_FILES: /a/slow.lib /b/slow.lib \nFAST_LIB_FILES: /a/fast.lib\n" SLOW_LIB_FILES
} -result {/a/slow.lib /b/slow.lib}

test variable-empty {an empty list fails} -body {
    flow::variable_value "FAST_LIB_FILES: \n" FAST_LIB_FILES
} -returnCodes error -match glob -result {*no FAST_LIB_FILES*}

test variable-missing {a list that was not printed fails} -body {
    flow::variable_value "SLOW_LIB_FILES: /a/slow.lib\n" FAST_LIB_FILES
} -returnCodes error -match glob -result {*0 times*}

cleanupTests
