# ----------------------------------------------------------------------------
# offset.tcl    Difference offset of the four slots from the model
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] model.tcl]

namespace eval offset {
    # slot samples of the model run, and the last ones averaged
    variable samples 600
    variable tail    50
}

# DC of each slot's bandpass output (ota d), the mean of its last samples
proc offset::levels {rows tail} {
    foreach slot {0 1 2 3} {
        set outputs($slot) {}
    }
    foreach row $rows {
        lassign $row period slot y1 y2 y3 y4
        if {![info exists outputs($slot)]} {
            error "the model served no slot $slot"
        }
        if {![string is double -strict $y4]} {
            error "the output '$y4' is no number"
        }
        lappend outputs($slot) $y4
    }
    set result {}
    foreach slot {0 1 2 3} {
        if {[llength $outputs($slot)] < $tail} {
            error "slot $slot has [llength $outputs($slot)] samples, fewer than $tail"
        }
        set total 0.0
        foreach value [lrange $outputs($slot) end-[expr {$tail - 1}] end] {
            set total [expr {$total + $value}]
        }
        dict set result $slot [expr {$total/$tail}]
    }
    return $result
}

# largest less least
proc offset::difference {levels} {
    if {[dict size $levels] != 4} {
        error "a difference offset needs four slots, not [dict size $levels]"
    }
    set values [dict values $levels]
    expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}
}

# ----------------------------------------------------------------------------
# Bench use
# ----------------------------------------------------------------------------

# offset.tcl [NETLIST]: biquad 1 from NETLIST, its extraction, in place of
# the schematic
proc offset::main {arguments} {
    variable samples
    variable tail
    if {[llength $arguments] > 1} {
        error "usage: offset.tcl [NETLIST]"
    }
    set first {}
    set source "schematic biquad 1"
    if {[llength $arguments] == 1} {
        set first [list [file normalize [lindex $arguments 0]]]
        set source "biquad 1 from [lindex $arguments 0]"
    }
    set folder [model::environment]
    set ratios [model::ratios [file join $model::root spice slot_arrays.spice]]

    lassign [model::ota_curve $folder] curve cpu_curve
    lassign [model::settling $folder] settle cpu_settle
    set charges [model::charges $folder $ratios $curve $first]
    lassign [dict get $charges offsets] offset_a offset_b

    set params [file join $folder offset.params]
    model::write_params $params $curve $ratios [model::errors_both [dict get $charges errors] $ratios] \
        [list $offset_a $offset_b $offset_a $offset_b] [list [expr {$::env(SIGNOFF_TEMP) + 273.15}] 0 0.0 [model::seed]] $settle
    set stimulus [file join $folder offset.stimulus]
    model::write_stimulus $stimulus [lrepeat [expr {4*$samples}] 0.0]
    set rows [model::simulate $folder [model::compile $folder] $params $stimulus offset]
    set levels [levels $rows $tail]

    foreach slot {0 1 2 3} {
        lassign [dict get $charges errors $slot] error_d
        set charge [expr {$error_d*[dict get $ratios $slot 1 C]*1e3}]
        puts [format "slot%d_charge_fc = %.4f" $slot $charge]
        puts [format "slot%d_dc_mv = %.4f" $slot [expr {1e3*[dict get $levels $slot]}]]
    }
    puts [format "ota_a_offset_mv = %.4f" [expr {1e3*$offset_a}]]
    puts [format "cpu_s = %.1f" [expr {$cpu_curve + $cpu_settle + [dict get $charges cpu_s]}]]
    puts [format "difference_mv = %.4f" [expr {1e3*[difference $levels]}]]
    puts "note: difference_mv comes from the real-number model, with each slot's error charge measured on the block deck with $source and put on biquad 2 as well"
}

if {[info exists argv0] && [file tail $argv0] eq "offset.tcl"} {
    if {[catch {offset::main $argv} message]} {
        puts stderr "offset: $message"
        exit 1
    }
}
