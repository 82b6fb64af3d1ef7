# ----------------------------------------------------------------------------
# test_datasheet_plots.tcl    Tests of the datasheet plot readers
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. datasheet_plots.tcl]

proc tone {count sample_hz hz amplitude level {phase 0.3}} {
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {$level + $amplitude*sin(2*3.14159265358979*$hz*$n/$sample_hz + $phase)}]
    }
    return $samples
}

# offset run folder with one command.log a seed
proc seeds {name logs} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    dict for {seed text} $logs {
        file mkdir [file join $folder tt_sample_$seed]
        set handle [open [file join $folder tt_sample_$seed command.log] w]
        puts $handle $text
        close $handle
    }
    return $folder
}

# rectifier table whose level steps every period and whose output is the
# magnitude of the previous period's level from 0.6 of a period on
proc rectified {levels period} {
    set table [dict create time {} diff {} out {}]
    set steps 200
    for {set k 0} {$k < [llength $levels]} {incr k} {
        for {set i 0} {$i < $steps} {incr i} {
            set fraction [expr {double($i)/$steps}]
            set time [expr {($k + $fraction)*$period}]
            set held [expr {$fraction < 0.5 ? $k : $k + 1}]
            set level [lindex $levels [expr {min($held, [llength $levels] - 1)}]]
            set out [expr {$fraction >= 0.6 ? abs([lindex $levels $k]) : 0.0}]
            dict lappend table time $time
            dict lappend table diff $level
            dict lappend table out $out
        }
    }
    return $table
}

# ----------------------------------------------------------------------------
# Tone fits
# ----------------------------------------------------------------------------

test tone-known {a 30 mV tone at 1234 Hz on a 0.2 V level reads 30 mV} -body {
    format %.4f [expr {1e3*[datasheet::tone_amplitude [tone 1000 10420.0 1234.0 0.03 0.2] 10420.0 1234.0]}]
} -result 30.0000

test tone-off-frequency {a tone away from the fitted frequency reads far lower} -body {
    set amplitude [datasheet::tone_amplitude [tone 1000 10420.0 2000.0 0.03 0.0] 10420.0 1234.0]
    expr {$amplitude < 0.003}
} -result 1

test tone-garbled {a sample that is no number fails} -body {
    datasheet::tone_amplitude [lreplace [tone 100 10420.0 1234.0 0.03 0.0] 5 5 nan?] 10420.0 1234.0
} -returnCodes error -match glob -result {*no number*}

test tone-short {too few samples fail} -body {
    datasheet::tone_amplitude {0.1 0.2 0.3} 10420.0 1234.0
} -returnCodes error -match glob -result {*8 samples*}

test tone-nyquist {a tone past the Nyquist frequency fails} -body {
    datasheet::tone_amplitude [tone 100 10420.0 1234.0 0.03 0.0] 10420.0 6000.0
} -returnCodes error -match glob -result {*Nyquist*}

# ----------------------------------------------------------------------------
# Model rows and sweep
# ----------------------------------------------------------------------------

test slot-outputs {each slot's ota d column in served order} -body {
    set rows {{0 0 0 0 0 1.0 0} {1 1 0 0 0 2.0 0} {2 0 0 0 0 3.0 0} {3 1 0 0 0 4.0 0}}
    list [datasheet::slot_outputs $rows 0] [datasheet::slot_outputs $rows 1]
} -result {{1.0 3.0} {2.0 4.0}}

test slot-missing {a slot the model never served fails} -body {
    datasheet::slot_outputs {{0 0 0 0 0 1.0 0}} 2
} -returnCodes error -match glob -result {*no slot 2*}

test slot-short-row {a row of six fails} -body {
    datasheet::slot_outputs {{0 0 0 0 0 1.0}} 0
} -returnCodes error -match glob -result {*row of seven*}

test frequencies-known {three points from 100 Hz to 10 kHz are a decade apart} -body {
    lmap hz [datasheet::frequencies 100.0 10000.0 3] {format %.1f $hz}
} -result {100.0 1000.0 10000.0}

test frequencies-swapped {a sweep that runs down fails} -body {
    datasheet::frequencies 5000.0 100.0 10
} -returnCodes error -match glob -result {*no sweep*}

# ----------------------------------------------------------------------------
# Offset seeds
# ----------------------------------------------------------------------------

test seeds-known {each seed's last difference_mv, in seed order} -body {
    datasheet::seed_offsets [seeds known {10 "cpu_s = 1\ndifference_mv = 0.5\ndifference_mv = 0.9600" 2 "difference_mv = 0.0850"}]
} -result {{2 0.0850} {10 0.9600}}

test seeds-order {seeds written in the other order read the same} -body {
    datasheet::seed_offsets [seeds order {2 "difference_mv = 0.0850" 10 "difference_mv = 0.9600"}]
} -result {{2 0.0850} {10 0.9600}}

test seeds-garbled {a seed whose figure is no number fails} -body {
    datasheet::seed_offsets [seeds garbled {1 "difference_mv = 0.4" 2 "difference_mv = n/a"}]
} -returnCodes error -match glob -result {seed 2 printed no difference_mv}

test seeds-missing-log {a seed folder without its log fails} -body {
    set folder [seeds missing {1 "difference_mv = 0.4"}]
    file mkdir [file join $folder tt_sample_3]
    datasheet::seed_offsets $folder
} -returnCodes error -match glob -result {seed 3 has no *}

test seeds-none {an empty run folder fails} -body {
    datasheet::seed_offsets [seeds none {}]
} -returnCodes error -match glob -result {*no seed*}

# ----------------------------------------------------------------------------
# Rectifier pairs
# ----------------------------------------------------------------------------

test rectifier-known {each level pairs with its own magnitude, not its neighbour's} -body {
    set pairs [datasheet::rectifier_pairs [rectified {0.002 -0.02 0.3 -0.005} 24e-6] 24e-6 4]
    lmap pair $pairs {list [format %.1f [expr {1e3*[lindex $pair 0]}]] [format %.1f [expr {1e3*[lindex $pair 1]}]]}
} -result {{-20.0 20.0} {300.0 300.0} {-5.0 5.0}}

test rectifier-short {a run shorter than the periods asked for fails} -body {
    datasheet::rectifier_pairs [rectified {0.002 -0.02} 24e-6] 24e-6 12
} -returnCodes error -match glob -result {*short of 12 periods*}

foreach name {known order garbled missing none} {
    file delete -force [file join [temporaryDirectory] $name]
}

cleanupTests
