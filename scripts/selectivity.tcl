# ----------------------------------------------------------------------------
# selectivity.tcl    Channel 12 over the largest other slot
# ----------------------------------------------------------------------------

namespace eval selectivity {}

# Mean rectified amplitude. Signed samples would let an offset and a
# residual tone cancel.
proc selectivity::level {values} {
    if {[llength $values] == 0} {
        error "a slot has no samples"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "the sample '$value' is no number"
        }
        set sum [expr {$sum + abs($value)}]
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
    set signal [level [dict get $levels $wanted]]
    if {$signal <= 0} {
        error "slot $wanted has no rectified signal ($signal)"
    }
    set worst ""
    set largest -1.0
    dict for {slot values} $levels {
        if {$slot eq $wanted} {
            continue
        }
        set other [level $values]
        if {$other > $largest} {
            set largest $other
            set worst $slot
        }
    }
    if {$largest <= 0} {
        error "every other slot is exactly zero, which no circuit gives"
    }
    list [expr {20*log10($signal/$largest)}] $worst
}
