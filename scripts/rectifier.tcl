# ----------------------------------------------------------------------------
# rectifier.tcl    Rectifier latch against its strobe
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] wave.tcl]

namespace eval rectifier {
    variable names {strobe p1 q qb oa ob straight crossed diff out}

    # sign checked only where the input is this far past the worst
    # comparator offset of the threshold bench (4.1 mV)
    variable sure_volts 10e-3

    # window of an edge report, from just before p1 rises
    variable before 5e-9
    variable after 100e-9
}

# wrdata table of the rectifier bench, its time in order
proc rectifier::read_table {path} {
    variable names
    set table [wave::read $path $names]
    set last ""
    foreach time [dict get $table time] {
        if {$last ne "" && $time < $last} {
            error "$path: time runs backwards at $time s"
        }
        set last $time
    }
    return $table
}

# times where a signal crosses a level, each as {time direction step}, the
# step being the index of the point that ends the crossing
proc rectifier::crossings {table name level} {
    set times [dict get $table time]
    set values [dict get $table $name]
    set found {}
    set previous [lindex $values 0]
    for {set i 1} {$i < [llength $values]} {incr i} {
        set value [lindex $values $i]
        if {($previous > $level) != ($value > $level)} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            set time [expr {$t0 + ($level - $previous)*($t1 - $t0)/($value - $previous)}]
            lappend found [list $time [expr {$value > $level ? "rise" : "fall"}] $i]
        }
        set previous $value
    }
    return $found
}

# value of a signal at a time, linear between points
proc rectifier::value_at {table name time} {
    set times [dict get $table time]
    set values [dict get $table $name]
    if {$time <= [lindex $times 0]} {
        return [lindex $values 0]
    }
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $time} {
            set t0 [lindex $times [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0)*($time - $t0)/($t1 - $t0)}]
        }
    }
    return [lindex $values end]
}

# largest and smallest value of a signal over a window
proc rectifier::extremes {table name from to} {
    set high -1e9
    set low 1e9
    foreach time [dict get $table time] value [dict get $table $name] {
        if {$time < $from} {
            continue
        }
        if {$time > $to} {
            break
        }
        set high [expr {max($high, $value)}]
        set low [expr {min($low, $value)}]
    }
    if {$high < $low} {
        error [format "no point between %.4f and %.4f us" [expr {1e6*$from}] [expr {1e6*$to}]]
    }
    list $low $high
}

# Judges the run. Returns a dict of figures and a list of edge reports.
proc rectifier::check {table vdd} {
    variable sure_volts
    variable before
    variable after
    set half [expr {$vdd/2.0}]

    # Every change of q or qb lies inside a strobe pulse. A time step that
    # holds a strobe edge may hold the decision too, so a change counts as
    # inside when strobe is high at either end of its step.
    set breaches {}
    set changes 0
    set strobe [dict get $table strobe]
    foreach name {q qb} {
        foreach crossing [crossings $table $name $half] {
            lassign $crossing time direction step
            incr changes
            set opening [lindex $strobe [expr {$step - 1}]]
            set closing [lindex $strobe $step]
            if {$opening < $half && $closing < $half} {
                lappend breaches [format "%s %s at %.4f us with strobe low" \
                    $name [expr {$direction eq "rise" ? "rises" : "falls"}] [expr {1e6*$time}]]
            }
        }
    }

    # each strobe leaves the latch resolved, on the side of the input
    set strobes [lmap crossing [crossings $table strobe $half] {
        if {[lindex $crossing 1] ne "rise"} continue
        lindex $crossing 0
    }]
    set falls [lmap crossing [crossings $table strobe $half] {
        if {[lindex $crossing 1] ne "fall"} continue
        lindex $crossing 0
    }]
    if {[llength $strobes] == 0 || [llength $falls] == 0} {
        error "the run holds no whole strobe"
    }
    set wrong 0
    set checked 0
    foreach rise $strobes fall $falls {
        if {$rise eq "" || $fall eq ""} {
            break
        }
        set q [value_at $table q $fall]
        set qb [value_at $table qb $fall]
        if {!(($q > 0.8*$vdd && $qb < 0.2*$vdd) || ($q < 0.2*$vdd && $qb > 0.8*$vdd))} {
            error [format "q = %.3f V and qb = %.3f V when strobe falls at %.4f us" \
                $q $qb [expr {1e6*$fall}]]
        }
        set input [value_at $table diff $rise]
        if {abs($input) >= $sure_volts} {
            incr checked
            if {($input > 0) != ($q > $qb)} {
                incr wrong
            }
        }
    }
    if {$checked == 0} {
        error "no strobe saw an input beyond [expr {1e3*$sure_volts}] mV"
    }

    # latch and comparator outputs through each rising p1
    set reports {}
    set peak 0.0
    set droop 0.0
    foreach crossing [crossings $table p1 $half] {
        lassign $crossing time direction
        if {$direction ne "rise"} {
            continue
        }
        set from [expr {$time - $before}]
        set to [expr {$time + $after}]
        lassign [extremes $table oa $from $to] -> oa_high
        lassign [extremes $table ob $from $to] -> ob_high
        lassign [extremes $table q $from $to] q_low q_high
        lassign [extremes $table qb $from $to] qb_low qb_high
        set q_start [value_at $table q $from]
        set qb_start [value_at $table qb $from]
        set q_end [value_at $table q $to]
        set qb_end [value_at $table qb $to]
        set peak [expr {max($peak, $oa_high, $ob_high)}]
        foreach {start low high} [list $q_start $q_low $q_high $qb_start $qb_low $qb_high] {
            if {$start > $half} {
                set droop [expr {max($droop, $vdd - $low)}]
            } else {
                set droop [expr {max($droop, $high)}]
            }
        }
        lappend reports [format "p1 rises at %.4f us: q %.3f to %.3f V (%.3f to %.3f), qb %.3f to %.3f V (%.3f to %.3f), oa peak %.1f mV, ob peak %.1f mV" \
            [expr {1e6*$time}] $q_start $q_end $q_low $q_high $qb_start $qb_end $qb_low $qb_high \
            [expr {1e3*$oa_high}] [expr {1e3*$ob_high}]]
    }
    if {[llength $reports] == 0} {
        error "the run holds no rising p1"
    }

    set figures [dict create \
        latch_breaches [llength $breaches] \
        latch_changes $changes \
        wrong_decisions $wrong \
        decisions_checked $checked \
        reset_peak_mv [expr {1e3*$peak}] \
        latch_droop_mv [expr {1e3*$droop}]]
    list $figures $reports $breaches
}

# ----------------------------------------------------------------------------
# Post script of the rectifier bench
# ----------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh rectifier.tcl table"
        exit 2
    }
    if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
        puts stderr "rectifier: SIGNOFF_VDD is not set to a number"
        exit 2
    }
    if {[catch {
        lassign [rectifier::check [rectifier::read_table [lindex $argv 0]] $env(SIGNOFF_VDD)] figures reports breaches
    } message]} {
        puts stderr "rectifier: $message"
        exit 1
    }
    foreach line $reports {
        puts stderr $line
    }
    dict for {name value} $figures {
        if {[string is integer $value]} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.2f" $name $value]
        }
    }
    if {[llength $breaches] > 0} {
        foreach line $breaches {
            puts stderr "rectifier: $line"
        }
        exit 1
    }
    if {[dict get $figures wrong_decisions] > 0} {
        puts stderr "rectifier: [dict get $figures wrong_decisions] decisions against the input's sign"
        exit 1
    }
}
