# ----------------------------------------------------------------------------
# stimulus.tcl    Bench stimuli and their settled presets
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] reference.tcl]

namespace eval stimulus {
    # The first clock edge comes half a period in, so every bench starts in the
    # p2 half of period -1 (slot 3) and period n begins at start + n T.
    variable start_s [expr {0.5/$reference::master_hz}]

    # differential volts; full scale is 0.35 Vrms at the biquad outputs
    variable full_scale 0.5

    variable benches {
        tone   {hz 1365 amplitude 0.25 phase 0.0 periods 32 stop_period 1000}
        burst  {hz 1365 amplitude 0.25 phase 0.0 periods 44 stop_period 20}
        power  {hz 1365 amplitude 0.25 phase 0.0 periods 12 stop_period 1000}
    }
}

proc stimulus::period_s {} {
    return [expr {1.0/$reference::master_hz}]
}

# end of p1 in slot 0's period 0
proc stimulus::sampled_s {} {
    variable start_s
    expr {$start_s + 0.5*[period_s]}
}

proc stimulus::bench {name} {
    variable benches
    if {![dict exists $benches $name]} {
        error "no stimulus for bench $name"
    }
    dict get $benches $name
}

# ----------------------------------------------------------------------------
# Settled states
# ----------------------------------------------------------------------------

# State of every slot after its last period before 0, from a tone that has run
# for the given number of slot samples. Slot 3 takes no input.
proc stimulus::settled {hz amplitude phase history} {
    set states {}
    foreach slot {0 1 2 3} {
        set channel [lindex $reference::channels $slot]
        set inputs [reference::tone_inputs $slot $amplitude $hz $phase [sampled_s] [expr {-$history}] $history]
        if {$slot == 3} {
            set inputs [lrepeat $history 0.0]
        }
        set run [reference::run [reference::coefficients $channel] {0 0 0 0} $inputs]
        lappend states [lindex $run end]
    }
    return $states
}

# the slot's samples in periods 0 .. count-1, continuing from state
proc stimulus::continued {slot state hz amplitude phase samples stop_sample} {
    set channel [lindex $reference::channels $slot]
    set inputs [reference::tone_inputs $slot $amplitude $hz $phase [sampled_s] 0 $samples]
    if {$slot == 3} {
        set inputs [lrepeat $samples 0.0]
    }
    for {set m $stop_sample} {$m < $samples} {incr m} {
        lset inputs $m 0.0
    }
    reference::run [reference::coefficients $channel] $state $inputs
}

# ----------------------------------------------------------------------------
# .ic lines
# ----------------------------------------------------------------------------

# Plates of B and D of one slot: summing side at vcmi, output side at
# vcmo +- half the differential state. vcmi_ic is the bench's estimate of vcmi.
proc stimulus::plates {prefix biquad slot held integrated} {
    set lines {}
    set path $prefix.xbq$biquad.xs$slot
    foreach cap {b d} volts [list $held $integrated] {
        set half [expr {$volts/2.0}]
        lappend lines [format ".ic v(%s.%sps)={vcmi_ic} v(%s.%spo)={vdd/2%+.6f}" $path $cap $path $cap $half]
        lappend lines [format ".ic v(%s.%sns)={vcmi_ic} v(%s.%sno)={vdd/2%+.6f}" $path $cap $path $cap [expr {-$half}]]
    }
    return $lines
}

# states: one {v1 v2 v3 v4} per slot
proc stimulus::ic_lines {prefix states} {
    set lines {}
    foreach state $states slot {0 1 2 3} {
        lassign $state v1 v2 v3 v4
        lappend lines {*}[plates $prefix 1 $slot $v2 $v1]
        lappend lines {*}[plates $prefix 2 $slot $v4 $v3]
    }
    return $lines
}

proc stimulus::write_ic {path lines} {
    set handle [open $path w]
    puts $handle "* Settled presets written by scripts/stimulus.tcl"
    puts $handle ".param vcmi_ic=0.3"
    puts $handle [join $lines \n]
    close $handle
}

# stimulus.tcl BENCH OUTPUT: the tone benches' presets
if {[info exists argv0] && [file tail $argv0] eq "stimulus.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: stimulus.tcl BENCH OUTPUT"
        exit 1
    }
    lassign $argv name output
    set s [stimulus::bench $name]
    set states [stimulus::settled [dict get $s hz] [dict get $s amplitude] [dict get $s phase] 2000]
    stimulus::write_ic $output [stimulus::ic_lines xdut $states]
}
