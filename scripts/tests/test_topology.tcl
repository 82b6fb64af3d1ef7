# ----------------------------------------------------------------------------
# test_topology.tcl    Tests of the topology check
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. topology.tcl]

set offset 1e-3
set step 0.2

# four levels per slot: base, D offset, B offset, step
proc levels {d_shifts {b_shift 0} {step_shifts {0 0 0 0}}} {
    set result {}
    foreach slot {0 1 2 3} d $d_shifts s $step_shifts {
        set base [expr {0.002*$slot - 0.003}]
        lappend result [list $base [expr {$base + $d}] [expr {$base + $b_shift}] [expr {$base + $s}]]
    }
    return $result
}

proc failures {levels} {
    lindex [topology::judge $levels $::offset $::step] 1
}

test equation-1a {minus the D offset on every slot and nothing else passes} -body {
    failures [levels {-1e-3 -1e-3 -1e-3 -1e-3}]
} -result 0

test factor-two {twice the D offset fails on every slot} -body {
    failures [levels {-2e-3 -2e-3 -2e-3 -2e-3}]
} -result 4

test swapped-sign {plus the D offset fails on every slot} -body {
    failures [levels {1e-3 1e-3 1e-3 1e-3}]
} -result 4

test b-offset {an output that follows the B offset fails on every slot} -body {
    failures [levels {-1e-3 -1e-3 -1e-3 -1e-3} 1e-3]
} -result 4

test resonant-lowpass {a step that settles at J/A times the step fails} -body {
    set steps [list [topology::lowpass 0 $::step] [topology::lowpass 1 $::step] [topology::lowpass 2 $::step] 0]
    failures [levels {-1e-3 -1e-3 -1e-3 -1e-3} 0 $steps]
} -result 3

test lowpass-known {channel 12's low-pass level is J1/A1 times the step} -body {
    set c [reference::coefficients ch12]
    format %.5f [expr {[topology::lowpass 1 1.0]*[dict get $c A1]/[dict get $c J1]}]
} -result 1.00000

test spread-first {one slot apart from the others fails on the spread} -body {
    failures [levels {-0.85e-3 -1e-3 -1e-3 -1e-3}]
} -result 1

test spread-last {the same slot apart in the other order fails too} -body {
    failures [levels {-1e-3 -1e-3 -1e-3 -0.85e-3}]
} -result 1

test short-levels {a slot with three levels fails} -body {
    topology::judge [lreplace [levels {-1e-3 -1e-3 -1e-3 -1e-3}] 2 2 {0 0 0}] $::offset $::step
} -returnCodes error -match glob -result {*3 levels*}

# A waveform whose sample in every period is a slot's ring about its level
# in that segment, held for the whole period. The lead-in rings about a
# level far from the first segment's, as a start-up would.
proc ring_file {name levels segment {lead 0}} {
    set period [expr {1.0/$reference::master_hz}]
    set count [expr {$segment/4}]
    set lines {}
    set total [expr {$lead + 4*$segment}]
    for {set n 0} {$n < $total} {incr n} {
        set slot [expr {$n % 4}]
        if {$n < $lead} {
            set level 0.05
            set k [expr {$n/4}]
        } else {
            set m [expr {($n - $lead)/4}]
            set part [expr {$m/$count}]
            set k [expr {$m % $count}]
            set level [lindex $levels $slot $part]
        }
        set value [expr {$level + 0.01*0.9**$k*cos(0.79*$k + $slot)}]
        foreach fraction {0.0 0.999} {
            set t [expr {$topology::start_s + ($n + $fraction)*$period}]
            lappend lines [format "%.9e %.9e" $t $value]
        }
    }
    makeFile [join $lines \n] $name
}

set script [file join [file dirname [info script]] .. topology.tcl]

test main-known {a recorded ring about known levels gives every shift} -setup {
    set path [ring_file ring.txt [levels {-1e-3 -1e-3 -1e-3 -1e-3}] 24]
} -body {
    set printed [exec tclsh $script $path 24 1e-3 0.2 0]
    regexp {slot2_d_ota_shift_mv = (\S+)} $printed -> shift
    list $shift [regexp {topology_failures = 0} $printed]
} -cleanup {
    removeFile ring.txt
} -result {-1.0000 1}

test lead-known {a lead-in that is skipped leaves every shift exact} -setup {
    set path [ring_file ring.txt [levels {-1e-3 -1.2e-3 -1e-3 -0.9e-3}] 24 16]
} -body {
    catch {exec tclsh $script $path 24 1e-3 0.2 16} printed
    regexp {slot1_d_ota_shift_mv = (\S+)} $printed -> second
    regexp {slot3_d_ota_shift_mv = (\S+)} $printed -> last
    list $second $last [regexp {topology_failures = 1} $printed]
} -cleanup {
    removeFile ring.txt
} -result {-1.2000 -0.9000 1}

test lead-short {a lead-in count below the record's fails} -setup {
    set path [ring_file ring.txt [levels {-1e-3 -1e-3 -1e-3 -1e-3}] 24 16]
} -body {
    topology::main [list $path 24 1e-3 0.2 8]
} -cleanup {
    removeFile ring.txt
} -returnCodes error -match glob -result {*record ends*}

test lead-long {a lead-in count above the record's fails} -setup {
    set path [ring_file ring.txt [levels {-1e-3 -1e-3 -1e-3 -1e-3}] 24 16]
} -body {
    topology::main [list $path 24 1e-3 0.2 24]
} -cleanup {
    removeFile ring.txt
} -returnCodes error -match glob -result {*record ends*}

test lead-missing {a call without the lead-in fails} -setup {
    set path [ring_file ring.txt [levels {-1e-3 -1e-3 -1e-3 -1e-3}] 24 16]
} -body {
    topology::main [list $path 24 1e-3 0.2]
} -cleanup {
    removeFile ring.txt
} -returnCodes error -match glob -result {usage:*}

test lead-uneven {a lead-in that does not split into frames fails} -body {
    topology::main [list /nonexistent/topology.txt 24 1e-3 0.2 6]
} -returnCodes error -match glob -result {*lead-in of 6 periods holds unequal*}

test lead-garbled {a lead-in that is no count fails} -body {
    topology::main [list /nonexistent/topology.txt 24 1e-3 0.2 4.5]
} -returnCodes error -match glob -result {*no count*}

test lead-negative {a negative lead-in fails} -body {
    topology::main [list /nonexistent/topology.txt 24 1e-3 0.2 -4]
} -returnCodes error -match glob -result {*no count*}

test main-fails {the bench call exits non-zero on a failed check} -setup {
    set path [ring_file ring.txt [levels {-2e-3 -2e-3 -2e-3 -2e-3}] 24 16]
} -body {
    catch {exec tclsh $script $path 24 1e-3 0.2 16} printed
    regexp {topology_failures = 4} $printed
} -cleanup {
    removeFile ring.txt
} -result 1

test uneven-segment {a segment that does not split into frames fails} -body {
    topology::main [list /nonexistent/topology.txt 22 1e-3 0.2 0]
} -returnCodes error -match glob -result {*unequal*}

test missing-file {a missing waveform fails} -body {
    topology::main [list /nonexistent/topology.txt 24 1e-3 0.2 0]
} -returnCodes error -match glob -result {no waveform file*}

test garbled-file {a waveform with a broken line fails} -setup {
    set path [makeFile "0 0.1\n1e-6 0.1.2\n" garbled.txt]
} -body {
    topology::main [list $path 24 1e-3 0.2 0]
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*no number*}

cleanupTests
