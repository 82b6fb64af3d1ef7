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
source [file join $here preset.tcl]
source [file join $here runcheck.tcl]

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
# Run checks of every whole-circuit bench
# ----------------------------------------------------------------------------

# name = number lines of an ngspice log, the last value of each name
proc post::log_values {path} {
    if {![file readable $path]} {
        error "no run log $path"
    }
    set handle [open $path r]
    set values {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    close $handle
    return $values
}

# Largest differential excursion of each OTA over the run
proc post::excursions {values} {
    set peaks {}
    foreach ota {a b c d e} {
        foreach end {hi lo} {
            set name ota_${ota}_$end
            if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
                error "no excursion $name in the run log"
            }
        }
        dict set peaks $ota [expr {max(abs([dict get $values ota_${ota}_hi]), abs([dict get $values ota_${ota}_lo]))}]
    }
    return $peaks
}

# The clock discipline of the run, every B and D against its preset after
# period 0, and the OTA excursions. Any breach fails the bench.
proc post::checks {bench folder periods {parameters {}} {log run.log} {record events.vcd}} {
    set summary [runcheck::check [runcheck::read [file join $folder $record]] $periods]
    dict for {name value} $summary {
        puts "run_$name = $value"
    }
    set measured [lindex [preset::measured [file join $folder $log]] 0]
    lassign [preset::check $measured [preset::after_first $bench $parameters]] worst where
    puts [format "start_error_mv = %.3f at %s" [expr {1e3*$worst}] $where]
    set peaks [excursions [log_values [file join $folder $log]]]
    dict for {ota peak} $peaks {
        puts [format "ota_%s_peak_v = %.4f" $ota $peak]
    }
    return $peaks
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

namespace eval post {
    # periods of each bench's transient that hold a rising seq_clk
    variable periods {tone 21 burst 41 power 6 memory 3 settle 4}
}

# Each slot's mean rectified amplitude over frames 1 to 4, beside the one
# that the difference equations give for the same samples. Returns
# {selectivity_db worst_slot {slot level reference ...}}.
proc post::tone_figures {data} {
    set s [stimulus::bench tone]
    set states [preset::states tone]
    set levels {}
    set table {}
    foreach slot {0 1 2 3} {
        set samples [rectified $data $slot 1 4]
        dict set levels $slot $samples
        set run [stimulus::continued $slot [lindex $states $slot] [dict get $s hz] [dict get $s amplitude] \
            [dict get $s phase] 5 [stimulus::stop_s tone]]
        set expected [lmap state [lrange $run 1 end] {lindex $state 3}]
        dict set table $slot [list [selectivity::level $samples] [selectivity::level $expected]]
    }
    lassign [selectivity::measure $levels 1] db worst
    list $db $worst $table
}

proc post::tone {folder} {
    variable periods
    checks tone $folder [dict get $periods tone]
    lassign [tone_figures [wave::read [file join $folder tone.txt] {rect}]] db worst table
    dict for {slot pair} $table {
        lassign $pair level reference
        puts [format "level_slot%d_mv = %.4f against %.4f" $slot [expr {1e3*$level}] [expr {1e3*$reference}]]
    }
    puts [format "worst_other_slot = %d" $worst]
    puts [format "selectivity_db = %.3f" $db]
}

proc post::power {folder} {
    variable periods
    checks power $folder [dict get $periods power]
    set values [log_values [file join $folder run.log]]
    if {![dict exists $values power_uw] || ![string is double -strict [dict get $values power_uw]]} {
        error "no power_uw in the run log"
    }
}

proc post::burst {folder} {
    variable periods
    checks burst $folder [dict get $periods burst]
    set data [wave::read [file join $folder burst.txt] {rect}]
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

# The co-simulated sequencer runs once a process, so the deck's other
# levels are run here, each from a copy of the deck with its level set last
proc post::memory_rerun {folder level} {
    set deck [file join $folder run.sp]
    if {![file readable $deck]} {
        error "no deck $deck"
    }
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    if {![regsub {\n\.end\s*$} $text "\n.param level=$level\n.end\n" text]} {
        error "$deck does not end in .end"
    }
    set copy [file join $folder run_$level.sp]
    set handle [open $copy w]
    puts -nonewline $handle $text
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b [file tail $copy] > run_$level.log 2>@1} message]
    cd $here
    set log [file join $folder run_$level.log]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {[regexp -line {^.*(Timestep too small|simulation\(s\) aborted|^Error|^ERROR|Fatal).*$} $text line]} {
        error "level $level: $line"
    }
    if {$status && ![string match "*child process exited abnormally*" $message]} {
        error "level $level: $message"
    }
    file rename -force [file join $folder events.vcd] [file join $folder events_$level.vcd]
}

# Channel 23's four OTA outputs late in its period and the least summing
# node voltage, from the meas lines of one run's log
proc post::memory_row {path level} {
    if {![file readable $path]} {
        error "no run log $path"
    }
    set values [log_values $path]
    set row [list $level]
    foreach name {ota_b_end ota_d_end ota_a_end ota_c_end} {
        if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
            error "$path: no number for $name"
        }
        lappend row [dict get $values $name]
    }
    set lows {}
    foreach name {l1 l2 l3 l4 l5 l6 l7 l8} {
        if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
            error "$path: no number for $name"
        }
        lappend lows [dict get $values $name]
    }
    lappend row [tcl::mathfunc::min {*}$lows]
}

# Full scale in both signs, then twice full scale as the deliberate overload
proc post::memory {folder} {
    variable periods
    set full $stimulus::full_scale
    set rows {}
    set peaks {}
    if {[file exists [file join $folder events.vcd]]} {
        file copy -force [file join $folder events.vcd] [file join $folder events_$full.vcd]
    }
    foreach level [list $full -$full [expr {2*$full}] [expr {-2*$full}]] {
        set level [format %g $level]
        if {$level == $full} {
            set log run.log
            set record events_$full.vcd
        } else {
            memory_rerun $folder $level
            set log run_$level.log
            set record events_$level.vcd
        }
        puts "level $level:"
        set peaks [checks memory $folder [dict get $periods memory] [list level $level] $log $record]
        lappend rows [memory_row [file join $folder $log] $level]

        # the row's figure before the overload runs, which may fail alone
        if {[llength $rows] == 2} {
            puts [format "crosstalk_db = %.3f" [memory_share $rows $full -$full]]
        }
    }
    puts [format "overload_db = %.3f (deliberate overload, channel 12 at twice full scale)" \
        [memory_share $rows [expr {2*$full}] [expr {-2*$full}]]]
    set least [tcl::mathfunc::min {*}[lmap row $rows {lindex $row 5}]]
    puts [format "summing_min_v = %.4f" $least]
}

# every slot's rectified samples of a tone run, printed and plotted
proc post::report {path picture} {
    set data [wave::read $path {rect}]
    set period [stimulus::period_s]
    set frames [expr {int(([lindex [dict get $data time] end] - $stimulus::start_s)/$period/4) - 1}]
    if {$frames < 1} {
        error "$path holds no whole frame"
    }
    set series {}

    # the rectified output itself, one point in five
    set times {}
    set millivolts {}
    set index 0
    foreach t [dict get $data time] value [dict get $data rect] {
        if {$index % 5 == 0} {
            lappend times [expr {1e3*$t}]
            lappend millivolts [expr {1e3*$value}]
        }
        incr index
    }
    lappend series [list $times $millivolts "rectp - rectn" lines]

    foreach slot {0 1 2 3} channel {"channel 1" "channel 12" "channel 23" "zero input"} {
        set samples [rectified $data $slot 0 $frames]
        set times {}
        set millivolts {}
        set m 0
        foreach value $samples {
            lappend times [expr {1e3*($stimulus::start_s + (4*$m + $slot + 1.5)*$period - $post::late_s)}]
            lappend millivolts [format %.2f [expr {1e3*$value}]]
            incr m
        }
        puts [format "slot %d (%s), mV: %s" $slot $channel [join $millivolts " "]]
        lappend series [list $times $millivolts "slot $slot ($channel)" points]
    }
    plot::png $picture $series "Rectified output on a 1365 Hz tone, whole circuit at tt" \
        "Time (ms)" "Differential output (mV)"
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

# Values that equation 1a gives for each node at the end of each window of
# channel 23's period, from the settle presets at level
proc post::settle_expected {level} {
    set states [preset::states settle [list level $level]]
    set coefficients [reference::coefficients [lindex $reference::channels 2]]
    lassign [lindex $states 2] v1 v2 v3 v4
    lassign [reference::step $coefficients [lindex $states 2] 0.0] n1 n2 n3 n4
    dict create \
        ota_a,first $n1 ota_a,second $n1 ota_b,first $v2 ota_b,second $n2 \
        ota_c,first $v3 ota_c,second $n3 ota_d,first $n4 ota_d,second $n4 \
        u1,first $v2 j2,first $v2 a2,first $v3 f2,first $n4 \
        a1,second $n1 f1,second $n2 u2,second $n4
}

# Every node is judged in the window of its use: from the slot change to the
# end of p1, and over p2. Each window ends 60 ns before its phase falls, so
# that the early phase's own edge is left out. Nodes that hold their value
# through a window are not required to move.
proc post::settle {folder {level 0.5}} {
    variable periods
    checks settle $folder [dict get $periods settle] [list level $level]
    set nodes {ota_a ota_b ota_c ota_d u1 a1 f1 u2 a2 j2 f2}
    set data [wave::read [file join $folder settle.txt] [list p1 p2 we {*}$nodes]]
    set times [dict get $data time]
    set period [stimulus::period_s]
    set change [expr {$stimulus::start_s + 2*$period - 100e-9}]
    set we_rise [edge $times [dict get $data we] $change rise]
    set p1_rise [edge $times [dict get $data p1] $change rise]
    set p1_fall [edge $times [dict get $data p1] $p1_rise fall]
    set p2_rise [edge $times [dict get $data p2] $p1_fall rise]
    set p2_fall [edge $times [dict get $data p2] $p2_rise fall]
    set windows [dict create first [list $we_rise [expr {$p1_fall - 60e-9}]] \
                             second [list $p2_rise [expr {$p2_fall - 60e-9}]]]
    set held {ota_a,second ota_d,second}
    set expected [settle_expected $level]
    set worst 0.0
    set failures {}
    dict for {key wanted} $expected {
        lassign [split $key ,] node use
        lassign [dict get $windows $use] start end
        if {[catch {settle::judge $times [dict get $data $node] $start $end $wanted \
                [expr {$key ni $held}] 0.001 0.01} result]} {
            lappend failures "${node}_$use $result"
            puts [format "%s_%s_us = nan (%s)" $node $use $result]
            continue
        }
        lassign $result time final move
        puts [format "%s_%s_us = %.4f final %.4f V, equation 1a %.4f V, moved %.4f V" \
            $node $use [expr {$time*1e6}] $final $wanted $move]
        set worst [expr {max($worst, $time)}]
    }
    # the slowest judged node is printed for the record before a failure
    puts [format "settle_judged_us = %.4f" [expr {$worst*1e6}]]
    if {[llength $failures] > 0} {
        error "[llength $failures] nodes fail: [join $failures {; }]"
    }
    puts [format "settle_us = %.4f" [expr {$worst*1e6}]]
}

if {[info exists argv0] && [file tail $argv0] eq "post.tcl" && [lindex $argv 0] eq "report"} {
    if {[llength $argv] != 3 || [catch {post::report {*}[lrange $argv 1 end]} message]} {
        puts stderr "post: [expr {[info exists message] ? $message : "usage: post.tcl report FILE PNG"}]"
        exit 1
    }
    exit 0
}

if {[info exists argv0] && [file tail $argv0] eq "post.tcl"} {
    if {[llength $argv] != 2 || [lindex $argv 0] ni {tone burst settle memory power}} {
        puts stderr "usage: post.tcl tone|burst|settle|memory|power FOLDER"
        exit 1
    }
    if {[catch {post::[lindex $argv 0] [lindex $argv 1]} message]} {
        puts stderr "post: $message"
        exit 1
    }
}
