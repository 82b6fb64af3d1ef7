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

    # Largest differential swing of an OTA, vcmo +-0.3 V per side
    variable swing 0.6

    # Level of the memory bench's deliberate overload case (memory.overload_db)
    variable overload_level 1.0

    # centre and bandwidth of each channel's passband, Hz
    variable bands {ch1 {250 100} ch12 {1365 130} ch23 {3894 370}}

    # tone benches start settled on their tone
    variable benches {
        tone   {hz 1365 amplitude 0.25 phase 0.0 periods 13 stop_period 1000}
        burst  {hz 1365 amplitude 0.25 phase 0.0 periods 41 stop_period 20}
        power  {hz 1365 amplitude 0.25 phase 0.0 periods 8 stop_period 1000}
    }

    # The others start from fixed states, one {v1 v2 v3 v4} per slot. A word
    # (level) names a deck parameter and stands for the slot's full-scale state
    # scaled by level/full_scale, so that level = full_scale is the settled
    # state of the slot's own full-scale tone at its largest output sample.
    variable presets {
        ringdown {{0 0 0 0} {level level 0 0} {0 0 0 0} {0 0 0 0}}
        memory   {{0 0 0 0} {level level level level} {0 0 0 0} {0 0 0 0}}
        settle   {{0 0 0 0} {level level level level} {-level -level -level -level} {0 0 0 0}}
        psrr     {{0 0 0 0} {0 0 0 0} {0 0 0 0} {0 0 0 0}}
        topology {{0 0 0 0} {0 0 0 0} {0 0 0 0} {0 0 0 0}}
    }

    # benches of biquad 1 alone, whose phases come from bench sources
    variable first_only {ringdown psrr topology}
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

# the slot's states after each of its next samples, continuing from state,
# with the tone cut at stop_s
proc stimulus::continued {slot state hz amplitude phase samples stop_s} {
    set channel [lindex $reference::channels $slot]
    set inputs [reference::tone_inputs $slot $amplitude $hz $phase [sampled_s] 0 $samples]
    if {$slot == 3} {
        set inputs [lrepeat $samples 0.0]
    }
    for {set m 0} {$m < $samples} {incr m} {
        if {[sampled_s] + (4*$m + $slot)*[period_s] >= $stop_s} {
            lset inputs $m 0.0
        }
    }
    reference::run [reference::coefficients $channel] $state $inputs
}

# time at which a bench's tone stops
proc stimulus::stop_s {name} {
    variable start_s
    expr {$start_s + [dict get [bench $name] stop_period]*[period_s]}
}

# ----------------------------------------------------------------------------
# Full-scale tones and swing
# ----------------------------------------------------------------------------

# Largest sample of each OTA over a settled tone of 1 V, and the settled
# states themselves
proc stimulus::tone_peaks {coefficients hz} {
    set inputs [reference::tone_inputs 0 1.0 $hz 0.0 0.0 0 4000]
    set states [lrange [reference::run $coefficients {0 0 0 0} $inputs] 2500 end]
    set peaks {0.0 0.0 0.0 0.0}
    foreach state $states {
        foreach value $state index {0 1 2 3} {
            lset peaks $index [expr {max([lindex $peaks $index], abs($value))}]
        }
    }
    list $peaks $states
}

# Peaks of the four OTAs for a tone that takes the larger biquad output
# (ota b or ota d) to full scale
proc stimulus::full_scale_peaks {coefficients hz} {
    variable full_scale
    lassign [tone_peaks $coefficients $hz] peaks
    set output [expr {max([lindex $peaks 1], [lindex $peaks 3])}]
    if {$output <= 0} {
        error "a tone at $hz Hz does not reach the outputs"
    }
    lmap peak $peaks {expr {$peak*$full_scale/$output}}
}

# Every OTA of every slot against its swing, for the slot's own full-scale
# tone at its centre frequency. Slot 3 has channel 12's capacitors. Returns
# one line per slot, which also gives the largest OTA over the band from
# edge to edge for information, or fails.
proc stimulus::swing_check {{coefficients_of {}}} {
    variable bands
    variable swing
    set lines {}
    set failures {}
    foreach slot {0 1 2 3} {
        set channel [lindex $reference::channels $slot]
        if {[dict exists $coefficients_of $slot]} {
            set c [dict get $coefficients_of $slot]
        } else {
            set c [reference::coefficients $channel]
        }
        lassign [dict get $bands $channel] centre width
        set worst 0.0
        set where ""
        foreach peak [full_scale_peaks $c $centre] ota {a b c d} {
            if {$peak > $worst} {
                set worst $peak
                set where "ota $ota"
            }
            if {$peak > $swing} {
                lappend failures [format "slot %d ota %s reaches %.3f V at %.0f Hz" $slot $ota $peak $centre]
            }
        }
        set band 0.0
        set band_where ""
        foreach step {-0.5 -0.375 -0.25 -0.125 0.125 0.25 0.375 0.5} {
            set hz [expr {$centre + $step*$width}]
            foreach peak [full_scale_peaks $c $hz] ota {a b c d} {
                if {$peak > $band} {
                    set band $peak
                    set band_where [format "ota %s at %.0f Hz" $ota $hz]
                }
            }
        }
        lappend lines [format "slot %d full-scale tone at %.0f Hz: largest %.3f V (%s), over the band %.3f V (%s), swing %.2f V" \
            $slot $centre $worst $where $band $band_where $swing]
    }
    if {[llength $failures] > 0} {
        error "full-scale tones drive OTAs past their swing: [join $failures {; }]"
    }
    return $lines
}

# Settled state of the slot's own full-scale tone at its centre frequency,
# at the sample where its bandpass output (ota d) is largest
proc stimulus::full_scale_state {slot} {
    variable bands
    variable full_scale
    set channel [lindex $reference::channels $slot]
    set c [reference::coefficients $channel]
    set centre [lindex [dict get $bands $channel] 0]
    lassign [tone_peaks $c $centre] peaks states
    set scale [expr {$full_scale/max([lindex $peaks 1], [lindex $peaks 3])}]
    set best {}
    set largest -1.0
    foreach state $states {
        if {abs([lindex $state 3]) > $largest} {
            set largest [expr {abs([lindex $state 3])}]
            set best $state
        }
    }
    set sign [expr {[lindex $best 3] < 0 ? -1.0 : 1.0}]
    lmap value $best {expr {$sign*$scale*$value}}
}

# full_scale_state over full_scale, cached per slot
proc stimulus::shares {slot} {
    variable full_scale
    variable share_cache
    if {![info exists share_cache($slot)]} {
        set share_cache($slot) [lmap value [full_scale_state $slot] {expr {$value/$full_scale}}]
    }
    return $share_cache($slot)
}

# Numeric states of a preset, one {v1 v2 v3 v4} per slot, with each word
# (level or -level) taken from values and scaled as plates scales it
proc stimulus::state_values {states values} {
    set result {}
    foreach state $states slot {0 1 2 3} {
        set shares [shares $slot]
        set numbers {}
        foreach word $state share $shares {
            if {[string is double -strict $word]} {
                lappend numbers [expr {double($word)}]
                continue
            }
            set sign 1.0
            set name $word
            if {[string index $word 0] eq "-"} {
                set sign -1.0
                set name [string range $word 1 end]
            }
            if {![dict exists $values $name]} {
                error "no value for the preset parameter $name"
            }
            lappend numbers [expr {$sign*$share*[dict get $values $name]}]
        }
        lappend result $numbers
    }
    return $result
}

# ----------------------------------------------------------------------------
# .ic lines
# ----------------------------------------------------------------------------

# Plates of B and D of one slot: summing side at vcmi, output side at
# vcmo +- half the differential state. vcmi_ic is the bench's estimate of vcmi.
# A state is a number or the name of a deck parameter.
proc stimulus::plates {prefix biquad slot held integrated} {
    set lines {}
    set path $prefix.xbq$biquad.xs$slot
    set shares [shares $slot]
    foreach cap {b d} volts [list $held $integrated] ota [list [expr {2*$biquad - 1}] [expr {2*$biquad - 2}]] {
        if {[string is double -strict $volts]} {
            set volts [format %.6f $volts]
        } else {
            set volts [format "%.6f*(%s)" [lindex $shares $ota] $volts]
        }
        lappend lines [format ".ic v(%s.%sps)={vcmi_ic} v(%s.%spo)={vdd/2+0.5*(%s)}" $path $cap $path $cap $volts]
        lappend lines [format ".ic v(%s.%sns)={vcmi_ic} v(%s.%sno)={vdd/2-0.5*(%s)}" $path $cap $path $cap $volts]
    }
    return $lines
}

# Plates of U, A, J and F at their reset levels. Most of them float between
# open switches at time 0, where ngspice finds no operating point unaided.
proc stimulus::emptied {prefix biquad slot} {
    set lines {}
    set path $prefix.xbq$biquad.xs$slot
    foreach cap {u a j f} {
        foreach side {p n} {
            lappend lines [format ".ic v(%s.%s%sl)={vdd/2} v(%s.%s%sr)={vcmi_ic}" $path $cap $side $path $cap $side]
        }
    }
    return $lines
}

# states: one {v1 v2 v3 v4} per slot. The rectifier's SR latch starts with
# q low, because ngspice otherwise leaves it metastable at mid-rail.
proc stimulus::ic_lines {prefix states} {
    set lines [list ".ic v($prefix.q)=0 v($prefix.qb)={vdd}"]
    foreach state $states slot {0 1 2 3} {
        lassign $state v1 v2 v3 v4
        lappend lines {*}[plates $prefix 1 $slot $v2 $v1]
        lappend lines {*}[plates $prefix 2 $slot $v4 $v3]
        lappend lines {*}[emptied $prefix 1 $slot]
        lappend lines {*}[emptied $prefix 2 $slot]
    }
    return $lines
}

# Slave latches of the sequencer's flip-flops, so that slot 3 holds the bus
# at time 0 with clear released. A bench that presets B and D cannot start
# from reset, because clear would empty them.
proc stimulus::sequencer_ic {netlist prefix wanted} {
    if {![file readable $netlist]} {
        error "no sequencer netlist $netlist"
    }
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    set flops {}
    set inverters {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set model [lindex $words end]
        if {[regexp {^sg13g2_dfrbpq?_\d+$} $model]} {
            lappend flops [lindex $words 0] [lindex $words 1]
        } elseif {[regexp {^sg13g2_inv_\d+$} $model]} {
            dict set inverters [lindex $words 2] [lindex $words 1]
        }
    }
    if {[llength $flops] == 0} {
        error "$netlist holds no flip-flop"
    }
    set lines {}
    foreach {instance q} $flops {
        if {[dict exists $wanted $q]} {
            set value [dict get $wanted $q]
        } elseif {[dict exists $inverters $q] && [dict exists $wanted [dict get $inverters $q]]} {
            set value [expr {1 - [dict get $wanted [dict get $inverters $q]]}]
        } else {
            error "the flip-flop $instance drives $q, which maps to no sequencer output"
        }
        set high [expr {$value ? "{vdd}" : "0"}]
        set low  [expr {$value ? "0" : "{vdd}"}]
        set path $prefix.[string tolower $instance]
        lappend lines ".ic v($path.net5)=$high v($path.net2)=$low v($path.net1)=$low"
    }
    return $lines
}

# slot 3 served in period -1, whose sample (slot 2's) is on the output
proc stimulus::sequencer_wanted {} {
    dict create slot_0 0 slot_1 0 slot_2 0 slot_3 1 clear 0 out_valid 1 out_slot_0 0 out_slot_1 1
}

proc stimulus::write_ic {path lines {notes {}}} {
    set handle [open $path w]
    puts $handle "* Settled presets written by scripts/stimulus.tcl"
    foreach note $notes {
        puts $handle "* $note"
    }
    puts $handle ".param vcmi_ic=0.3"
    puts $handle [join $lines \n]
    close $handle
}

# stimulus.tcl BENCH SEQUENCER OUTPUT: the tone benches' presets
if {[info exists argv0] && [file tail $argv0] eq "stimulus.tcl"} {
    if {[llength $argv] != 3} {
        puts stderr "usage: stimulus.tcl BENCH SEQUENCER OUTPUT"
        exit 1
    }
    lassign $argv name netlist output
    if {[catch {
        if {[dict exists $stimulus::presets $name]} {
            set states [dict get $stimulus::presets $name]
        } else {
            set s [stimulus::bench $name]
            set states [stimulus::settled [dict get $s hz] [dict get $s amplitude] [dict get $s phase] 2000]
        }
        set notes [stimulus::swing_check]
        lappend notes "level = $stimulus::full_scale is each slot's full-scale state"
        lappend notes "level = $stimulus::overload_level is a deliberate overload (memory.overload_db)"
        set lines [stimulus::ic_lines xdut $states]
        if {$name in $stimulus::first_only} {
            set lines [lsearch -all -inline -not -regexp $lines {xbq2|xdut\.q\)}]
        } else {
            lappend lines {*}[stimulus::sequencer_ic $netlist xdut.xtime.xseq [stimulus::sequencer_wanted]]
        }
        stimulus::write_ic $output $lines $notes
    } message]} {
        puts stderr "stimulus: $message"
        exit 1
    }
}
