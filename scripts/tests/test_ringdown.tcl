# ----------------------------------------------------------------------------
# test_ringdown.tcl    Tests of the ring-down fit
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. ringdown.tcl]

proc ring {hz radius count offset} {
    set fs [reference::sample_hz]
    set theta [expr {2*$reference::pi*$hz/$fs}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {$offset + 0.3*$radius**$n*cos($theta*$n + 0.4)}]
    }
    return $samples
}

test known-ring {a damped cosine gives back its pole frequency} -body {
    set found [ringdown::fit [ring 1300.0 0.97 25 0.0] [reference::sample_hz]]
    set theta [expr {2*$reference::pi*1300.0/[reference::sample_hz]}]
    set f0 [expr {[reference::sample_hz]/(2*$reference::pi)*sqrt($theta**2 + log(0.97)**2)}]
    expr {abs([dict get $found f0_hz] - $f0) < 0.01}
} -result 1

test offset-free {a constant offset does not move the pole} -body {
    set a [dict get [ringdown::fit [ring 1300.0 0.97 25 0.0] [reference::sample_hz]] f0_hz]
    set b [dict get [ringdown::fit [ring 1300.0 0.97 25 0.05] [reference::sample_hz]] f0_hz]
    expr {abs($a - $b) < 0.01}
} -result 1

test factor-two {half the frequency is told apart} -body {
    set a [dict get [ringdown::fit [ring 1300.0 0.97 25 0.0] [reference::sample_hz]] f0_hz]
    set b [dict get [ringdown::fit [ring 650.0 0.97 25 0.0] [reference::sample_hz]] f0_hz]
    expr {abs($a/$b - 2.0) < 0.01}
} -result 1

test biquad-ring {the difference equations ring at channel 12's design pole} -body {
    set c [reference::coefficients ch12]
    set samples {}
    foreach state [reference::run $c {0 0.2 0 0} [lrepeat 25 0.0]] {
        lappend samples [lindex $state 1]
    }
    expr {abs([dict get [ringdown::fit $samples [reference::sample_hz]] f0_hz] - 1317.4) < 0.5}
} -result 1

test level-known {a ring about 0.05 V settles at 0.05 V, not at half} -body {
    set level [ringdown::level [lrange [ring 1300.0 0.9 25 0.05] 0 5]]
    expr {abs($level - 0.05) < 1e-9}
} -result 1

test level-sign {a ring about -0.05 V settles below zero} -body {
    expr {[ringdown::level [lrange [ring 1300.0 0.9 25 -0.05] 0 7]] < -0.049}
} -result 1

test level-short {a level from five samples fails} -body {
    ringdown::level [lrange [ring 1300.0 0.9 25 0.05] 0 4]
} -returnCodes error -match glob -result {*6 samples*}

test too-short {a fit of three samples fails} -body {
    ringdown::fit {0.1 0.2 0.1} [reference::sample_hz]
} -returnCodes error -match glob -result {*8 samples*}

test garbled {a sample that is no number fails} -body {
    ringdown::fit [lreplace [ring 1300.0 0.97 25 0.0] 4 4 abc] [reference::sample_hz]
} -returnCodes error -match glob -result {*no number*}

test flat {a flat record fails} -body {
    ringdown::fit [lrepeat 20 0.0] [reference::sample_hz]
} -returnCodes error -match glob -result {*}

test missing-file {a missing waveform file fails} -body {
    ringdown::main [list /nonexistent/ringdown.txt 0 1 25 1317.4]
} -returnCodes error -match glob -result {no waveform file*}

test garbled-file {a waveform file with a broken line fails} -setup {
    set path [makeFile "0 0.1\n1e-6 x\n" garbled.txt]
} -body {
    wave::read $path {out}
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*no number*}

# A waveform whose sample in every period is the ring of that period's slot,
# held for the whole period: slot 1 at hz, the others at 700 Hz
proc ring_file {name hz} {
    set period [expr {1.0/$reference::master_hz}]
    set start [expr {0.5*$period}]
    set fs [reference::sample_hz]
    set lines {}
    for {set n 0} {$n < 104} {incr n} {
        set slot [expr {$n % 4}]
        set m [expr {$n/4}]
        set f [expr {$slot == 1 ? $hz : 700.0}]
        set r 0.97
        set theta [expr {sqrt((2*$reference::pi*$f/$fs)**2 - log($r)**2)}]
        set value [expr {0.3*$r**$m*cos($theta*$m)}]
        foreach fraction {0.0 0.999} {
            lappend lines [format "%.9e %.9e" [expr {$start + ($n + $fraction)*$period}] $value]
        }
    }
    makeFile [join $lines \n] $name
}

test main-known {a ring 1% above the design pole in slot 1 reads 1%} -setup {
    set path [ring_file ring.txt [expr {1.01*1317.4}]]
} -body {
    set printed [exec tclsh [file join [file dirname [info script]] .. ringdown.tcl] $path [expr {0.5/$reference::master_hz}] 1 25 1317.4]
    regexp {f0_error_pct = (\S+)} $printed -> pct
    format %.2f $pct
} -cleanup {
    removeFile ring.txt
} -result 1.00

test main-slot {the other slots' rings are not read as slot 1's} -setup {
    set path [ring_file ring.txt 1317.4]
} -body {
    set printed [exec tclsh [file join [file dirname [info script]] .. ringdown.tcl] $path [expr {0.5/$reference::master_hz}] 1 25 1317.4]
    regexp {f0_hz = (\S+)} $printed -> hz
    expr {abs($hz - 1317.4) < 0.05}
} -cleanup {
    removeFile ring.txt
} -result 1

test pole-not-ringing {a heavily damped ring gives its pole, above its ringing frequency} -body {
    set fs [reference::sample_hz]
    set theta [expr {2*$reference::pi*1300.0/$fs}]
    set samples {}
    for {set n 0} {$n < 25} {incr n} {
        lappend samples [expr {0.8**$n*cos($theta*$n)}]
    }
    set f0 [dict get [ringdown::fit $samples $fs] f0_hz]
    format %.1f $f0
} -result 1351.6

cleanupTests
