# ----------------------------------------------------------------------------
# agreement.tcl    Model against channel 12's ring-down on transistors
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] model.tcl]

namespace eval agreement {
    variable periods 100
    variable slot    1
}

# largest difference over the largest measured sample, in percent
proc agreement::error_pct {measured modelled} {
    if {[llength $measured] == 0 || [llength $measured] != [llength $modelled]} {
        error "[llength $measured] measured and [llength $modelled] modelled samples cannot be compared"
    }
    set peak 0.0
    set worst 0.0
    foreach m $measured y $modelled {
        foreach value [list $m $y] {
            if {![string is double -strict $value]} {
                error "the sample '$value' is no number"
            }
        }
        set peak [expr {max($peak, abs($m))}]
        set worst [expr {max($worst, abs($m - $y))}]
    }
    if {$peak == 0} {
        error "the measured samples are all zero"
    }
    expr {100.0*$worst/$peak}
}

# ----------------------------------------------------------------------------
# Bench use
# ----------------------------------------------------------------------------

# The model starts from channel 12's first sample on transistors and runs
# the remaining slot samples with no input.
proc agreement::main {arguments} {
    variable periods
    variable slot
    if {[llength $arguments] > 1 || ([llength $arguments] == 1 && ![string is integer -strict [lindex $arguments 0]])} {
        error "usage: agreement.tcl [PERIODS]"
    }
    if {[llength $arguments] == 1} {
        set periods [lindex $arguments 0]
    }
    set folder [model::environment]
    set ratios [model::ratios [file join $model::root spice slot_arrays.spice]]

    lassign [model::ota_curve $folder] curve cpu_curve
    lassign [model::settling $folder] settle cpu_settle
    set charges [model::charges $folder $ratios $curve]

    set log [model::spice $folder bench/model_ring.sp ring [dict create periods $periods]]
    set cpu_ring [model::cpu_s $log]
    set samples [dict get [model::plates [file join $folder plates.txt] $periods] $slot]
    set count [llength [dict get $samples b_out]]

    lassign [dict get $charges offsets] offset_a offset_b
    set start [list \
        [expr {[lindex [dict get $samples d_out] 0] - [lindex [dict get $samples d_sum] 0]}] \
        [expr {[lindex [dict get $samples b_out] 0] - [lindex [dict get $samples b_sum] 0]}] 0 0]
    set params [file join $folder agreement.params]
    model::write_params $params $curve $ratios [model::errors_both [dict get $charges errors] $ratios] \
        [list $offset_a $offset_b $offset_a $offset_b] [list [expr {$::env(SIGNOFF_TEMP) + 273.15}] 0 0.0 [model::seed]] $settle
    set handle [open $params a]
    puts $handle [format "state %d %.9e %.9e %.9e %.9e" $slot {*}$start]
    close $handle

    set stimulus [file join $folder agreement.stimulus]
    model::write_stimulus $stimulus [lrepeat [expr {4*($count - 1)}] 0.0]
    set rows [model::simulate $folder [model::compile $folder] $params $stimulus agreement $slot]
    set modelled [lmap row $rows {lindex $row 3}]
    set measured [lrange [dict get $samples b_out] 1 end]

    puts [format "peak_mv = %.3f" [expr {1e3*[tcl::mathfunc::max {*}[lmap v $measured {expr {abs($v)}}]]}]]
    puts [format "ota_a_offset_mv = %.4f" [expr {1e3*$offset_a}]]
    puts [format "settle_share = %.3e" $settle]
    puts [format "cpu_s = %.1f" [expr {$cpu_curve + $cpu_settle + [dict get $charges cpu_s] + $cpu_ring}]]
    puts [format "error_pct = %.4f" [error_pct $measured $modelled]]
    puts "note: error_pct compares the real-number model with transistors over $periods master periods (ring-down, channel 12, biquad 1)"
}

if {[info exists argv0] && [file tail $argv0] eq "agreement.tcl"} {
    if {[catch {agreement::main $argv} message]} {
        puts stderr "agreement: $message"
        exit 1
    }
}
