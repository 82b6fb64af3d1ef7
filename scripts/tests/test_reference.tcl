# ----------------------------------------------------------------------------
# test_reference.tcl    Tests of the difference equations
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. reference.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# band edges of the cascade
proc edges {channel} {
    set c [reference::coefficients $channel]
    set p [dict get $reference::poles $channel]
    set low 0
    set high 0
    for {set hz 20} {$hz < 5200} {incr hz} {
        set g [expr {[reference::biquad_gain [dict get $c J1] [dict get $p F1] [dict get $p AU1] $hz] *
                     [reference::biquad_gain [dict get $c J2] [dict get $p F2] [dict get $p AU2] $hz]}]
        if {$g > sqrt(0.5)} {
            if {$low == 0} {set low $hz}
            set high $hz
        }
    }
    list $low $high
}

test pole-ch12 {channel 12's first pole lies at its design value} -body {
    near [reference::pole_hz 0.0556 0.6150] 1317.4 0.5
} -result 1

test pole-ch23 {channel 23's second pole lies at its design value} -body {
    near [reference::pole_hz 0.1791 3.7887] 3991.8 2.0
} -result 1

test edges-ch12 {channel 12 passes 1300 to 1430 Hz} -body {
    lassign [edges ch12] low high
    list [near $low 1300 2] [near $high 1430 2]
} -result {1 1}

test edges-ch23 {channel 23 passes 3709 to 4079 Hz after the refit} -body {
    lassign [edges ch23] low high
    list [near $low 3709 3] [near $high 4079 3]
} -result {1 1}

test zero-at-dc {a DC step leaves the output ringing around zero} -body {
    set states [reference::run [reference::coefficients ch12] {0 0 0 0} [lrepeat 4000 0.1]]
    lassign [lindex $states end] v1 v2 v3 v4
    list [near $v2 0 1e-6] [near $v4 0 1e-6] [expr {abs($v1) > 1e-3}]
} -result {1 1 1}

test tone-gain {a tone at channel 12's peak settles near 0 dB and not at half} -body {
    set c [reference::coefficients ch12]
    set inputs [reference::tone_inputs 1 0.2 1376 0 0 0 3000]
    set peak 0
    foreach state [lrange [reference::run $c {0 0 0 0} $inputs] 2000 end] {
        set peak [expr {max($peak, abs([lindex $state 3]))}]
    }
    near $peak 0.2 0.01
} -result 1

test tone-sign {biquad 2 takes ota b's output, not its negative} -body {
    set c [reference::coefficients ch12]
    lassign [reference::step $c {0 1.0 0 0} 0] v1 v2 v3 v4
    expr {$v4 > 0}
} -result 1

test unknown-channel {an unknown channel fails} -body {
    reference::coefficients ch99
} -returnCodes error -match glob -result {no channel*}

cleanupTests
