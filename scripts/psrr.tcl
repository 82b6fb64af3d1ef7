# ----------------------------------------------------------------------------
# psrr.tcl    Supply rejection from paired runs
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] reference.tcl]
source [file join [file dirname [info script]] wave.tcl]

namespace eval psrr {
    # The first clock edge comes half a period in, so period n ends at
    # start + (n + 1) T. Each period's output is read late in its p2.
    variable start_s  [expr {0.5/$reference::master_hz}]
    variable before_s 0.5e-6
}

# output late in each of count periods from first, one sample a period
proc psrr::period_samples {data first count} {
    variable start_s
    variable before_s
    set period [expr {1.0/$reference::master_hz}]
    set samples {}
    for {set n $first} {$n < $first + $count} {incr n} {
        set t [expr {$start_s + ($n + 1)*$period - $before_s}]
        lappend samples [wave::at [dict get $data time] [dict get $data out] $t]
    }
    return $samples
}

# Supply change of a run across its step: the mean over the period after
# the step against the mean over the period before it
proc psrr::supply_change {data at} {
    set period [expr {1.0/$reference::master_hz}]
    set before {}
    set after {}
    foreach t [dict get $data time] v [dict get $data vdd] {
        if {$t >= $at - $period && $t < $at - 0.1*$period} {
            lappend before $v
        } elseif {$t > $at + 0.1*$period && $t <= $at + $period} {
            lappend after $v
        }
    }
    if {[llength $before] == 0 || [llength $after] == 0} {
        error "the run holds no supply samples on both sides of [format %.3g $at] s"
    }
    expr {[mean $after] - [mean $before]}
}

proc psrr::mean {values} {
    expr {[tcl::mathop::+ {*}$values]/double([llength $values])}
}

# Worst output change of the stepped run against the flat run, sample by
# sample. Returns {volts index}.
proc psrr::change {stepped flat} {
    if {[llength $stepped] == 0 || [llength $stepped] != [llength $flat]} {
        error "[llength $stepped] samples with the step against [llength $flat] without"
    }
    set worst 0.0
    set at 0
    set index 0
    foreach a $stepped b $flat {
        set difference [expr {abs($a - $b)}]
        if {$difference > $worst} {
            set worst $difference
            set at $index
        }
        incr index
    }
    list $worst $at
}

proc psrr::db {change step_volts} {
    if {$change <= 0} {
        error "the runs with and without the step are identical, so the step never reached the output"
    }
    expr {20*log10(abs($step_volts)/$change)}
}

# ----------------------------------------------------------------------------
# Bench use
# ----------------------------------------------------------------------------

# psrr.tcl STEPPED FLAT FIRST_PERIOD COUNT STEP_VOLTS: the step comes at the
# start of FIRST_PERIOD, and both files hold out and vdd
proc psrr::main {arguments} {
    variable start_s
    if {[llength $arguments] != 5} {
        error "usage: psrr.tcl STEPPED FLAT FIRST_PERIOD COUNT STEP_VOLTS"
    }
    lassign $arguments stepped_path flat_path first count step_volts
    foreach value [list $first $count $step_volts] {
        if {![string is double -strict $value]} {
            error "'$value' is no number"
        }
    }
    set stepped [wave::read $stepped_path {out vdd}]
    set flat    [wave::read $flat_path {out vdd}]

    # each run must be what its name says
    set at [expr {$start_s + $first/$reference::master_hz}]
    set rise [supply_change $stepped $at]
    set still [supply_change $flat $at]
    if {abs($rise - $step_volts) > 0.1*abs($step_volts)} {
        error [format "the stepped run's supply moved %.2f mV, not %.2f mV" [expr {1e3*$rise}] [expr {1e3*$step_volts}]]
    }
    if {abs($still) > 0.01*abs($step_volts)} {
        error [format "the flat run's supply moved %.2f mV" [expr {1e3*$still}]]
    }

    lassign [change [period_samples $stepped $first $count] [period_samples $flat $first $count]] worst index
    set period [expr {$first + $index}]
    puts [format "supply_step_mv = %.3f" [expr {1e3*$rise}]]
    puts [format "worst_period = %d" $period]
    puts [format "worst_slot = %d" [expr {$period % $reference::slots}]]
    puts [format "change_mv = %.5f" [expr {1e3*$worst}]]
    puts [format "psrr_db = %.3f" [db $worst $step_volts]]
}

if {[info exists argv0] && [file tail $argv0] eq "psrr.tcl"} {
    if {[catch {psrr::main $argv} message]} {
        puts stderr "psrr: $message"
        exit 1
    }
}
