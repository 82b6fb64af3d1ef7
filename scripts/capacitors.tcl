# ----------------------------------------------------------------------------
# capacitors.tcl    Slot capacitors read back from the arrays netlist
# ----------------------------------------------------------------------------

namespace eval capacitors {
    # cap_cmim: 1.5 fF/um2 of area and 0.04 fF/um of edge, in pF
    variable area_pf 1.5e-3
    variable edge_pf 4e-5

    variable names {B D U A F J}
}

proc capacitors::cmim_pf {w_um l_um} {
    variable area_pf
    variable edge_pf
    expr {$area_pf*$w_um*$l_um + $edge_pf*2*($w_um + $l_um)}
}

# length in um from a SPICE value such as 25.77u
proc capacitors::microns {text} {
    if {![regexp -nocase {^([0-9.]+(?:e[-+]?[0-9]+)?)u$} $text -> value]} {
        error "'$text' is no length in um"
    }
    return $value
}

# Every slot array of the netlist: biquad -> slot -> capacitor -> pF, the
# mean of its two sides. Fails on a slot array that lacks a capacitor.
proc capacitors::read {path} {
    variable names
    if {![file readable $path]} {
        error "no arrays netlist $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set result {}
    set current {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\.subckt\s+slot([12])_(\S+)} $line -> biquad slot]} {
            set current [list $biquad $slot]
            foreach name $names {
                set sum($name,p) 0.0
                set sum($name,n) 0.0
            }
            continue
        }
        if {[regexp {^\.ends} $line] && $current ne ""} {
            set caps {}
            foreach name $names {
                if {$sum($name,p) <= 0 || $sum($name,n) <= 0} {
                    error "$path: slot$biquad\_$slot has no $name on one side"
                }
                dict set caps $name [expr {($sum($name,p) + $sum($name,n))/2.0}]
            }
            dict set result {*}$current $caps
            set current {}
            continue
        }
        if {$current eq "" || ![regexp {cap_cmim} $line]} {
            continue
        }
        if {![regexp {^X([BDUAFJ])([pn])\S*\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)\s*$} $line -> name side w l]} {
            error "$path line $number: '$line' is no slot capacitor"
        }
        set sum($name,$side) [expr {$sum($name,$side) + [cmim_pf [microns $w] [microns $l]]}]
    }
    if {$current ne ""} {
        error "$path: slot[lindex $current 0]_[lindex $current 1] has no .ends"
    }
    if {[dict size $result] == 0} {
        error "$path holds no slot arrays"
    }
    return $result
}
