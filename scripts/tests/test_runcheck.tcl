# ----------------------------------------------------------------------------
# test_runcheck.tcl    Tests of the clock discipline check
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. runcheck.tcl]

tcltest::configure -tmpdir [file join [file dirname [file normalize [info script]]] .. .. build tests]
file mkdir [tcltest::temporaryDirectory]
set folder [makeDirectory runcheck_records]

# Two periods of 24 us from slot 3: seq_clk rises at 12.2 and 36.2 us, the
# bus follows 0.2 ns later, strobe is high for 200 ns before each seq_clk,
# and the latch flips 5 ns into the second strobe. Each {time code value}
# in extra is added, each code in drop is taken out of the dump.
proc record {name {extra {}} {drop {}}} {
    set codes {! seq_clk \" rst_n # slot_0 $ slot_1 % slot_2 & slot_3 ' clear ( strobe ) q * qb}
    set start {! 0 \" 1 # 0 $ 0 % 0 & 1 ' 0 ( 0 ) 0 * 1}
    set events {
        12000000 ( 1   12200000 ( 0   12204000 ! 1   12204200 # 1   12204200 & 0
        24200000 ! 0   36000000 ( 1   36005000 ) 1   36005000 * 0   36200000 ( 0
        36204000 ! 1   36204200 # 0   36204200 $ 1   48200000 ! 0
    }
    lappend events {*}$extra
    set lines [list {$date today $end} {$version ngspice 45 $end} {$timescale 1 ps $end}]
    dict for {code signal} $codes {
        if {$code ni $drop} {
            lappend lines "\$var wire 1 $code $signal \$end"
        }
    }
    lappend lines {$enddefinitions $end} {$dumpvars}
    dict for {code value} $start {
        if {$code ni $drop} {
            lappend lines "$value$code"
        }
    }
    lappend lines {$end}
    set times [dict create]
    foreach {time code value} $events {
        if {$code ni $drop} {
            dict lappend times $time "$value$code"
        }
    }
    foreach time [lsort -integer [dict keys $times]] {
        lappend lines "#$time" {*}[dict get $times $time]
    }
    set path [file join $::folder $name.vcd]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

test clean {a clean record passes, with its counts} -body {
    runcheck::check [runcheck::read [record clean]] 2
} -result {clocks 2 bus_changes 4 latch_changes 2}

test mid-period {a bus change in the middle of a period fails} -body {
    runcheck::check [runcheck::read [record mid {20000000 % 1 20000000 $ 0}]] 2
} -returnCodes error -match glob -result {slot_1 changes at 20.000000 us*}

test late-bus {a bus change 5 ns after seq_clk fails} -body {
    runcheck::check [runcheck::read [record late {36209200 % 1 36209400 % 0}]] 2
} -returnCodes error -match glob -result {slot_2 changes at 36.209200 us*}

test two-hot {two slot bits high after a seq_clk edge fail} -body {
    runcheck::check [runcheck::read [record twohot {12204200 % 1}]] 2
} -returnCodes error -match glob -result {*not one-hot after the seq_clk edge at 12.204000 us}

test clear-rises {clear rising with rst_n high fails} -body {
    runcheck::check [runcheck::read [record clear {12204200 ' 1}]] 2
} -returnCodes error -match glob -result {clear rises at 12.204200 us with rst_n high}

test clear-after-reset {clear rising under reset passes} -body {
    runcheck::check [runcheck::read [record reset {5000000 \" 0 5000100 ' 1 6000000 \" 1 12204200 ' 0}]] 2
} -result {clocks 2 bus_changes 4 latch_changes 2}

test latch-outside-strobe {q changing with strobe low fails} -body {
    runcheck::check [runcheck::read [record latch {30000000 ) 1}]] 2
} -returnCodes error -match glob -result {q changes at 30.000000 us with strobe low}

test latch-equal {q and qb equal at the end of a strobe fail} -body {
    runcheck::check [runcheck::read [record equal {36010000 * 1}]] 2
} -returnCodes error -match glob -result {q and qb are equal*36.200000 us}

test short {a record with fewer seq_clk edges than periods fails} -body {
    runcheck::check [runcheck::read [record short]] 3
} -returnCodes error -match glob -result {*holds 2 seq_clk edges, not 3}

test missing {a missing record fails} -body {
    runcheck::read [file join $folder none.vcd]
} -returnCodes error -match glob -result {no event record*}

test no-signal {a record without the latch fails} -body {
    runcheck::read [record nolatch {} {)}]
} -returnCodes error -match glob -result {*no signal q}

test garbled {a garbled line fails} -body {
    runcheck::read [record garbled {20000000 @ 1}]
} -returnCodes error -match glob -result {*unreadable line '1@'}

test unknown {an unknown level fails} -body {
    runcheck::check [runcheck::read [record unknown {20000000 # x}]] 2
} -returnCodes error -match glob -result {slot_0 goes to x at 20.000000 us}

test empty {an empty file fails} -body {
    set path [file join $folder empty.vcd]
    close [open $path w]
    runcheck::read $path
} -returnCodes error -match glob -result {*no signal*}

cleanupTests
