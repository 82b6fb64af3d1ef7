# ----------------------------------------------------------------------------
# test_settle.tcl    Tests of the settling time
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. settle.tcl]

# exponential step of time constant tau, from time 1e-6, sampled every 1 ns
proc exponential {tau step} {
    set times {}
    set values {}
    for {set i 0} {$i <= 10000} {incr i} {
        set t [expr {$i*1e-9}]
        lappend times $t
        if {$t < 1e-6} {
            lappend values 0.6
        } else {
            lappend values [expr {0.6 + $step*(1 - exp(-($t - 1e-6)/$tau))}]
        }
    }
    list $times $values
}

test known {a 100 ns time constant settles to 0.1% in 691 ns} -body {
    lassign [exponential 100e-9 0.3] times values
    set t [settle::time_s $times $values 1e-6 10e-6 0.001]
    expr {abs($t - 690.8e-9) < 3e-9}
} -result 1

test factor-two {a doubled time constant doubles the time} -body {
    lassign [exponential 100e-9 0.3] times values
    set a [settle::time_s $times $values 1e-6 10e-6 0.001]
    lassign [exponential 200e-9 0.3] times values
    set b [settle::time_s $times $values 1e-6 10e-6 0.001]
    expr {abs($b/$a - 2.0) < 0.02}
} -result 1

test falling {a falling step settles alike} -body {
    lassign [exponential 100e-9 -0.3] times values
    set t [settle::time_s $times $values 1e-6 10e-6 0.001]
    expr {abs($t - 690.8e-9) < 3e-9}
} -result 1

test ringing {a late overshoot counts} -body {
    lassign [exponential 100e-9 0.3] times values
    lset values 5000 1.0
    set t [settle::time_s $times $values 1e-6 10e-6 0.001]
    expr {abs($t - 4e-6) < 2e-9}
} -result 1

test disturbance {a held node kicked by 10 mV is judged on the kick} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 10000} {incr i} {
        set t [expr {$i*1e-9}]
        lappend times $t
        lappend values [expr {$t < 1e-6 ? 0.6 : 0.6 + 0.01*exp(-($t - 1e-6)/100e-9)}]
    }
    set t [settle::time_s $times $values 1e-6 10e-6 0.001]
    expr {abs($t - 690.8e-9) < 3e-9}
} -result 1

test empty-window {a window with no samples fails} -body {
    lassign [exponential 100e-9 0.3] times values
    settle::time_s $times $values 20e-6 30e-6 0.001
} -returnCodes error -match glob -result {*no samples*}

test garbled {a value that is no number fails} -body {
    lassign [exponential 100e-9 0.3] times values
    lset values 2000 x
    settle::time_s $times $values 1e-6 10e-6 0.001
} -returnCodes error -match glob -result {*no number*}

# ----------------------------------------------------------------------------
# Judged against equation 1a
# ----------------------------------------------------------------------------

test judge-known {a 0.3 V step of 100 ns ends at 0.9 V and settles to 0.1% of it in 581 ns} -body {
    lassign [exponential 100e-9 0.3] times values
    lassign [settle::judge $times $values 1e-6 10e-6 0.9 1 0.001 0.01] time final move
    list [expr {abs($time - 580.9e-9) < 3e-9}] [format %.4f $final] [format %.3f $move]
} -result {1 0.9000 0.300}

test judge-factor-two {a doubled time constant doubles the time} -body {
    lassign [exponential 100e-9 0.3] times values
    set a [lindex [settle::judge $times $values 1e-6 10e-6 0.9 1 0.001 0.01] 0]
    lassign [exponential 200e-9 0.3] times values
    set b [lindex [settle::judge $times $values 1e-6 10e-6 0.9 1 0.001 0.01] 0]
    expr {abs($b/$a - 2.0) < 0.02}
} -result 1

test judge-dead {a node that should move but stays put fails} -body {
    lassign [exponential 100e-9 0.0] times values
    settle::judge $times $values 1e-6 10e-6 0.6 1 0.001 0.01
} -returnCodes error -match glob -result {moves 0.0000 V, less than 0.1 V}

test judge-held {a held node is not required to move} -body {
    lassign [exponential 100e-9 0.0] times values
    lindex [settle::judge $times $values 1e-6 10e-6 0.6 0 0.001 0.01] 0
} -result 0.0

test judge-railed {a node clipped at a rail short of equation 1a fails} -body {
    lassign [exponential 100e-9 0.6] times values
    set values [lmap v $values {expr {min($v, 1.1)}}]
    settle::judge $times $values 1e-6 10e-6 1.2 1 0.001 0.01
} -returnCodes error -match glob -result {ends at 1.1000 V, equation 1a gives 1.2000 V}

test judge-swapped-edge {a window taken from the step's end sees no move and fails} -body {
    lassign [exponential 100e-9 0.3] times values
    settle::judge $times $values 3e-6 10e-6 0.9 1 0.001 0.01
} -returnCodes error -match glob -result {moves * less than 0.1 V}

test judge-reversed {a window that ends before it starts fails} -body {
    lassign [exponential 100e-9 0.3] times values
    settle::judge $times $values 10e-6 1e-6 0.9 1 0.001 0.01
} -returnCodes error -match glob -result {*holds no samples}

test judge-garbled {a value that is no number fails} -body {
    settle::judge {0 1e-6 2e-6} {0.6 x 0.9} 0 2e-6 0.9 1 0.001 0.01
} -returnCodes error -match glob -result {*no number}

cleanupTests
