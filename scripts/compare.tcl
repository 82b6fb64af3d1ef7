# ----------------------------------------------------------------------------
# compare.tcl    Error of measured samples against a reference
# ----------------------------------------------------------------------------

namespace eval compare {}

# largest |measured - reference| as a share of the reference's peak, in percent
proc compare::error_pct {measured reference} {
    if {[llength $measured] == 0 || [llength $measured] != [llength $reference]} {
        error "[llength $measured] measured samples against [llength $reference] of the reference"
    }
    set peak 0.0
    foreach value $reference {
        if {![string is double -strict $value]} {
            error "the reference sample '$value' is no number"
        }
        set peak [expr {max($peak, abs($value))}]
    }
    if {$peak == 0} {
        error "the reference is zero, so no share of its peak exists"
    }
    set worst 0.0
    set index 0
    set at 0
    foreach value $measured expected $reference {
        if {![string is double -strict $value]} {
            error "the measured sample '$value' is no number"
        }
        set difference [expr {abs($value - $expected)}]
        if {$difference > $worst} {
            set worst $difference
            set at $index
        }
        incr index
    }
    list [expr {100.0*$worst/$peak}] $at
}
