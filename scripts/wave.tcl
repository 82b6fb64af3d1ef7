# ----------------------------------------------------------------------------
# wave.tcl    Reader of ngspice wrdata tables
# ----------------------------------------------------------------------------

namespace eval wave {}

# wrdata writes a time column before every vector: t v1 t v2 ...
# Returns a dict: time -> list, and each named vector -> list.
proc wave::read {path names} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set columns [expr {2*[llength $names]}]
    set time {}
    foreach name $names {
        set vectors($name) {}
    }
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != $columns} {
            error "$path line $number has [llength $line] columns, not $columns"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path line $number holds '$value', which is no number"
            }
        }
        lappend time [lindex $line 0]
        set column 1
        foreach name $names {
            lappend vectors($name) [lindex $line $column]
            incr column 2
        }
    }
    if {[llength $time] < 2} {
        error "$path holds fewer than two time points"
    }
    set result [dict create time $time]
    foreach name $names {
        dict set result $name $vectors($name)
    }
    return $result
}

# value of a vector at time t, by linear interpolation
proc wave::at {times values t} {
    set last [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $last]} {
        error "time $t lies outside the waveform"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high)/2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($v1 - $v0)*($t - $t0)/($t1 - $t0)}
}

# values of a vector late in slot k's periods: t = start + (4 n + slot + 1) T - before
proc wave::slot_samples {times values start period slot first count before} {
    set samples {}
    for {set n $first} {$n < $first + $count} {incr n} {
        set t [expr {$start + (4*$n + $slot + 1)*$period - $before}]
        lappend samples [at $times $values $t]
    }
    return $samples
}
