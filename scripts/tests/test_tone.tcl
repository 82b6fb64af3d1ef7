# ----------------------------------------------------------------------------
# test_tone.tcl    Tests of the tone bench's slot levels
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. post.tcl]

# A rectified output that holds each slot's given samples {m1 m2 m3 m4} at
# the times where post::rectified reads frames 1 to 4
proc output {samples} {
    set period [stimulus::period_s]
    set points {}
    dict for {slot values} $samples {
        foreach value $values m {1 2 3 4} {
            set t [expr {$stimulus::start_s + (4*$m + $slot + 1.5)*$period - $post::late_s}]
            lappend points [list $t $value]
        }
    }
    lappend points [list 0.0 0.0] [list [expr {22*$period}] 0.0]
    set points [lsort -real -index 0 $points]
    dict create time [lmap p $points {lindex $p 0}] rect [lmap p $points {lindex $p 1}]
}

test known {0.2 V on channel 12 over 0.02 V on the largest other slot is 20 dB} -body {
    lassign [post::tone_figures [output {0 {0.01 0.01 0.01 0.01} 1 {0.2 0.2 0.2 0.2} 2 {0.02 -0.02 0.02 -0.02} 3 {0 0 0 0.004}}]] db worst
    list [format %.3f $db] $worst
} -result {20.000 2}

test factor-two {halving channel 12 costs 6.02 dB} -body {
    lassign [post::tone_figures [output {0 {0.01 0.01 0.01 0.01} 1 {0.1 0.1 0.1 0.1} 2 {0.02 0.02 0.02 0.02} 3 {0 0 0 0}}]] db
    format %.3f $db
} -result 13.979

test signed-offset {an offset of alternating sign counts by its size} -body {
    lassign [post::tone_figures [output {0 {0.02 -0.02 0.02 -0.02} 1 {0.2 0.2 0.2 0.2} 2 {0 0 0 0.001} 3 {0 0 0 0}}]] db worst
    list [format %.3f $db] $worst
} -result {20.000 0}

test reference {the reference puts channel 12 far above the other slots} -body {
    lassign [post::tone_figures [output {0 {0.01 0.01 0.01 0.01} 1 {0.2 0.2 0.2 0.2} 2 {0.02 0.02 0.02 0.02} 3 {0 0 0 0}}]] db worst table
    lassign [dict get $table 1] level channel12
    lassign [dict get $table 0] level channel1
    lassign [dict get $table 3] level zero
    list [expr {$channel12 > 0.1 && $channel12 < 0.5}] [expr {$channel1 < 0.01*$channel12}] [expr {$zero == 0}]
} -result {1 1 1}

test short-run {a run that ends before the last sample fails} -body {
    set data [output {0 {0 0 0 0} 1 {0.2 0.2 0.2 0.2} 2 {0 0 0 0} 3 {0 0 0 0}}]
    dict set data time [lrange [dict get $data time] 0 end-5]
    dict set data rect [lrange [dict get $data rect] 0 end-5]
    post::tone_figures $data
} -returnCodes error -match glob -result {*outside the waveform}

cleanupTests
