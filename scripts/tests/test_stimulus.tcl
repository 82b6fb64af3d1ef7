# ----------------------------------------------------------------------------
# test_stimulus.tcl    Tests of the presets and the swing check
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. stimulus.tcl]

# channel 1 with U2 grown 4.83 times and A2 shrunk alike
proc grown_u2 {channel} {
    set c [reference::coefficients $channel]
    dict set c U2 [expr {4.83*[dict get $c U2]}]
    dict set c A2 [expr {[dict get $c A2]/4.83}]
    return $c
}

test full-scale-output {channel 12's full-scale state has ota d at full scale} -body {
    format %.3f [lindex [stimulus::full_scale_state 1] 3]
} -result 0.500

test full-scale-within {no OTA of a full-scale state exceeds the swing} -body {
    set worst 0
    foreach slot {0 1 2 3} {
        foreach value [stimulus::full_scale_state $slot] {
            set worst [expr {max($worst, abs($value))}]
        }
    }
    expr {$worst <= $stimulus::swing}
} -result 1

test full-scale-tone {the full-scale state is a state of the tone, not a scaled unit vector} -body {
    # one step of the difference equations keeps ota d below its peak
    set c [reference::coefficients ch12]
    set next [reference::step $c [stimulus::full_scale_state 1] 0.0]
    expr {abs([lindex $next 3]) < 0.5 && abs([lindex $next 3]) > 0.3}
} -result 1

test shares-scale {a share is the full-scale state over full scale} -body {
    lmap a [stimulus::shares 2] b [stimulus::full_scale_state 2] {expr {abs($a*$stimulus::full_scale - $b) < 1e-12}}
} -result {1 1 1 1}

test swing-design {the design's slots pass the swing check} -body {
    llength [stimulus::swing_check]
} -result 4

test swing-channel-1 {channel 1 with U2 grown alone fails on ota c} -body {
    stimulus::swing_check [dict create 0 [grown_u2 ch1]]
} -returnCodes error -match glob -result {*slot 0 ota c reaches*}

test swing-other-slot {the same fault in channel 23 is found in slot 2, not slot 0} -body {
    stimulus::swing_check [dict create 2 [grown_u2 ch23]]
} -returnCodes error -match regexp -result {^[^;]*slot 2 ota c reaches[^;]*$}

test swing-ratio {channel 1's ota c sits 1.13 times above ota d at 250 Hz} -body {
    set peaks [stimulus::full_scale_peaks [reference::coefficients ch1] 250]
    format %.2f [expr {[lindex $peaks 2]/[lindex $peaks 3]}]
} -result 1.13

test swing-dead {a tone that never reaches the outputs fails} -body {
    set c [reference::coefficients ch12]
    dict set c J1 0.0
    stimulus::full_scale_peaks $c 1365
} -returnCodes error -match glob -result {*does not reach*}

test plates-word {a level word is scaled by its OTA's share} -body {
    set lines [stimulus::plates xdut 2 1 level -level]
    set d [format %.6f [lindex [stimulus::shares 1] 3]]
    set c [format %.6f [lindex [stimulus::shares 1] 2]]
    list [string match "*bpo)={vdd/2+0.5*(${d}*(level))}" [lindex $lines 0]] \
         [string match "*dpo)={vdd/2+0.5*(${c}*(-level))}" [lindex $lines 2]]
} -result {1 1}

test plates-number {a number is written as it is, with opposite signs on the sides} -body {
    lmap line [stimulus::plates xdut 1 0 0.25 -0.1] {regexp -inline {[+-]0\.5\*\([^)]*\)} $line}
} -result {+0.5*(0.250000) -0.5*(0.250000) +0.5*(-0.100000) -0.5*(-0.100000)}

test ringdown-preset {the ring-down starts from channel 12's full-scale state in biquad 1} -body {
    set lines [stimulus::ic_lines xdut [dict get $stimulus::presets ringdown]]
    set b [format %.6f [lindex [stimulus::shares 1] 1]]
    expr {[lsearch -glob $lines "*xbq1.xs1.bpo)={vdd/2+0.5*(${b}*(level))}"] >= 0}
} -result 1

test state-values {settle's level words become the slots' full-scale states, ch23 negated} -body {
    set states [stimulus::state_values [dict get $stimulus::presets settle] {level 0.5}]
    list [format %.3f [lindex $states 1 3]] [format %.3f [lindex $states 2 3]] [lindex $states 0]
} -result {0.500 -0.500 {0.0 0.0 0.0 0.0}}

test state-values-missing {a word without a value fails} -body {
    stimulus::state_values [dict get $stimulus::presets memory] {}
} -returnCodes error -match glob -result {no value*}

test sequencer-missing {a missing sequencer netlist fails} -body {
    stimulus::sequencer_ic /nonexistent/slot_seq.spice xdut.xtime.xseq [stimulus::sequencer_wanted]
} -returnCodes error -match glob -result {no sequencer netlist*}

test unknown-bench {a bench without a stimulus fails} -body {
    stimulus::bench nobench
} -returnCodes error -match glob -result {no stimulus*}

cleanupTests
