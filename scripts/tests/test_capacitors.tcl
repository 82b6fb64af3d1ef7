# ----------------------------------------------------------------------------
# test_capacitors.tcl    Tests of the slot capacitor reader
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. capacitors.tcl]

set here [file dirname [file normalize [info script]]]
set arrays [file join $here .. .. spice slot_arrays.spice]

proc scratch {text} {
    makeFile $text arrays_[incr ::scratches].spice
}
set scratches 0

# one slot with B = D = 2 units, U 1 unit, A 1.5 units and small F and J
proc slot_text {{extra {}}} {
    set lines {".subckt slot1_ch12 dsp dsn"}
    foreach side {p n} {
        foreach cap {B D} {
            lappend lines "X${cap}${side}1 a b cap_cmim w=25.77u l=25.77u"
            lappend lines "X${cap}${side}2 a b cap_cmim w=25.77u l=25.77u"
        }
        lappend lines "XU${side}1 a b cap_cmim w=25.77u l=25.77u"
        lappend lines "XA${side}1 a b cap_cmim w=25.77u l=25.77u"
        lappend lines "XA${side}r a b cap_cmim w=18.2u l=18.2u"
        lappend lines "XF${side}r a b cap_cmim w=10u l=10u"
        lappend lines "XJ${side}r a b cap_cmim w=12u l=12u"
        lappend lines "XJ${side}in a b s_p1 s_p1b vdd vss sw_tg"
    }
    lappend lines {*}$extra ".ends"
    join $lines \n
}

test unit {the 25.77 um unit is 1.000 pF} -body {
    format %.3f [capacitors::cmim_pf 25.77 25.77]
} -result 1.000

test known-slot {a slot reads back its units} -body {
    set caps [dict get [capacitors::read [scratch [slot_text]]] 1 ch12]
    list [format %.3f [dict get $caps B]] [format %.3f [dict get $caps U]] \
        [expr {abs([dict get $caps A] - [capacitors::cmim_pf 25.77 25.77] - [capacitors::cmim_pf 18.2 18.2]) < 1e-9}]
} -result {2.001 1.000 1}

test one-side-short {a unit dropped on one side halves its loss} -body {
    set text [string map {"XDp2 a b cap_cmim w=25.77u l=25.77u\n" ""} [slot_text]]
    format %.3f [dict get [capacitors::read [scratch $text]] 1 ch12 D]
} -result 1.500

test netlist-ratios {channel 12's U1 over D1 in the netlist is its design value} -body {
    set caps [dict get [capacitors::read $arrays] 1 ch12]
    expr {abs([dict get $caps U]/[dict get $caps D] - 0.77366) < 1e-4}
} -result 1

test netlist-integrators {channel 23's integrators are half of channel 1's} -body {
    set read [capacitors::read $arrays]
    format %.3f [expr {[dict get $read 2 ch23 B]/[dict get $read 2 ch1 B]}]
} -result 0.500

test missing-cap {a slot without U fails} -body {
    set text [regsub -all -line {^XU.*$} [slot_text] ""]
    capacitors::read [scratch $text]
} -returnCodes error -match glob -result {*no U*}

test garbled-size {a garbled size fails} -body {
    capacitors::read [scratch [slot_text {"XBp3 a b cap_cmim w=abc l=25.77u"}]]
} -returnCodes error -match glob -result {*no length*}

test no-file {a missing netlist fails} -body {
    capacitors::read /nonexistent/slot_arrays.spice
} -returnCodes error -match glob -result {*no arrays netlist*}

cleanupTests
