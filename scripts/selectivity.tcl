# ----------------------------------------------------------------------------
# selectivity.tcl    Channel 12 over the largest other slot
# ----------------------------------------------------------------------------

namespace eval selectivity {}

proc selectivity::mean {values} {
    if {[llength $values] == 0} {
        error "a slot has no samples"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "the sample '$value' is no number"
        }
        set sum [expr {$sum + $value}]
    }
    expr {$sum/[llength $values]}
}

# levels: dict slot -> rectified samples. Returns {selectivity_db worst_slot}.
proc selectivity::measure {levels wanted} {
    if {![dict exists $levels $wanted]} {
        error "no samples of slot $wanted"
    }
    if {[dict size $levels] < 2} {
        error "no other slot to compare with"
    }
    set signal [mean [dict get $levels $wanted]]
    if {$signal <= 0} {
        error "slot $wanted has no rectified signal ($signal)"
    }
    set worst ""
    set largest -1.0
    dict for {slot values} $levels {
        if {$slot eq $wanted} {
            continue
        }
        set level [expr {abs([mean $values])}]
        if {$level > $largest} {
            set largest $level
            set worst $slot
        }
    }
    if {$largest <= 0} {
        error "every other slot is exactly zero, which no circuit gives"
    }
    list [expr {20*log10($signal/$largest)}] $worst
}
