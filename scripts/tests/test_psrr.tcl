# ----------------------------------------------------------------------------
# test_psrr.tcl    Tests of the paired-run supply rejection
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. psrr.tcl]

set period [expr {1.0/$reference::master_hz}]

# A run in wrdata form over 22 periods at 0.1 us: an offset ring common to
# both runs, and a response that holds each period's value through the
# period after the step. response is a list of {period volts}.
proc run_file {name step_volts response} {
    set lines {}
    set start $psrr::start_s
    set at [expr {$start + 1*$::period}]
    for {set i 0} {$i <= 5270} {incr i} {
        set t [expr {$i*1e-7}]
        set n [expr {int(floor(($t - $start)/$::period))}]
        set out [expr {0.002*exp(-$t/2e-4)*cos(2*$reference::pi*1317.4*$t)}]
        foreach item $response {
            lassign $item p volts
            if {$n == $p} {
                set out [expr {$out + $volts}]
            }
        }
        set vdd [expr {$t < $at ? 1.2 : 1.2 + $step_volts}]
        lappend lines [format "%.7e %.9e %.7e %.9e" $t $out $t $vdd]
    }
    makeFile [join $lines \n] $name
}

proc measure {stepped flat} {
    set data_s [wave::read $stepped {out vdd}]
    set data_f [wave::read $flat {out vdd}]
    psrr::change [psrr::period_samples $data_s 1 20] [psrr::period_samples $data_f 1 20]
}

test offset-ring-no-step {the same offset ring in both runs is no supply response} -setup {
    set a [run_file a.txt 0.05 {}]
    set b [run_file b.txt 0 {}]
} -body {
    lindex [measure $a $b] 0
} -cleanup {
    removeFile a.txt
    removeFile b.txt
} -result 0.0

test offset-ring-fails {identical runs give no figure} -body {
    psrr::db 0.0 0.05
} -returnCodes error -match glob -result {*identical*}

test known-step {1 mV in period 6 gives 33.98 dB, worst in slot 2} -setup {
    set a [run_file a.txt 0.05 {{6 0.001} {9 0.0004}}]
    set b [run_file b.txt 0 {}]
} -body {
    lassign [measure $a $b] worst index
    list [format %.6f $worst] [expr {(1 + $index) % 4}] [format %.2f [psrr::db $worst 0.05]]
} -cleanup {
    removeFile a.txt
    removeFile b.txt
} -result {0.001000 2 33.98}

test sign {a falling response counts as much as a rising one} -setup {
    set a [run_file a.txt 0.05 {{6 -0.001}}]
    set b [run_file b.txt 0 {}]
} -body {
    format %.6f [lindex [measure $a $b] 0]
} -cleanup {
    removeFile a.txt
    removeFile b.txt
} -result 0.001000

test worst-either-order {the larger response is picked whichever slot comes first} -setup {
    set a [run_file a.txt 0.05 {{5 0.0003} {10 0.0007}}]
    set b [run_file b.txt 0.05 {{5 0.0007} {10 0.0003}}]
    set c [run_file c.txt 0 {}]
} -body {
    list [expr {[lindex [measure $a $c] 1] + 1}] [expr {[lindex [measure $b $c] 1] + 1}]
} -cleanup {
    removeFile a.txt
    removeFile b.txt
    removeFile c.txt
} -result {10 5}

test outside-window {a response before the step's period is left out} -setup {
    set a [run_file a.txt 0.05 {{0 0.01} {3 0.0005}}]
    set b [run_file b.txt 0 {}]
} -body {
    format %.6f [lindex [measure $a $b] 0]
} -cleanup {
    removeFile a.txt
    removeFile b.txt
} -result 0.000500

test main-known {the bench call prints 33.98 dB for 1 mV} -setup {
    set a [run_file a.txt 0.05 {{6 0.001}}]
    set b [run_file b.txt 0 {}]
} -body {
    set printed [exec tclsh [file join [file dirname [info script]] .. psrr.tcl] $a $b 1 20 0.05]
    regexp {psrr_db = (\S+)} $printed -> db
    set db
} -cleanup {
    removeFile a.txt
    removeFile b.txt
} -result 33.979

test swapped-runs {runs given in the wrong order fail} -setup {
    set a [run_file a.txt 0.05 {{6 0.001}}]
    set b [run_file b.txt 0 {}]
} -body {
    psrr::main [list $b $a 1 20 0.05]
} -cleanup {
    removeFile a.txt
    removeFile b.txt
} -returnCodes error -match glob -result {*supply moved*}

test half-step {a stepped run whose supply moved 25 mV fails} -setup {
    set a [run_file a.txt 0.025 {{6 0.001}}]
    set b [run_file b.txt 0 {}]
} -body {
    psrr::main [list $a $b 1 20 0.05]
} -cleanup {
    removeFile a.txt
    removeFile b.txt
} -returnCodes error -match glob -result {*not 50.00 mV*}

test unequal-counts {sample lists of unequal length fail} -body {
    psrr::change {0.1 0.2 0.3} {0.1 0.2}
} -returnCodes error -match glob -result {*3 samples*}

test missing-file {a missing run fails} -body {
    psrr::main [list /nonexistent/a.txt /nonexistent/b.txt 1 20 0.05]
} -returnCodes error -match glob -result {no waveform file*}

test garbled-file {a run with a broken line fails} -setup {
    set path [makeFile "0 0.1 0 1.2\n1e-7 x 1e-7 1.2\n" garbled.txt]
} -body {
    psrr::main [list $path $path 1 20 0.05]
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*no number*}

cleanupTests
