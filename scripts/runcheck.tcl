# ----------------------------------------------------------------------------
# runcheck.tcl    Clock discipline of a whole-circuit run
# ----------------------------------------------------------------------------

namespace eval runcheck {
    variable signals {seq_clk rst_n slot_0 slot_1 slot_2 slot_3 clear strobe q qb}

    # the bus settles this long after seq_clk (0.2 ns in the co-simulation)
    variable bus_window 2e-9
}

# Event record written by ngspice's eprvcd: a dict of signal -> initial value
# and signal -> list of {time value}, times in seconds
proc runcheck::read {path} {
    variable signals
    if {![file readable $path]} {
        error "no event record $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set scale ""
    set names {}
    set initial {}
    set events {}
    set time ""
    set last 0.0
    set defined 0
    set words [regexp -all -inline {\S+} $text]
    for {set i 0} {$i < [llength $words]} {incr i} {
        set word [lindex $words $i]
        switch -glob -- $word {
            {$timescale} {
                set unit [lindex $words [incr i]]
                if {[regexp {^(\d+)([a-z]+)$} $unit -> number suffix]} {
                    # eprvcd writes "1 ps"; both forms are read
                } else {
                    set number $unit
                    set suffix [lindex $words [incr i]]
                }
                set factors {s 1.0 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15}
                if {![string is integer -strict $number] || ![dict exists $factors $suffix]} {
                    error "$path: unreadable timescale $number $suffix"
                }
                set scale [expr {$number*[dict get $factors $suffix]}]
            }
            {$var} {
                lassign [lrange $words [incr i] [expr {$i + 3}]] kind width code name
                incr i 3
                if {$width ne "1"} {
                    error "$path: $name is $width bits wide"
                }
                # the bench's monitors are named mon_SIGNAL
                dict set names $code [regsub {^mon_} $name {}]
            }
            {$enddefinitions} { set defined 1 }
            {$date} - {$version} - {$comment} - {$scope} - {$upscope} {
                while {$i < [llength $words] && [lindex $words $i] ne {$end}} { incr i }
            }
            {$dumpvars} - {$end} {}
            {#*} {
                set number [string range $word 1 end]
                if {!$defined || $scale eq "" || ![string is wideinteger -strict $number]} {
                    error "$path: unreadable time '$word'"
                }
                set time [expr {$number*$scale}]
                if {$time < $last} {
                    error "$path: time runs backwards at '$word'"
                }
                set last $time
            }
            default {
                if {!$defined || ![regexp {^([01xzXZ])(.+)$} $word -> value code] || ![dict exists $names $code]} {
                    error "$path: unreadable line '$word'"
                }
                set name [dict get $names $code]
                set value [string tolower $value]
                if {$time eq "" || $time == 0} {
                    dict set initial $name $value
                } else {
                    dict lappend events $name [list $time $value]
                }
            }
        }
    }
    foreach name $signals {
        if {![dict exists $initial $name]} {
            error "$path: no signal $name"
        }
        if {![dict exists $events $name]} {
            dict set events $name {}
        }
    }
    dict create initial $initial events $events end $last
}

# value of a signal at time t (after every event at or before t)
proc runcheck::value_at {record name t} {
    set value [dict get $record initial $name]
    foreach event [dict get $record events $name] {
        lassign $event time level
        if {$time > $t} {
            break
        }
        set value $level
    }
    return $value
}

proc runcheck::rises {record name} {
    set times {}
    foreach event [dict get $record events $name] {
        lassign $event time level
        if {$level eq "1"} {
            lappend times $time
        }
    }
    return $times
}

proc runcheck::one_hot {record t} {
    set bits [lmap k {0 1 2 3} {value_at $record slot_$k $t}]
    expr {[join $bits ""] in {0001 0010 0100 1000}}
}

# Errors out on the first breach. Returns a dict of what was checked.
proc runcheck::check {record periods} {
    variable signals
    variable bus_window

    foreach name $signals {
        set value [dict get $record initial $name]
        if {$value ni {0 1}} {
            error "$name starts at $value"
        }
        foreach event [dict get $record events $name] {
            lassign $event time level
            if {$level ni {0 1}} {
                error [format "%s goes to %s at %.6f us" $name $level [expr {1e6*$time}]]
            }
        }
    }

    # every change of the slot bus follows a rising seq_clk
    set clocks [rises $record seq_clk]
    if {[llength $clocks] < $periods} {
        error "the record holds [llength $clocks] seq_clk edges, not $periods"
    }
    if {![one_hot $record 0]} {
        error "the slot bus is not one-hot at the start"
    }
    set bus_changes 0
    foreach k {0 1 2 3} {
        foreach event [dict get $record events slot_$k] {
            set time [lindex $event 0]
            set near 0
            foreach edge $clocks {
                if {$time >= $edge && $time <= $edge + $bus_window} {
                    set near 1
                    break
                }
            }
            if {!$near} {
                error [format "slot_%d changes at %.6f us, away from every rising seq_clk" $k [expr {1e6*$time}]]
            }
            incr bus_changes
        }
    }
    foreach edge $clocks {
        if {![one_hot $record [expr {$edge + $bus_window}]]} {
            error [format "the slot bus is not one-hot after the seq_clk edge at %.6f us" [expr {1e6*$edge}]]
        }
    }
    if {![one_hot $record [dict get $record end]]} {
        error "the slot bus is not one-hot at the end"
    }

    # clear stays low once reset is released
    if {[dict get $record initial clear] eq "1" && [dict get $record initial rst_n] eq "1"} {
        error "clear is high at the start with rst_n released"
    }
    foreach time [rises $record clear] {
        if {[value_at $record rst_n $time] eq "1"} {
            error [format "clear rises at %.6f us with rst_n high" [expr {1e6*$time}]]
        }
    }

    # the rectifier latch changes only while strobe is high
    set windows {}
    set opened ""
    set high [dict get $record initial strobe]
    if {$high eq "1"} {
        set opened 0.0
    }
    foreach event [dict get $record events strobe] {
        lassign $event time level
        if {$level eq "1" && $opened eq ""} {
            set opened $time
        } elseif {$level eq "0" && $opened ne ""} {
            lappend windows [list $opened $time]
            set opened ""
        }
    }
    if {$opened ne ""} {
        lappend windows [list $opened [dict get $record end]]
    }
    set latch_changes 0
    foreach name {q qb} {
        foreach event [dict get $record events $name] {
            set time [lindex $event 0]
            set inside 0
            foreach window $windows {
                lassign $window from to
                if {$time >= $from && $time <= $to} {
                    set inside 1
                    break
                }
            }
            if {!$inside} {
                error [format "%s changes at %.6f us with strobe low" $name [expr {1e6*$time}]]
            }
            incr latch_changes
        }
    }
    foreach window $windows {
        set to [lindex $window 1]
        if {[value_at $record q $to] eq [value_at $record qb $to]} {
            error [format "q and qb are equal when strobe falls at %.6f us" [expr {1e6*$to}]]
        }
    }

    dict create clocks [llength $clocks] bus_changes $bus_changes latch_changes $latch_changes
}

# runcheck.tcl RECORD PERIODS
if {[info exists argv0] && [file tail $argv0] eq "runcheck.tcl"} {
    if {[llength $argv] != 2 || [catch {runcheck::check [runcheck::read [lindex $argv 0]] [lindex $argv 1]} result]} {
        puts stderr "runcheck: [expr {[info exists result] ? $result : "usage: runcheck.tcl RECORD PERIODS"}]"
        exit 1
    }
    dict for {name value} $result {
        puts "run_$name = $value"
    }
}
