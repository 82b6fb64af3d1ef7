# ----------------------------------------------------------------------------
# threshold.tcl    Rectifier sign threshold from the bisection table
# ----------------------------------------------------------------------------

namespace eval threshold {
    # widest bracket accepted, in V of source differential
    variable resolution 0.5e-3
}

# rows of the table the threshold bench writes: step source_v pin_v q_v
proc threshold::read_table {path} {
    if {![file readable $path]} {
        error "no search table $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 4} {
            error "$path line $number has [llength $line] columns, not 4"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path line $number holds '$value', which is no number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "$path holds [llength $rows] strobes, too few for a flip"
    }
    return $rows
}

# q as 0 or 1; a level between the rails means the latch never resolved
proc threshold::decision {q vdd} {
    if {$q > 0.8*$vdd} {
        return 1
    }
    if {$q < 0.2*$vdd} {
        return 0
    }
    error "q = $q V is neither low nor high at vdd = $vdd V"
}

# The two strobes around the flip: the highest source with q low and the
# lowest source with q high. Every strobe with q high must lie above every
# strobe with q low, and the two must be no further apart than the resolution.
proc threshold::bracket {rows vdd} {
    variable resolution
    set lows {}
    set highs {}
    foreach row $rows {
        if {[decision [lindex $row 3] $vdd]} {
            lappend highs $row
        } else {
            lappend lows $row
        }
    }
    if {[llength $lows] == 0 || [llength $highs] == 0} {
        error "the decision never changes over the search"
    }
    set lows [lsort -real -index 1 $lows]
    set highs [lsort -real -index 1 $highs]
    set below [lindex $lows end]
    set above [lindex $highs 0]

    if {[lindex $above 1] <= [lindex $below 1]} {
        if {[lindex $highs end 1] < [lindex $lows 0 1]} {
            error "q falls as the source rises, so the sign is swapped"
        }
        error [format "q is high at %.3f mV but low at %.3f mV" \
            [expr {1e3*[lindex $above 1]}] [expr {1e3*[lindex $below 1]}]]
    }

    set width [expr {[lindex $above 1] - [lindex $below 1]}]
    if {$width > $resolution*(1 + 1e-6)} {
        error [format "the flip is bracketed to %.3f mV, wider than %.3f mV" \
            [expr {1e3*$width}] [expr {1e3*$resolution}]]
    }
    list $below $above
}

# threshold as a magnitude and the comparator offset with its sign, both in
# mV, each the midpoint of the two strobes around the flip
proc threshold::measure {rows vdd} {
    lassign [bracket $rows $vdd] below above
    set source [expr {([lindex $below 1] + [lindex $above 1])/2.0}]
    set pin [expr {([lindex $below 2] + [lindex $above 2])/2.0}]
    list [expr {1e3*abs($source)}] [expr {1e3*$pin}]
}

# ----------------------------------------------------------------------------
# Post script of the threshold bench
# ----------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh threshold.tcl ?table?"
        exit 2
    }
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) threshold_steps.txt]
    } else {
        puts stderr "threshold: SIGNOFF_DIR is not set and no table was given"
        exit 2
    }
    if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
        puts stderr "threshold: SIGNOFF_VDD is not set to a number"
        exit 2
    }
    if {[catch {
        lassign [threshold::measure [threshold::read_table $path] $env(SIGNOFF_VDD)] mv offset
    } message]} {
        puts stderr "threshold: $message"
        exit 1
    }
    puts [format "threshold_mv = %.3f" $mv]
    puts [format "strongarm_offset_mv = %.3f" $offset]
}
