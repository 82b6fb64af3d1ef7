# ----------------------------------------------------------------------------
# settle.tcl    Settling time of a switched node
# ----------------------------------------------------------------------------

namespace eval settle {}

# Time from the window's start until the node last leaves a band of the given
# share of its step, about its value at the window's end. The step is the
# largest excursion from that value, so a held node disturbed by a switch is
# judged on its disturbance.
proc settle::time_s {times values start end share} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "the waveform has [llength $times] times and [llength $values] values"
    }
    if {$end <= $start} {
        error "the window ends at $end, before it starts at $start"
    }
    set first ""
    set final ""
    set last $start
    foreach t $times v $values {
        if {![string is double -strict $v]} {
            error "the value '$v' is no number"
        }
        if {$t < $start} {
            continue
        }
        if {$first eq ""} {
            set first $v
        }
        if {$t > $end} {
            break
        }
        set final $v
    }
    if {$first eq "" || $final eq ""} {
        error "the window $start to $end holds no samples"
    }
    set step 0.0
    foreach t $times v $values {
        if {$t >= $start && $t <= $end} {
            set step [expr {max($step, abs($v - $final))}]
        }
    }
    if {$step == 0} {
        return 0.0
    }
    set band [expr {$share*$step}]
    foreach t $times v $values {
        if {$t < $start} {
            continue
        }
        if {$t > $end} {
            break
        }
        if {abs($v - $final) > $band} {
            set last $t
        }
    }
    expr {$last - $start}
}
