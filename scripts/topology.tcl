# ----------------------------------------------------------------------------
# topology.tcl    Zero at DC and ratio-free offset gain of biquad 1
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] reference.tcl]
source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] ringdown.tcl]

namespace eval topology {
    variable start_s  [expr {0.5/$reference::master_hz}]
    variable before_s 0.5e-6

    # Shares of the offset or of the low-pass level that each check allows
    variable offset_share 0.2
    variable spread_share 0.1
    variable step_share   0.1
}

# Settling level of each of a slot's four segments: none, an offset on the
# D integrator's OTA, one on the B integrator's OTA, and a DC input step.
# The first lead periods are the start-up and are not fitted.
proc topology::levels {data slot segment lead} {
    variable start_s
    variable before_s
    set period [expr {1.0/$reference::master_hz}]
    set count [expr {$segment/$reference::slots}]
    set skipped [expr {$lead/$reference::slots}]
    set parts {}
    foreach part {0 1 2 3} {
        lappend parts [wave::slot_samples [dict get $data time] [dict get $data out] \
            $start_s $period $slot [expr {$skipped + $part*$count}] $count $before_s]
    }
    joint_levels $parts
}

# Least squares on y(n) = c1 y(n-1) + c2 y(n-2) + d_p over every segment p at
# once. The offsets and the step leave the poles alone, so c1 and c2 are
# shared, which keeps the fit of a slow channel (channel 1 turns by only 0.8
# rad in a segment's six samples) well conditioned. Returns each segment's
# level d_p / (1 - c1 - c2).
proc topology::joint_levels {parts} {
    set count [llength $parts]
    set size [expr {2 + $count}]
    set m [lrepeat $size [lrepeat $size 0.0]]
    set v [lrepeat $size 0.0]
    set equations 0
    foreach samples $parts p [lsearch -all $parts *] {
        if {[llength $samples] < 3} {
            error "a segment of [llength $samples] samples gives no equation"
        }
        foreach value $samples {
            if {![string is double -strict $value]} {
                error "the sample '$value' is no number"
            }
        }
        for {set n 2} {$n < [llength $samples]} {incr n} {
            set row [lrepeat $size 0.0]
            lset row 0 [lindex $samples [expr {$n - 1}]]
            lset row 1 [lindex $samples [expr {$n - 2}]]
            lset row [expr {2 + $p}] 1.0
            set y [lindex $samples $n]
            for {set i 0} {$i < $size} {incr i} {
                for {set j 0} {$j < $size} {incr j} {
                    lset m $i $j [expr {[lindex $m $i $j] + [lindex $row $i]*[lindex $row $j]}]
                }
                lset v $i [expr {[lindex $v $i] + [lindex $row $i]*$y}]
            }
            incr equations
        }
    }
    if {$equations < $size} {
        error "$equations equations cannot fit $size unknowns"
    }
    set x [ringdown::solve $m $v "the samples are flat, so no level can be fitted"]
    set gain [expr {1.0 - [lindex $x 0] - [lindex $x 1]}]
    if {abs($gain) < 1e-9} {
        error "the ring has a pole at DC, so it settles nowhere"
    }
    lmap d [lrange $x 2 end] {expr {$d/$gain}}
}

# Low-pass level J1/A1 times the step, where equation 1a's bandpass output
# would sit if J, A and F loaded the other OTA
proc topology::lowpass {slot step} {
    set c [reference::coefficients [lindex $reference::channels $slot]]
    expr {[dict get $c J1]/[dict get $c A1]*$step}
}

# Equation 1a puts minus the D OTA's input offset on every slot's output,
# nothing of the B OTA's, and nothing of a DC input step. levels: one list
# of four per slot. Returns {lines failures}.
proc topology::judge {levels offset step} {
    variable offset_share
    variable spread_share
    variable step_share
    set lines {}
    set failures 0
    set d_shifts {}
    foreach slot {0 1 2 3} four $levels {
        if {[llength $four] != 4} {
            error "slot $slot has [llength $four] levels, not 4"
        }
        lassign $four base d_ota b_ota stepped
        set shift_d [expr {$d_ota - $base}]
        set shift_b [expr {$b_ota - $base}]
        set shift_step [expr {$stepped - $base}]
        lappend d_shifts $shift_d
        lappend lines [format "slot%d_d_ota_shift_mv = %.4f" $slot [expr {1e3*$shift_d}]]
        lappend lines [format "slot%d_b_ota_shift_mv = %.4f" $slot [expr {1e3*$shift_b}]]
        lappend lines [format "slot%d_step_shift_mv = %.4f" $slot [expr {1e3*$shift_step}]]
        if {abs($shift_d + $offset) > $offset_share*abs($offset)} {incr failures}
        if {abs($shift_b) > $offset_share*abs($offset)} {incr failures}

        # the zero-input slot takes no input
        if {$slot < 3} {
            set low [lowpass $slot $step]
            lappend lines [format "slot%d_lowpass_mv = %.4f" $slot [expr {1e3*$low}]]
            if {abs($shift_step) > $step_share*abs($low)} {incr failures}
        } elseif {abs($shift_step) > $offset_share*abs($offset)} {
            incr failures
        }
    }
    set spread [expr {[tcl::mathfunc::max {*}$d_shifts] - [tcl::mathfunc::min {*}$d_shifts]}]
    lappend lines [format "d_ota_spread_mv = %.4f" [expr {1e3*$spread}]]
    if {$spread > $spread_share*abs($offset)} {incr failures}
    lappend lines "topology_failures = $failures"
    list $lines $failures
}

# ----------------------------------------------------------------------------
# Bench use
# ----------------------------------------------------------------------------

# topology.tcl FILE SEGMENT OFFSET STEP LEAD: a lead-in of LEAD master
# periods, then four segments of SEGMENT
proc topology::main {arguments} {
    variable start_s
    if {[llength $arguments] != 5} {
        error "usage: topology.tcl FILE SEGMENT OFFSET STEP LEAD"
    }
    lassign $arguments path segment offset step lead
    foreach value [list $segment $offset $step] {
        if {![string is double -strict $value] || $value <= 0} {
            error "'$value' is no positive number"
        }
    }
    if {![string is integer -strict $lead] || $lead < 0} {
        error "a lead-in of '$lead' periods is no count"
    }
    foreach {name value} [list segment $segment "lead-in" $lead] {
        if {$value % $reference::slots != 0} {
            error "a $name of $value periods holds unequal slot counts"
        }
    }
    set data [wave::read $path {out}]

    # The record must end with the last segment, so that a lead-in or
    # segment length other than the deck's cannot shift the segments.
    set period [expr {1.0/$reference::master_hz}]
    set expected [expr {$start_s + ($lead + 4*$segment)*$period}]
    set end [lindex [dict get $data time] end]
    if {abs($end - $expected) > 0.5*$period} {
        error [format "the record ends at %.2f us, but a lead-in of %d and segments of %s periods end at %.2f us" \
            [expr {1e6*$end}] $lead $segment [expr {1e6*$expected}]]
    }

    set levels {}
    foreach slot {0 1 2 3} {
        lappend levels [levels $data $slot $segment $lead]
    }
    lassign [judge $levels $offset $step] lines failures
    puts [join $lines \n]
    return $failures
}

if {[info exists argv0] && [file tail $argv0] eq "topology.tcl"} {
    if {[catch {topology::main $argv} failures]} {
        puts stderr "topology: $failures"
        exit 1
    }
    exit [expr {$failures > 0}]
}
