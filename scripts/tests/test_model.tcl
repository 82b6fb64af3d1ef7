# ----------------------------------------------------------------------------
# test_model.tcl    Tests of the model's parameters and of the model
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. model.tcl]

set scratches 0
proc scratch {text} {
    makeFile $text model_[incr ::scratches].txt
}

# ----------------------------------------------------------------------------
# Error charges
# ----------------------------------------------------------------------------

# Two samples of a slot whose D and B take the errors error_d and error_b,
# built forward from the charge equations with summing nodes off zero
proc forward {U A F J error_d error_b} {
    set y1_old 0.1
    set e_d_old -1e-4
    set y2_old 0.2
    set e_b_old 1e-4
    set e_d -2e-4
    set e_b -1e-4
    set y1 [expr {$y1_old - $e_d_old + $U*($e_d - $y2_old) + $error_d + $e_d}]
    set y2 [expr {($y2_old - $e_b_old + $A*($e_b + $y1) + $J*$e_b + $error_b)/(1 + $F) + $e_b}]
    dict create d_out [list $y1_old $y1] d_sum [list $e_d_old $e_d] b_out [list $y2_old $y2] b_sum [list $e_b_old $e_b]
}

proc ratios_of {U A F J} {
    set ratios {}
    foreach slot {0 1 2 3} {
        dict set ratios $slot [dict create U $U A $A F $F J $J]
    }
    return $ratios
}

test errors-known {each slot's errors come back, in slot order} -body {
    set samples {}
    foreach slot {0 1 2 3} error {1e-3 -2e-3 0.0 4e-4} {
        dict set samples $slot [forward 0.5 0.4 0.1 0.05 $error [expr {-$error/2}]]
    }
    set found [model::errors $samples [ratios_of 0.5 0.4 0.1 0.05]]
    lmap slot {0 1 2 3} {
        lassign [dict get $found $slot] d b
        format "%.6f %.6f" [expr {1e3*$d}] [expr {1e3*$b}]
    }
} -result {{1.000000 -0.500000} {-2.000000 1.000000} {0.000000 -0.000000} {0.400000 -0.200000}}

test errors-ratio {a U twice as large is told apart} -body {
    set samples {}
    foreach slot {0 1 2 3} {
        dict set samples $slot [forward 0.5 0.4 0.1 0.05 1e-3 0.0]
    }
    lassign [dict get [model::errors $samples [ratios_of 1.0 0.4 0.1 0.05]] 0] d
    expr {abs($d - 1e-3) > 1e-5}
} -result 1

test errors-short {one sample of a slot fails} -body {
    set samples {}
    foreach slot {0 1 2 3} {
        dict set samples $slot [dict create d_out 0.1 d_sum 0 b_out 0.1 b_sum 0]
    }
    model::errors $samples [ratios_of 0.5 0.4 0.1 0.05]
} -returnCodes error -match glob -result {*needs two*}

test errors-garbled {a sample that is no number fails} -body {
    set samples {}
    foreach slot {0 1 2 3} {
        dict set samples $slot [forward 0.5 0.4 0.1 0.05 1e-3 0.0]
    }
    dict set samples 2 d_sum {0.0 abc}
    model::errors $samples [ratios_of 0.5 0.4 0.1 0.05]
} -returnCodes error -match glob -result {*no number*}

# ----------------------------------------------------------------------------
# Transfer curve and offsets
# ----------------------------------------------------------------------------

# wrdata table of a curve with gain 1000 clipping at +-1 V
proc curve_text {{gain 1000.0}} {
    set lines {}
    for {set i -3000} {$i <= 3000} {incr i 10} {
        set x [expr {$i*1e-6}]
        lappend lines [format "%.9e %.9e" $x [expr {tanh($gain*$x)}]]
    }
    join $lines \n
}

test curve-inverse {the input for 0.1 V on a gain of 1000 is 0.1 mV} -body {
    set curve [model::read_curve [scratch [curve_text]]]
    format %.4f [expr {1e3*[model::curve_input $curve 0.1]}]
} -result 0.1003

test curve-sign {a negative output needs a negative input} -body {
    set curve [model::read_curve [scratch [curve_text]]]
    expr {[model::curve_input $curve -0.3] < 0}
} -result 1

test curve-falling {a curve that falls fails} -body {
    model::read_curve [scratch [curve_text -1000.0]]
} -returnCodes error -match glob -result {*falls*}

test curve-garbled {a garbled table fails} -body {
    model::read_curve [scratch "[curve_text]\n1.0 abc"]
} -returnCodes error -match glob -result {*no number*}

test curve-missing {a missing table fails} -body {
    model::read_curve /nonexistent/curve.txt
} -returnCodes error -match glob -result {*no waveform*}

test centred {a curve swept with 0.5 mV of offset passes through zero once centred} -body {
    set shifted [model::read_curve [scratch [join [lmap line [split [curve_text] \n] {
        lassign $line x y
        format "%.9e %.9e" [expr {$x + 0.5e-3}] $y
    }] \n]]]
    set curve [model::centred $shifted]
    list [format %.4f [expr {1e3*[model::curve_input $shifted 0.0]}]] \
         [format %.4f [expr {1e3*[model::curve_input $curve 0.0]}]]
} -result {0.5000 0.0000}

test centred-one-sided {a curve that never crosses zero fails} -body {
    model::centred {{0 1 2} {0.1 0.2 0.3}}
} -returnCodes error -match glob -result {*cross zero*}

test offset-known {2 mV of input offset is found from its summing nodes} -body {
    set curve [model::read_curve [scratch [curve_text]]]
    set outputs {0.1 -0.2 0.05}
    set sums [lmap y $outputs {expr {-([model::curve_input $curve $y] + 2e-3)}}]
    format %.4f [expr {1e3*[model::input_offset $outputs $sums $curve]}]
} -result 2.0000

test offset-empty {an offset from no samples fails} -body {
    model::input_offset {} {} {}
} -returnCodes error -match glob -result {*as many*}

test settle-known {settling to 0.1% in a whole phase leaves 0.1%, in half of it 1e-6} -body {
    set phase_us [expr {1e6*(0.5/$reference::master_hz - 8*20e-9)}]
    list [format %.2e [model::settle_share $phase_us]] [format %.2e [model::settle_share [expr {$phase_us/2}]]]
} -result {1.00e-03 1.00e-06}

test settle-garbled {a settling time that is no number fails} -body {
    model::settle_share abc
} -returnCodes error -match glob -result {*no settling time*}

test printed {printed figures are read, and a missing one fails} -body {
    set values [model::printed "share = 0.47\nota_out_uv = 50.0\n" {share}]
    list [dict get $values share] [catch {model::printed "share = 0.47" {ktc_uv}}]
} -result {0.47 1}

# ----------------------------------------------------------------------------
# The model in Icarus
# ----------------------------------------------------------------------------

set folder [file join [tcltest::temporaryDirectory] model_runs]
file mkdir $folder
set image [model::compile $folder]

# every slot on channel 12's design coefficients, with a near-ideal OTA
proc ideal_params {errors offsets {extra {}}} {
    set curve {}
    set inputs {}
    set outputs {}
    for {set i -1000} {$i <= 1000} {incr i} {
        lappend inputs [expr {$i*1e-9}]
        lappend outputs [expr {$i*1e-3}]
    }
    set c [reference::coefficients ch12]
    set ratios {}
    foreach slot {0 1 2 3} {
        foreach biquad {1 2} {
            dict set ratios $slot $biquad [dict create C 12.0 U [dict get $c U$biquad] \
                A [dict get $c A$biquad] F [dict get $c F$biquad] J [dict get $c J$biquad]]
        }
    }
    set path [file join $::folder model_[incr ::scratches].params]
    model::write_params $path [list $inputs $outputs] $ratios $errors $offsets {300.0 0 0.0 1} 0.0
    if {$extra ne ""} {
        set handle [open $path a]
        puts $handle $extra
        close $handle
    }
    return $path
}

proc no_errors {} {
    set errors {}
    foreach slot {0 1 2 3} {
        dict set errors $slot 1 {0.0 0.0}
        dict set errors $slot 2 {0.0 0.0}
    }
    return $errors
}

proc run_model {params periods} {
    set stimulus [file join $::folder model_[incr ::scratches].stimulus]
    model::write_stimulus $stimulus [lrepeat $periods 0.0]
    model::simulate $::folder $::image $params $stimulus run
}

# last ota d output of each slot
proc dc_levels {rows} {
    foreach row $rows {
        set level([lindex $row 1]) [lindex $row 5]
    }
    lmap slot {0 1 2 3} {set level($slot)}
}

test model-ring {a ring-down follows the difference equations} -body {
    set rows [run_model [ideal_params [no_errors] {0 0 0 0} "state 1 0.0 0.3 0.0 0.0"] 100]
    set expected [reference::run [reference::coefficients ch12] {0 0.3 0 0} [lrepeat 25 0.0]]
    set worst 0.0
    foreach row [lsearch -all -inline -index 1 $rows 1] state $expected {
        set worst [expr {max($worst, abs([lindex $row 3] - [lindex $state 1]))}]
    }
    expr {$worst < 1e-5}
} -result 1

test model-ratio-free {1 mV on ota c moves every slot's output by -1 mV} -body {
    set rows [run_model [ideal_params [no_errors] {0 0 1e-3 0}] 2400]
    lmap level [dc_levels $rows] {format %.3f [expr {1e3*$level}]}
} -result {-1.000 -1.000 -1.000 -1.000}

test model-undamped {ota d's offset does not reach the output} -body {
    set rows [run_model [ideal_params [no_errors] {0 0 0 1e-3}] 2400]
    lmap level [dc_levels $rows] {expr {abs($level) < 1e-6}}
} -result {1 1 1 1}

test model-error-charge {an error on slot 2's D2 moves its output alone, by error/U2} -body {
    set errors [no_errors]
    dict set errors 2 2 {1e-4 0.0}
    set rows [run_model [ideal_params $errors {0 0 0 0}] 2400]
    set levels [dc_levels $rows]
    set U2 [dict get [reference::coefficients ch12] U2]
    list [format %.4f [expr {[lindex $levels 2]*$U2/1e-4}]] [format %.4f [expr {1e3*[lindex $levels 1]}]]
} -result {1.0000 0.0000}

test model-settle {a phase that leaves 1% of each step moves the ring} -body {
    set path [ideal_params [no_errors] {0 0 0 0} "state 1 0.0 0.3 0.0 0.0"]
    set handle [open $path a]
    puts $handle "settle 1e-2"
    close $handle
    set slow [lsearch -all -inline -index 1 [run_model $path 100] 1]
    set fast [lsearch -all -inline -index 1 [run_model [ideal_params [no_errors] {0 0 0 0} "state 1 0.0 0.3 0.0 0.0"] 100] 1]
    expr {abs([lindex $slow end 3] - [lindex $fast end 3]) > 1e-3}
} -result 1

test model-garbled {a parameter file without its slots fails} -body {
    set path [scratch "offset 0 0 0 0\nnoise 300 0 0 1"]
    set stimulus [file join $folder model_bad.stimulus]
    model::write_stimulus $stimulus {0.0 0.0}
    model::simulate $folder $image $path $stimulus bad
} -returnCodes error -match glob -result {*lacks a curve*}

file delete -force $folder
cleanupTests
