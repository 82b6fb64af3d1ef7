# ----------------------------------------------------------------------------
# cpu.tcl    Solver cost per master period of one run
# ----------------------------------------------------------------------------

namespace eval cpu {
    # ngspice's 'rusage all' lines, each printed once per run
    variable fields {
        cpu_s      {Transient analysis time}
        iterations {Transient iterations}
        accepted   {Accepted timepoints}
        rejected   {Rejected timepoints}
    }
}

proc cpu::slurp {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# number of master periods from the deck's '.param periods=N'
proc cpu::periods {deck} {
    set found {}
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\s*\.param\s+(.*)$} $line -> rest]} {
            foreach {- value} [regexp -all -inline {(?:^|\s)periods\s*=\s*(\S+)} $rest] {
                lappend found $value
            }
        }
    }
    if {[llength $found] != 1} {
        error "the deck sets periods [llength $found] times, not once"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value] || $value <= 0} {
        error "periods = '$value' is no positive number"
    }
    return $value
}

# the rusage figures of the log, as a dict
proc cpu::usage {log} {
    variable fields
    set result {}
    dict for {key label} $fields {
        set values [regexp -all -inline -line "^$label\\s*=\\s*(\\S*)\\s*\$" $log]
        if {[llength $values] == 0} {
            error "the log has no line '$label'"
        }
        if {[llength $values] != 2} {
            error "the log prints '$label' [expr {[llength $values]/2}] times, not once"
        }
        set value [lindex $values 1]
        if {![string is double -strict $value] || $value < 0} {
            error "'$label' is '$value', which is no count or time"
        }
        dict set result $key $value
    }
    if {[dict get $result accepted] == 0 || [dict get $result iterations] == 0} {
        error "the transient took no time point"
    }
    return $result
}

# figures per master period
proc cpu::per_period {usage periods} {
    set result {}
    dict for {key value} $usage {
        dict set result $key [expr {double($value)/$periods}]
    }
    return $result
}

# cpu.tcl RUN_FOLDER: run.sp and run.log of one signoff run
proc cpu::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: cpu.tcl RUN_FOLDER"
    }
    set folder [lindex $arguments 0]
    set periods [periods [slurp [file join $folder run.sp]]]
    set figures [per_period [usage [slurp [file join $folder run.log]]] $periods]
    puts [format "periods = %g" $periods]
    puts [format "cpu_s_per_period = %.3f" [dict get $figures cpu_s]]
    puts [format "iterations_per_period = %.1f" [dict get $figures iterations]]
    puts [format "accepted_per_period = %.1f" [dict get $figures accepted]]
    puts [format "rejected_per_period = %.1f" [dict get $figures rejected]]
}

if {[info exists argv0] && [file tail $argv0] eq "cpu.tcl"} {
    if {[catch {cpu::main $argv} message]} {
        puts stderr "cpu: $message"
        exit 1
    }
}
