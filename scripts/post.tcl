# ----------------------------------------------------------------------------
# post.tcl    Figures of the whole-circuit benches
# ----------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here stimulus.tcl]
source [file join $here wave.tcl]
source [file join $here selectivity.tcl]
source [file join $here compare.tcl]
source [file join $here settle.tcl]
source [file join $here ringdown.tcl]
source [file join $here plot.tcl]

namespace eval post {
    # sampled late in p1, when the rectified output is valid
    variable late_s 0.5e-6
}

# Rectified samples of slot k, m = first .. first+count-1. The sample of the
# slot's period n is on the output in period n + 1.
proc post::rectified {data slot first count} {
    variable late_s
    set period [stimulus::period_s]
    set before [expr {0.5*$period + $late_s}]
    wave::slot_samples [dict get $data time] [dict get $data rect] $stimulus::start_s $period [expr {$slot + 1}] $first $count $before
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

proc post::tone {path} {
    set data [wave::read $path {rect}]
    # frame 0 is left out, and every slot's last sample must be on the output
    set count [expr {([dict get [stimulus::bench tone] periods] - 5)/4}]
    set levels {}
    foreach slot {0 1 2 3} {
        set samples [rectified $data $slot 1 $count]
        dict set levels $slot $samples
        puts [format "level_slot%d_mv = %.4f" $slot [expr {1e3*[selectivity::mean $samples]}]]
    }
    lassign [selectivity::measure $levels 1] db worst
    puts [format "worst_other_slot = %d" $worst]
    puts [format "selectivity_db = %.3f" $db]
}

proc post::burst {path} {
    set data [wave::read $path {rect}]
    set s [stimulus::bench burst]
    set states [stimulus::settled [dict get $s hz] [dict get $s amplitude] [dict get $s phase] 2000]
    set run [stimulus::continued 1 [lindex $states 1] [dict get $s hz] [dict get $s amplitude] \
        [dict get $s phase] 10 [stimulus::stop_s burst]]
    set expected {}
    foreach state $run {
        lappend expected [expr {abs([lindex $state 3])}]
    }
    set measured [rectified $data 1 0 10]
    foreach value $measured wanted $expected index {0 1 2 3 4 5 6 7 8 9} {
        puts [format "frame%d_mv = %.3f against %.3f" $index [expr {1e3*$value}] [expr {1e3*$wanted}]]
    }
    lassign [compare::error_pct $measured $expected] pct at
    puts [format "worst_frame = %d" $at]
    puts [format "error_pct = %.3f" $pct]
}

# Channel 23's states after channel 12 at +-level: half the change between
# the signs, as a share of full scale, worst of the four OTAs
proc post::memory_share {rows plus minus} {
    foreach row $rows {
        set by([format %g [lindex $row 0]]) [lrange $row 1 4]
    }
    set plus [format %g $plus]
    set minus [format %g $minus]
    if {![info exists by($plus)] || ![info exists by($minus)]} {
        error "no runs at levels $plus and $minus"
    }
    set worst 0.0
    foreach high $by($plus) low $by($minus) {
        set worst [expr {max($worst, abs($high - $low)/2.0)}]
    }
    if {$worst == 0} {
        error "channel 23 did not move at all, which no circuit gives"
    }
    expr {20*log10($worst/$stimulus::full_scale)}
}

proc post::memory {path} {
    if {![file readable $path]} {
        error "no table $path"
    }
    set handle [open $path r]
    set rows {}
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 6} {
            error "$path: '$line' has [llength $line] columns, not 6"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path: '$value' is no number"
            }
        }
        lappend rows $line
    }
    close $handle
    set full [expr {$stimulus::full_scale}]
    puts [format "crosstalk_db = %.3f" [memory_share $rows $full -$full]]
    puts [format "overload_db = %.3f" [memory_share $rows [expr {2*$full}] [expr {-2*$full}]]]
    set least [tcl::mathfunc::min {*}[lmap row $rows {lindex $row 5}]]
    puts [format "summing_min_v = %.4f" $least]
}

# every slot's rectified samples of a tone run, printed and plotted
proc post::report {path picture} {
    set data [wave::read $path {rect}]
    set period [stimulus::period_s]
    set frames [expr {int(([lindex [dict get $data time] end] - $stimulus::start_s)/$period/4) - 1}]
    set series {}
    foreach slot {0 1 2 3} channel {"channel 1" "channel 12" "channel 23" "zero input"} {
        set samples [rectified $data $slot 0 $frames]
        set times {}
        set millivolts {}
        foreach value $samples m [lsearch -all [lrepeat $frames x] x] {
            lappend times [expr {1e3*($stimulus::start_s + (4*$m + $slot + 1.5)*$period)}]
            lappend millivolts [format %.2f [expr {1e3*$value}]]
        }
        puts [format "slot %d (%s), mV: %s" $slot $channel [join $millivolts " "]]
    }

    # the rectified output itself, one point in twenty
    set times {}
    set millivolts {}
    foreach t [dict get $data time] value [dict get $data rect] index [lsearch -all [dict get $data time] *] {
        if {$index % 20 == 0} {
            lappend times [expr {1e3*$t}]
            lappend millivolts [expr {1e3*$value}]
        }
    }
    lappend series [list $times $millivolts]
    plot::png $picture $series
    puts "plot: $picture"
}

# first crossing of half the swing after time from, rising or falling
proc post::edge {times values from direction} {
    set high [tcl::mathfunc::max {*}$values]
    set low  [tcl::mathfunc::min {*}$values]
    set half [expr {($high + $low)/2.0}]
    set previous ""
    foreach t $times v $values {
        if {$t < $from} {
            continue
        }
        if {$previous ne ""} {
            if {$direction eq "rise" && $previous < $half && $v >= $half} {
                return $t
            }
            if {$direction eq "fall" && $previous > $half && $v <= $half} {
                return $t
            }
        }
        set previous $v
    }
    error "no $direction edge after $from"
}

# Every node is judged in the window of its use: from the slot change to the
# end of p1, and over p2. Each window ends 60 ns before its phase falls, so
# that the early phase's own edge is left out.
proc post::settle {path} {
    set nodes {ota_a ota_b ota_c ota_d u1 a1 f1 u2 a2 j2 f2}
    set data [wave::read $path [list p1 p2 we {*}$nodes]]
    set times [dict get $data time]
    set period [stimulus::period_s]
    set change [expr {$stimulus::start_s + 2*$period - 100e-9}]
    set we_rise [edge $times [dict get $data we] $change rise]
    set p1_rise [edge $times [dict get $data p1] $change rise]
    set p1_fall [edge $times [dict get $data p1] $p1_rise fall]
    set p2_rise [edge $times [dict get $data p2] $p1_fall rise]
    set p2_fall [edge $times [dict get $data p2] $p2_rise fall]
    set windows {
        ota_a {first second} ota_b {first second} ota_c {first second} ota_d {first second}
        u1 first j2 first a2 first f2 first a1 second f1 second u2 second
    }
    set worst 0.0
    dict for {node uses} $windows {
        foreach use $uses {
            if {$use eq "first"} {
                set time [settle::time_s $times [dict get $data $node] $we_rise [expr {$p1_fall - 60e-9}] 0.001]
            } else {
                set time [settle::time_s $times [dict get $data $node] $p2_rise [expr {$p2_fall - 60e-9}] 0.001]
            }
            puts [format "%s_%s_us = %.4f" $node $use [expr {$time*1e6}]]
            set worst [expr {max($worst, $time)}]
        }
    }
    puts [format "settle_us = %.4f" [expr {$worst*1e6}]]
}

# Every slot's output before the step (frame 1) against the five frames after
# it (20 master periods). The step comes at the start of period 8.
proc post::psrr {path} {
    set data [wave::read $path {out}]
    set period [stimulus::period_s]
    set worst 0.0
    foreach slot {0 1 2 3} {
        set samples [wave::slot_samples [dict get $data time] [dict get $data out] $stimulus::start_s $period $slot 1 6 0.5e-6]
        set before [lindex $samples 0]
        foreach after [lrange $samples 1 end] {
            set worst [expr {max($worst, abs($after - $before))}]
        }
    }
    if {$worst == 0} {
        error "the output did not move at all, which no circuit gives"
    }
    puts [format "change_mv = %.4f" [expr {1e3*$worst}]]
    puts [format "psrr_db = %.3f" [expr {20*log10(0.05/$worst)}]]
}

# Settling level of each slot in four segments: none, an offset on the D
# integrator's OTA, one on the B integrator's OTA, and a DC input step.
# Equation 1a gives a shift of the offset on every slot from the first, none
# from the second and none from the step.
proc post::topology {path segment offset step} {
    set data [wave::read $path {out}]
    set period [stimulus::period_s]
    set count [expr {$segment/4}]
    set failures 0
    foreach slot {0 1 2 3} {
        set levels {}
        foreach part {0 1 2 3} {
            set samples [wave::slot_samples [dict get $data time] [dict get $data out] $stimulus::start_s $period $slot [expr {$part*$count}] $count 0.5e-6]
            lappend levels [ringdown::level $samples]
        }
        lassign $levels base d_ota b_ota stepped
        set shift_d [expr {$d_ota - $base}]
        set shift_b [expr {$b_ota - $base}]
        set shift_step [expr {$stepped - $base}]
        puts [format "slot%d_d_ota_shift_mv = %.4f" $slot [expr {1e3*$shift_d}]]
        puts [format "slot%d_b_ota_shift_mv = %.4f" $slot [expr {1e3*$shift_b}]]
        puts [format "slot%d_step_shift_mv = %.4f" $slot [expr {1e3*$shift_step}]]
        lappend d_shifts $shift_d
        if {abs(abs($shift_d) - $offset) > 0.2*$offset} {incr failures}
        if {abs($shift_b) > 0.2*$offset} {incr failures}
        if {$slot < 3} {
            set channel [lindex $reference::channels $slot]
            set c [reference::coefficients $channel]
            set lowpass [expr {[dict get $c J1]/[dict get $c A1]*$step}]
            puts [format "slot%d_lowpass_mv = %.4f" $slot [expr {1e3*$lowpass}]]
            if {abs($shift_step) > 0.1*abs($lowpass)} {incr failures}
        }
    }
    set spread [expr {[tcl::mathfunc::max {*}$d_shifts] - [tcl::mathfunc::min {*}$d_shifts]}]
    puts [format "d_ota_spread_mv = %.4f" [expr {1e3*$spread}]]
    if {$spread > 0.1*$offset} {incr failures}
    puts "topology_failures = $failures"
    return $failures
}

if {[info exists argv0] && [file tail $argv0] eq "post.tcl" && [lindex $argv 0] eq "report"} {
    if {[llength $argv] != 3 || [catch {post::report {*}[lrange $argv 1 end]} message]} {
        puts stderr "post: [expr {[info exists message] ? $message : "usage: post.tcl report FILE PNG"}]"
        exit 1
    }
    exit 0
}

if {[info exists argv0] && [file tail $argv0] eq "post.tcl" && [lindex $argv 0] eq "topology"} {
    if {[llength $argv] != 5} {
        puts stderr "usage: post.tcl topology FILE SEGMENT OFFSET STEP"
        exit 1
    }
    if {[catch {post::topology {*}[lrange $argv 1 end]} failures]} {
        puts stderr "post: $failures"
        exit 1
    }
    exit [expr {$failures > 0}]
}

if {[info exists argv0] && [file tail $argv0] eq "post.tcl"} {
    if {[llength $argv] != 2 || [lindex $argv 0] ni {tone burst settle psrr memory}} {
        puts stderr "usage: post.tcl tone|burst|settle|psrr|memory FILE"
        exit 1
    }
    if {[catch {post::[lindex $argv 0] [lindex $argv 1]} message]} {
        puts stderr "post: $message"
        exit 1
    }
}
