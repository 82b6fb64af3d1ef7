# ----------------------------------------------------------------------------
# slot_arrays.tcl    Writes the eight slot capacitor arrays
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] reference.tcl]

namespace eval arrays {
    # integrating capacitor of each slot, pF per side
    variable integrating {ch1 12 ch12 12 ch23 6 zero 12}

    # unit cap_cmim of 1.000 pF
    variable unit_um 25.77
}

# side of a square cap_cmim of the given pF: 1.5 fF/um2 and 0.04 fF/um of edge
proc arrays::side_um {pf} {
    set a 1.5e-3
    set b 1.6e-10
    set c [expr {-$pf*1e-12}]
    set side [expr {(-$b + sqrt($b*$b - 4*$a*$c))/(2*$a)*1e6}]
    format %.3f [expr {round($side/0.005)*0.005}]
}

# whole units and one partial unit, after Nakayama's discrete value rounding
proc arrays::split {pf} {
    set whole [expr {int(floor($pf + 1e-9))}]
    set rest [expr {$pf - $whole}]
    if {$rest > 0.98} {
        return [list [expr {$whole + 1}] 0]
    }
    if {$rest < 0.02} {
        return [list $whole 0]
    }
    list $whole $rest
}

# lines of one capacitor between two nodes, and its units
proc arrays::capacitor {name plus minus pf} {
    variable unit_um
    lassign [split $pf] whole rest
    set lines {}
    for {set i 1} {$i <= $whole} {incr i} {
        lappend lines [format "X%s%d %-5s %-5s cap_cmim w=%su l=%su" $name $i $plus $minus $unit_um $unit_um]
    }
    if {$rest > 0} {
        set side [side_um $rest]
        lappend lines [format "X%sr %-5s %-5s cap_cmim w=%su l=%su" $name $plus $minus $side $side]
    }
    return $lines
}

proc arrays::sw_tg {name a b gate} {
    format "X%s %-5s %-5s %-6s %-7s vdd vss sw_tg" $name $a $b $gate ${gate}b
}

proc arrays::sw_n {name a b gate} {
    format "X%s %-5s %-5s %-6s vss sw_n" $name $a $b $gate
}

# ----------------------------------------------------------------------------
# One slot array
# ----------------------------------------------------------------------------

# Biquad 1 integrates U in p1 and A, J, F in p2, with J sampling the input in
# p1. Biquad 2 integrates A, J, F in p1 and U in p2, with J taken straight from
# biquad 1's held output. Summing-side switches take the early phases.
proc arrays::slot {biquad slot} {
    variable integrating
    set channel [expr {$slot eq "zero" ? "ch12" : $slot}]
    set c [reference::coefficients $channel]
    set integrator [dict get $integrating $slot]
    foreach name {A U F J} {
        set value($name) [expr {[dict get $c $name$biquad]*$integrator}]
    }
    if {$biquad == 1} {
        set phase(U) 1
        set phase(A) 2
        set phase(J) 2
        set phase(F) 2
    } else {
        set phase(U) 2
        set phase(A) 1
        set phase(J) 1
        set phase(F) 1
    }

    set lines {}
    lappend lines "" [format ".subckt slot%d_%s %s" $biquad $slot \
        "dsp dsn dop don bsp bsn bop bon xp xn vcmo vcmi s_p1 s_p1b s_p1e s_p2 s_p2b s_p2e s_we s_web s_wee s_clr s_clrb p1 p1b p1e p2 p2b p2e vdd vss"]
    lappend lines [format "* %s, integrators %g pF, A %.3f U %.3f F %.3f J %.3f pF per side" \
        $slot $integrator $value(A) $value(U) $value(F) $value(J)]

    # integrators held from period to period
    foreach cap {B D} ota {b d} {
        set letter [string tolower $cap]
        foreach side {p n} input {n p} output {p n} {
            set sum $letter${side}s
            set out $letter${side}o
            lappend lines "" "* $cap, $side side"
            lappend lines {*}[capacitor $cap$side $sum $out $integrator]
            lappend lines [sw_n  ${cap}${side}s $sum ${ota}s$input s_wee]
            lappend lines [sw_tg ${cap}${side}o $out ${ota}o$output s_we]
            lappend lines [sw_n  ${cap}${side}cs $sum vcmi s_clr]
            lappend lines [sw_tg ${cap}${side}co $out vcmo s_clr]
        }
    }

    # paths emptied inside the period
    foreach cap {U A J F} {
        set active $phase($cap)
        set idle [expr {3 - $active}]
        foreach side {p n} other {n p} {
            set left  [string tolower $cap]${side}l
            set right [string tolower $cap]${side}r
            switch $cap {
                U {set source bo$side; set target ds$other}
                A {set source do$side; set target bs$side}
                J {set source x$side;  set target [expr {$biquad == 1 ? "bs$other" : "bs$side"}]}
                F {set source bo$side; set target bs$other}
            }
            if {$cap eq "J" && $slot eq "zero" && $biquad == 1} {
                set source vcmo
            }
            lappend lines "" "* $cap, $side side"
            # top plate on the summing side
            lappend lines {*}[capacitor $cap$side $right $left $value($cap)]
            if {$cap eq "J" && $biquad == 1} {
                lappend lines [sw_tg ${cap}${side}in $left $source s_p1]
                lappend lines [sw_n  ${cap}${side}rs $right vcmi p1e]
                lappend lines [sw_tg ${cap}${side}lo $left vcmo p2]
                lappend lines [sw_n  ${cap}${side}on $right $target s_p2e]
                continue
            }
            lappend lines [sw_tg ${cap}${side}on $left $source s_p$active]
            lappend lines [sw_n  ${cap}${side}rn $right $target s_p${active}e]
            lappend lines [sw_tg ${cap}${side}lr $left vcmo p$idle]
            lappend lines [sw_n  ${cap}${side}rr $right vcmi p${idle}e]
        }
    }
    lappend lines ".ends"
    return $lines
}

# ----------------------------------------------------------------------------
# The file
# ----------------------------------------------------------------------------

proc arrays::write {path} {
    set lines {
        "* ----------------------------------------------------------------------------"
        "* slot_arrays.spice    Per-slot capacitor arrays of both biquads"
        "* ----------------------------------------------------------------------------"
        "* Generated by scripts/slot_arrays.tcl from the coefficients in"
        "* scripts/reference.tcl. Edit those and run make arrays."
    }
    foreach biquad {1 2} {
        foreach slot {ch1 ch12 ch23 zero} {
            lappend lines {*}[slot $biquad $slot]
        }
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

if {[info exists argv0] && [file tail $argv0] eq "slot_arrays.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: slot_arrays.tcl OUTPUT"
        exit 1
    }
    arrays::write [lindex $argv 0]
}
