# ----------------------------------------------------------------------------
# threshold.tcl    Rectifier sign threshold from the staircase table
# ----------------------------------------------------------------------------

namespace eval threshold {}

# rows of the table the threshold bench writes: step source_v pin_v q_v rect_v
proc threshold::read_table {path} {
    if {![file readable $path]} {
        error "no staircase table $path"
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
        if {[llength $line] != 5} {
            error "$path line $number has [llength $line] columns, not 5"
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

# Source and pin differential where the decision flips, each the midpoint of
# the two strobes around the flip. The source must rise at every strobe, and
# the decision must change exactly once, from q low to q high.
proc threshold::flip {rows vdd} {
    set changes {}
    set previous {}
    foreach row $rows {
        set row [lreplace $row 3 3 [decision [lindex $row 3] $vdd]]
        if {$previous ne ""} {
            if {[lindex $row 1] <= [lindex $previous 1]} {
                error "the source falls from strobe [lindex $previous 0] to [lindex $row 0]"
            }
            if {[lindex $row 3] != [lindex $previous 3]} {
                lappend changes [list $previous $row]
            }
        }
        set previous $row
    }
    if {[llength $changes] == 0} {
        error "the decision never changes over the staircase"
    }
    if {[llength $changes] > 1} {
        error "the decision changes [llength $changes] times over the staircase"
    }
    lassign [lindex $changes 0] before after
    if {[lindex $after 3] != 1} {
        error "q falls as the source rises, so the sign is swapped"
    }
    set source [expr {([lindex $before 1] + [lindex $after 1])/2.0}]
    set pin [expr {([lindex $before 2] + [lindex $after 2])/2.0}]
    list $source $pin
}

# threshold as a magnitude and the comparator offset with its sign, both in mV
proc threshold::measure {rows vdd} {
    lassign [flip $rows $vdd] source pin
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
