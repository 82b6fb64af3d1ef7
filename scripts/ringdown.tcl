# ----------------------------------------------------------------------------
# ringdown.tcl    Pole frequency from a sampled ring-down
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] reference.tcl]
source [file join [file dirname [info script]] wave.tcl]

namespace eval ringdown {}

# Least squares on y(n) = c1 y(n-1) + c2 y(n-2) + d, so a settling offset
# does not bias the poles. Returns {c1 c2 d}.
proc ringdown::predict {samples} {
    set m [lrepeat 3 [lrepeat 3 0.0]]
    set v [lrepeat 3 0.0]
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "the sample '$value' is no number"
        }
    }
    for {set n 2} {$n < [llength $samples]} {incr n} {
        set row [list [lindex $samples [expr {$n-1}]] [lindex $samples [expr {$n-2}]] 1.0]
        set y [lindex $samples $n]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] + [lindex $row $i]*[lindex $row $j]}]
            }
            lset v $i [expr {[lindex $v $i] + [lindex $row $i]*$y}]
        }
    }
    solve $m $v
}

proc ringdown::fit {samples sample_hz {least 8}} {
    if {[llength $samples] < $least} {
        error "a ring-down fit needs $least samples or more, not [llength $samples]"
    }
    lassign [predict $samples] c1 c2 d
    set r [expr {$c2 < 0 ? sqrt(-$c2) : 0.0}]
    dict create f0_hz [reference::pole_from_prediction $c1 $c2 $sample_hz] radius $r offset [expr {$d/(1 - $c1 - $c2)}]
}

# level about which a second-order ring settles, from as few as 6 samples
proc ringdown::level {samples} {
    if {[llength $samples] < 6} {
        error "a settling level needs 6 samples or more, not [llength $samples]"
    }
    lassign [predict $samples] c1 c2 d
    if {abs(1 - $c1 - $c2) < 1e-9} {
        error "the ring has a pole at DC, so it settles nowhere"
    }
    expr {$d/(1 - $c1 - $c2)}
}

# Gaussian elimination with partial pivoting
proc ringdown::solve {m v {flat "the ring-down is flat, so no pole can be fitted"}} {
    set size [llength $v]
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $m $i $k]) > abs([lindex $m $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $m $pivot $k]) < 1e-300} {
            error $flat
        }
        set row [lindex $m $k]
        lset m $k [lindex $m $pivot]
        lset m $pivot $row
        set value [lindex $v $k]
        lset v $k [lindex $v $pivot]
        lset v $pivot $value
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $m $i $k]/[lindex $m $k $k]}]
            for {set j $k} {$j < $size} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] - $factor*[lindex $m $k $j]}]
            }
            lset v $i [expr {[lindex $v $i] - $factor*[lindex $v $k]}]
        }
    }
    set x [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $v $i]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $m $i $j]*[lindex $x $j]}]
        }
        lset x $i [expr {$sum/[lindex $m $i $i]}]
    }
    return $x
}

# ----------------------------------------------------------------------------
# Bench use
# ----------------------------------------------------------------------------

# ringdown.tcl FILE START_S SLOT COUNT DESIGN_HZ
proc ringdown::main {arguments} {
    if {[llength $arguments] != 5} {
        error "usage: ringdown.tcl FILE START_S SLOT COUNT DESIGN_HZ"
    }
    lassign $arguments path start slot count design
    set period [expr {1.0/$reference::master_hz}]
    set data [wave::read $path {out}]
    set samples [wave::slot_samples [dict get $data time] [dict get $data out] $start $period $slot 0 $count 0.5e-6]
    set found [fit $samples [reference::sample_hz]]
    set f0 [dict get $found f0_hz]
    puts [format "f0_hz = %.3f" $f0]
    puts [format "radius = %.6f" [dict get $found radius]]
    puts [format "f0_error_pct = %.4f" [expr {100.0*abs($f0 - $design)/$design}]]
}

if {[info exists argv0] && [file tail $argv0] eq "ringdown.tcl"} {
    if {[catch {ringdown::main $argv} message]} {
        puts stderr "ringdown: $message"
        exit 1
    }
}
