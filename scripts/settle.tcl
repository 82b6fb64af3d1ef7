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

# Judges one node over its window. The band is the share of the node's own
# final value. The final value must lie within tolerance of the one that
# equation 1a gives (expected, compared by size because plate polarities
# differ), and a node that should move must move by at least 0.1 V.
# Returns {settling time, final value, move}.
proc settle::judge {times values start end expected should_move share tolerance} {
    set first ""
    set final ""
    set move 0.0
    foreach t $times v $values {
        if {![string is double -strict $v]} {
            error "the value '$v' is no number"
        }
        if {$t < $start} {
            continue
        }
        if {$t > $end} {
            break
        }
        if {$first eq ""} {
            set first $v
        }
        set final $v
        set move [expr {max($move, abs($v - $first))}]
    }
    if {$first eq ""} {
        error "the window $start to $end holds no samples"
    }
    if {$should_move && $move < 0.1} {
        error [format "moves %.4f V, less than 0.1 V" $move]
    }
    if {abs(abs($final) - abs($expected)) > $tolerance*abs($expected)} {
        error [format "ends at %.4f V, equation 1a gives %.4f V" $final $expected]
    }
    set band [expr {$share*abs($final)}]
    set last $start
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
    list [expr {$last - $start}] $final $move
}
