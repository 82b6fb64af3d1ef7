# ----------------------------------------------------------------------------
# preset.tcl    Presets of the co-simulated benches and their check
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] stimulus.tcl]

namespace eval preset {
    # a preset state may be off by this share of full scale after period 0
    variable tolerance 0.01
}

# Fixed presets of the co-simulated benches, in the deck's level (full scale
# at 0.5), which stimulus.tcl scales by each slot's full-scale state: memory
# holds channel 12 at its full-scale state, settle also channel 23 at the
# negative of its own
proc preset::fixed {name} {
    set zero {0 0 0 0}
    set ch12 {level level level level}
    set ch23 {-level -level -level -level}
    switch -- $name {
        memory  { list $zero $ch12 $zero $zero }
        settle  { list $zero $ch12 $ch23 $zero }
        default { error "no fixed preset $name" }
    }
}

# Every slot's {v1 v2 v3 v4} at time 0, with the deck's parameters in values
proc preset::states {name {values {}}} {
    if {$name in {memory settle}} {
        return [stimulus::state_values [fixed $name] $values]
    }
    set s [stimulus::bench $name]
    stimulus::settled [dict get $s hz] [dict get $s amplitude] [dict get $s phase] 2000
}

# States at the end of period 0, in which slot 0 takes one sample. Benches
# whose presets are fixed states have no input.
proc preset::after_first {name {values {}}} {
    set states [states $name $values]
    if {$name in {memory settle}} {
        set next [reference::step [reference::coefficients [lindex $reference::channels 0]] [lindex $states 0] 0.0]
    } else {
        set s [stimulus::bench $name]
        set next [lindex [stimulus::continued 0 [lindex $states 0] [dict get $s hz] [dict get $s amplitude] \
            [dict get $s phase] 1 [stimulus::stop_s $name]] 0]
    }
    lset states 0 $next
    return $states
}

# .ic lines of B, D, the empty plates and the rectifier latch. The
# co-simulated sequencer is started by its own wrapper, so it gets none.
proc preset::ic_lines {name} {
    if {$name in {memory settle}} {
        set states [fixed $name]
    } else {
        set states [states $name]
    }
    stimulus::ic_lines xdut $states
}

# ----------------------------------------------------------------------------
# Check at the end of period 0
# ----------------------------------------------------------------------------

# Lines "NAME = VALUE" of a run log, where NAME is start_sK_bB_CAP_SIDE
# (slot, biquad, b or d, p or n side across the capacitor). Returns a dict
# slot -> {v1 v2 v3 v4} of the measured states, one dict per run.
proc preset::measured {path} {
    if {![file readable $path]} {
        error "no run log $path"
    }
    set handle [open $path r]
    set runs {}
    set sides {}
    foreach line [split [read $handle] \n] {
        if {![regexp {^\s*start_s(\d)_b(\d)_([bd])_([pn])\s*=\s*(\S+)} $line -> slot biquad cap side value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$path: start state '$value' is no number"
        }
        set key $slot.$biquad.$cap.$side
        if {[dict exists $sides $key]} {
            lappend runs $sides
            set sides {}
        }
        dict set sides $key $value
    }
    close $handle
    if {[dict size $sides] > 0} {
        lappend runs $sides
    }
    set result {}
    foreach sides $runs {
        set states {}
        foreach slot {0 1 2 3} {
            set state {}
            foreach biquad {1 1 2 2} cap {d b d b} {
                foreach side {p n} {
                    if {![dict exists $sides $slot.$biquad.$cap.$side]} {
                        error "$path: no start state of slot $slot biquad $biquad $cap $side"
                    }
                }
                lappend state [expr {[dict get $sides $slot.$biquad.$cap.p] - [dict get $sides $slot.$biquad.$cap.n]}]
            }
            lappend states $state
        }
        lappend result $states
    }
    if {[llength $result] == 0} {
        error "$path holds no start state"
    }
    return $result
}

# Worst deviation in volts and where, or an error beyond the tolerance
proc preset::check {measured expected} {
    variable tolerance
    set limit [expr {$tolerance*$stimulus::full_scale}]
    set worst 0.0
    set where ""
    foreach got $measured want $expected slot {0 1 2 3} {
        foreach g $got w $want name {ota_a ota_b ota_c ota_d} {
            set off [expr {abs($g - $w)}]
            if {$off >= $worst} {
                set worst $off
                set where "slot $slot $name [format {%.4f V against %.4f V} $g $w]"
            }
        }
    }
    if {$worst > $limit} {
        error [format "start state off by %.2f mV (limit %.2f mV) at %s" [expr {1e3*$worst}] [expr {1e3*$limit}] $where]
    }
    list $worst $where
}

# Control-section commands that write the state of every B and D at the
# second rising seq_clk, when every slot's B and D are disconnected. A
# netlist .meas would make ngspice run a batch deck's transient twice.
proc preset::meas_lines {} {
    set when "when v(xdut.xtime.seq_clk)=0.5 rise=2"
    set lines {}
    foreach slot {0 1 2 3} {
        foreach biquad {1 2} {
            foreach cap {b d} {
                foreach side {p n} {
                    set path xdut.xbq$biquad.xs$slot
                    set name s${slot}_b${biquad}_${cap}_$side
                    lappend lines [format "let across_%s = v(%s.%s%so) - v(%s.%s%ss)" \
                        $name $path $cap $side $path $cap $side]
                    lappend lines "meas tran start_$name find across_$name $when"
                }
            }
        }
    }
    return $lines
}

# preset.tcl ic NAME OUTPUT, preset.tcl meas OUTPUT
if {[info exists argv0] && [file tail $argv0] eq "preset.tcl"} {
    if {[catch {
        set mode [lindex $argv 0]
        set output [lindex $argv end]
        if {$mode eq "ic" && [llength $argv] == 3} {
            set lines [preset::ic_lines [lindex $argv 1]]
        } elseif {$mode eq "meas" && [llength $argv] == 2} {
            set lines [preset::meas_lines]
        } else {
            error "usage: preset.tcl ic NAME OUTPUT | meas OUTPUT"
        }
        set handle [open $output w]
        puts $handle "* Written by scripts/preset.tcl"
        if {$mode eq "ic"} {
            puts $handle ".param vcmi_ic=0.3"
        }
        puts $handle [join $lines \n]
        close $handle
    } message]} {
        puts stderr "preset: $message"
        exit 1
    }
}
