# ----------------------------------------------------------------------------
# test_cpu.tcl    Tests of the solver cost reader
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set cases [file join [file dirname [info script]] .. .. tests cases]
source [file join [file dirname [info script]] .. cpu.tcl]

proc recorded {} {
    cpu::slurp [file join $::cases rusage_block_tt.txt]
}

# recorded at tt: 8 periods, 25.0305 s, 5835 iterations, 1978 and 4 points
test known-log {the recorded block run gives its figures per period} -body {
    set f [cpu::per_period [cpu::usage [recorded]] 8]
    list [format %.4f [dict get $f cpu_s]] [dict get $f iterations] [dict get $f accepted] [dict get $f rejected]
} -result {3.1288 729.375 247.25 0.5}

test factor-two {half the periods doubles every figure} -body {
    set eight [cpu::per_period [cpu::usage [recorded]] 8]
    set four  [cpu::per_period [cpu::usage [recorded]] 4]
    expr {[dict get $four cpu_s]/[dict get $eight cpu_s]}
} -result 2.0

test accepted-not-rejected {accepted and rejected points are not swapped} -body {
    set u [cpu::usage [recorded]]
    expr {[dict get $u accepted] > [dict get $u rejected]}
} -result 1

test periods-known {the deck's periods parameter is read} -body {
    cpu::periods ".title x\n.param periods=8\n.tran 0.5u {periods*period}"
} -result 8

test periods-with-others {periods among other parameters is read, not its neighbour} -body {
    cpu::periods ".param seg=24 periods=2.5 offset=1m"
} -result 2.5

test periods-missing {a deck without periods fails} -body {
    cpu::periods ".param seg=24\n.tran 0.5u 1m"
} -returnCodes error -match glob -result {*0 times*}

test periods-twice {a deck that sets periods twice fails} -body {
    cpu::periods ".param periods=4\n.param periods=8"
} -returnCodes error -match glob -result {*2 times*}

test periods-garbled {a periods value that is no number fails} -body {
    cpu::periods ".param periods={4*n}"
} -returnCodes error -match glob -result {*no positive number*}

test garbled-log {the garbled recorded log fails} -body {
    cpu::usage [cpu::slurp [file join $::cases rusage_garbled.txt]]
} -returnCodes error -match glob -result {*}

test garbled-number {a count that is no number fails} -body {
    cpu::usage [string map {{Transient iterations = 5835} {Transient iterations = 58#35}} [recorded]]
} -returnCodes error -match glob -result {*no count*}

test missing-line {a log without rejected points fails} -body {
    cpu::usage [regsub -line {^Rejected timepoints.*$} [recorded] {}]
} -returnCodes error -match glob -result {*Rejected timepoints*}

test printed-twice {a log with two rusage prints fails} -body {
    cpu::usage "[recorded]\n[recorded]"
} -returnCodes error -match glob -result {*2 times*}

test missing-file {a missing run folder fails} -body {
    cpu::main [list /nonexistent/run]
} -returnCodes error -match glob -result {no file*}

cleanupTests
