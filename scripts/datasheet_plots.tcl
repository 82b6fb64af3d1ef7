# ----------------------------------------------------------------------------
# datasheet_plots.tcl    Datasheet curves from bench and model runs
# ----------------------------------------------------------------------------
# The PNGs this writes into doc/img are generated files, made by `make plots`.

source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] ringdown.tcl]
source [file join [file dirname [info script]] threshold.tcl]
source [file join [file dirname [info script]] rectifier.tcl]
source [file join [file dirname [info script]] plot.tcl]

namespace eval datasheet {
    # tone sweep of the model, slot samples before and over the fit
    variable sweep_low_hz  100.0
    variable sweep_high_hz 5000.0
    variable sweep_points  48
    variable tone_volts    0.05    ;# peak, differential
    variable lead          2000
    variable record        1024

    # ring-down bench: channel 12 on slot 1, first period's start
    variable ring_start_s  11.99616e-6
    variable ring_slot     1
    variable ring_count    25

    variable offset_limit_mv 6.0
    variable vdd             1.2
}

# ----------------------------------------------------------------------------
# Tone fits
# ----------------------------------------------------------------------------

# Peak amplitude of the tone at hz in samples taken at sample_hz, by least
# squares on a + b cos + c sin, so the tone need not fall on a DFT bin and
# a DC level drops out
proc datasheet::tone_amplitude {samples sample_hz hz} {
    if {[llength $samples] < 8} {
        error "a tone fit needs 8 samples or more, not [llength $samples]"
    }
    if {![string is double -strict $hz] || $hz <= 0 || $hz >= $sample_hz/2.0} {
        error "no tone at '$hz' Hz below the Nyquist frequency of $sample_hz Hz"
    }
    set m [lrepeat 3 [lrepeat 3 0.0]]
    set v [lrepeat 3 0.0]
    set w [expr {2*3.14159265358979*$hz/$sample_hz}]
    set n 0
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "the sample '$value' is no number"
        }
        set row [list 1.0 [expr {cos($w*$n)}] [expr {sin($w*$n)}]]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] + [lindex $row $i]*[lindex $row $j]}]
            }
            lset v $i [expr {[lindex $v $i] + [lindex $row $i]*$value}]
        }
        incr n
    }
    lassign [ringdown::solve $m $v "the record cannot resolve a tone at $hz Hz"] level b c
    expr {hypot($b, $c)}
}

# ota d's output of one slot from the model's rows, in served order
proc datasheet::slot_outputs {rows slot} {
    set outputs {}
    foreach row $rows {
        if {[llength $row] != 7} {
            error "'$row' is not a row of seven"
        }
        lassign $row period served y1 y2 y3 y4
        if {$served != $slot} {
            continue
        }
        if {![string is double -strict $y4]} {
            error "the output '$y4' is no number"
        }
        lappend outputs $y4
    }
    if {[llength $outputs] == 0} {
        error "the model served no slot $slot"
    }
    return $outputs
}

# log-spaced frequencies from low to high Hz
proc datasheet::frequencies {low high count} {
    if {$count < 2 || $low <= 0 || $high <= $low} {
        error "no sweep of $count points from $low to $high Hz"
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$low*pow($high/$low, double($k)/($count - 1))}]
    }
    return $result
}

# Gain of every slot's bandpass output at each frequency, from one model
# run a frequency with the same input tone at every master period. Returns
# slot -> list of gains in dB.
proc datasheet::response {folder image params frequencies} {
    variable tone_volts
    variable lead
    variable record
    set master $reference::master_hz
    set gains {}
    foreach hz $frequencies {
        set inputs {}
        for {set p 0} {$p < 4*($lead + $record)} {incr p} {
            lappend inputs [expr {$tone_volts*sin(2*3.14159265358979*$hz*$p/$master)}]
        }
        set stimulus [file join $folder tone.stimulus]
        model::write_stimulus $stimulus $inputs
        set rows [model::simulate $folder $image $params $stimulus tone]
        foreach slot {0 1 2 3} {
            set samples [lrange [slot_outputs $rows $slot] $lead end]
            if {[llength $samples] < $record} {
                error "slot $slot has [llength $samples] settled samples, fewer than $record"
            }

            set amplitude [tone_amplitude $samples [reference::sample_hz] $hz]
            dict lappend gains $slot [expr {20*log10($amplitude/$tone_volts)}]
        }
    }
    return $gains
}

# ----------------------------------------------------------------------------
# Bench results
# ----------------------------------------------------------------------------

# difference_mv of every seed of an offset run folder (spec/offset), as
# {seed mv} pairs in seed order
proc datasheet::seed_offsets {folder} {
    set logs [glob -nocomplain -directory $folder -type d tt_sample_*]
    if {[llength $logs] == 0} {
        error "$folder holds no seed of the offset bench"
    }
    set result {}
    foreach sample $logs {
        if {![regexp {tt_sample_([0-9]+)$} $sample -> seed]} {
            error "$sample names no seed"
        }
        set path [file join $sample command.log]
        if {![file readable $path]} {
            error "seed $seed has no $path"
        }
        set handle [open $path r]
        set text [read $handle]
        close $handle
        set found ""
        foreach line [split $text \n] {
            if {[regexp {^\s*difference_mv\s*=\s*(\S+)\s*$} $line -> value]} {
                set found $value
            }
        }
        if {![string is double -strict $found]} {
            error "seed $seed printed no difference_mv"
        }
        lappend result [list $seed $found]
    }
    lsort -integer -index 0 $result
}

# Input and rectified output of the rectifier bench, one pair a period after
# the first. The level is read just before it moves in the period's middle,
# and the output at the end of the next half period, where the sign stage
# holds it.
proc datasheet::rectifier_pairs {table period count} {
    set end [lindex [dict get $table time] end]
    if {$end < ($count - 0.01)*$period - 1e-12} {
        error [format "the run ends at %.3f us, short of %d periods" [expr {1e6*$end}] $count]
    }
    set pairs {}
    for {set k 1} {$k < $count} {incr k} {
        set input [rectifier::value_at $table diff [expr {($k + 0.45)*$period}]]
        set output [rectifier::value_at $table out [expr {($k + 0.99)*$period}]]
        lappend pairs [list $input $output]
    }
    return $pairs
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

# plot::png sets no axis range or scale, so its own script is drawn again
# with the settings given put ahead of the plot command
proc datasheet::redraw {path settings} {
    set script [file rootname $path].gp
    set handle [open $script r]
    set text [read $handle]
    close $handle
    set lines [split $text \n]
    set at [lsearch -glob $lines "plot *"]
    if {$at < 0} {
        error "$script holds no plot command"
    }
    set lines [linsert $lines $at {*}$settings]
    set handle [open $script w]
    puts $handle [join $lines \n]
    close $handle
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot: $message"
    }
    return $path
}

proc datasheet::log_x {path low high} {
    set tics {}
    foreach decade {1 10 100 1000 10000 100000} {
        foreach step {1 2 5} {
            set tic [expr {$decade*$step}]
            if {$tic >= $low && $tic <= $high} {
                lappend tics $tic
            }
        }
    }
    redraw $path [list "set logscale x" "set xrange \[$low:$high\]" "set xtics ([join $tics {, }])"]
}

proc datasheet::response_plot {runs drawn} {
    variable sweep_low_hz
    variable sweep_high_hz
    variable sweep_points
    set params [file join $runs offset_tt spec offset tt_sample_1 offset.params]
    if {![file readable $params]} {
        error "no model parameters $params"
    }
    set folder [file join $runs response]
    file mkdir $folder
    set image [model::compile $folder]
    set frequencies [frequencies $sweep_low_hz $sweep_high_hz $sweep_points]
    set gains [response $folder $image $params $frequencies]
    set series {}
    foreach slot {0 1 2 3} {
        set channel [string range [lindex $reference::channels $slot] 2 end]
        lappend series [list $frequencies [dict get $gains $slot] "channel $channel, slot $slot" lines]
    }
    set path [plot::png [file join $drawn slot_response.png] $series \
        "Bandpass gain, model at tt, bench offset seed 1 parameters" \
        "Input frequency (Hz)" "Gain (dB)"]
    log_x $path $sweep_low_hz $sweep_high_hz
}

proc datasheet::ringdown_plot {runs drawn} {
    variable ring_start_s
    variable ring_slot
    variable ring_count
    set data [wave::read [file join $runs ringdown_tt spec ringdown tt ringdown.txt] {out}]
    set times [dict get $data time]
    set values [dict get $data out]
    set period [expr {1.0/$reference::master_hz}]
    set samples [wave::slot_samples $times $values $ring_start_s $period $ring_slot 0 $ring_count 0.5e-6]
    set sample_times {}
    for {set n 0} {$n < $ring_count} {incr n} {
        lappend sample_times [expr {1e3*($ring_start_s + (4*$n + $ring_slot + 1)*$period - 0.5e-6)}]
    }
    set found [ringdown::fit $samples [reference::sample_hz]]
    set series [list \
        [list [lmap t $times {expr {1e3*$t}}] $values "biquad 1 output" lines] \
        [list $sample_times $samples "channel 12 samples" points]]
    plot::png [file join $drawn ringdown.png] $series \
        [format "Channel 12 ring-down on transistors at tt, fitted f0 %.1f Hz" [dict get $found f0_hz]] \
        "Time (ms)" "Differential output (V)"
}

proc datasheet::rectifier_plot {runs drawn} {
    set table [rectifier::read_table [file join $runs rectifier_tt spec rectifier tt rectifier.txt]]
    set pairs [rectifier_pairs $table 23.9923225e-6 12]
    set inputs [lmap pair $pairs {expr {1e3*[lindex $pair 0]}}]
    set outputs [lmap pair $pairs {expr {1e3*[lindex $pair 1]}}]
    set series [list \
        [list {-320 0 320} {320 0 320} "ideal |input|" lines] \
        [list $inputs $outputs "bench rectifier" points]]
    plot::png [file join $drawn rectifier_transfer.png] $series \
        "Rectifier transfer on transistors at tt, one level a period" \
        "Held ota d output (mV differential)" "Rectified output (mV differential)"
}

proc datasheet::threshold_plot {runs drawn} {
    variable vdd
    set rows [threshold::read_table [file join $runs threshold_tt spec threshold tt_sample_1 threshold_steps.txt]]
    lassign [threshold::bracket $rows $vdd] below above
    set middle [expr {500.0*([lindex $below 1] + [lindex $above 1])}]
    set series {}
    foreach {decision label} {1 "q high" 0 "q low"} {
        set steps {}
        set levels {}
        foreach row $rows {
            if {[threshold::decision [lindex $row 3] $vdd] == $decision} {
                lappend steps [lindex $row 0]
                lappend levels [expr {1e3*[lindex $row 1]}]
            }
        }
        if {[llength $steps] == 1} {
            lappend steps [lindex $steps 0]
            lappend levels [lindex $levels 0]
        }
        if {[llength $steps] > 0} {
            lappend series [list $steps $levels $label points]
        }
    }
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    lappend series [list [list $first $last] [list $middle $middle] [format "flip at %.3f mV" $middle] lines]
    plot::png [file join $drawn threshold_search.png] $series \
        "Rectifier sign threshold bisection on transistors at tt, seed 1" \
        "Search step" "Input level (mV differential)"
}

proc datasheet::offset_plot {runs drawn} {
    variable offset_limit_mv
    set pairs [seed_offsets [file join $runs offset_tt spec offset]]
    set seeds [lmap pair $pairs {lindex $pair 0}]
    set values [lmap pair $pairs {lindex $pair 1}]
    set first [expr {[lindex $seeds 0] - 0.5}]
    set last [expr {[lindex $seeds end] + 0.5}]
    set series [list \
        [list $seeds $values "difference offset" points] \
        [list [list $first $last] [list $offset_limit_mv $offset_limit_mv] "limit" lines]]
    set path [plot::png [file join $drawn offset_seeds.png] $series \
        [format "Slot difference offset, model at tt over %d seeds" [llength $pairs]] \
        "Seed" "Largest less least DC (mV)"]
    redraw $path [list "set yrange \[0:[expr {1.25*$offset_limit_mv}]\]"]
}

# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

# datasheet_plots.tcl RUNS IMAGES: draws from the run folders in RUNS into
# RUNS/img and copies the PNGs alone into IMAGES
proc datasheet::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: datasheet_plots.tcl RUNS IMAGES"
    }
    lassign $arguments runs images
    set runs [file normalize $runs]
    set drawn [file join $runs img]
    file mkdir $drawn $images
    foreach name {response ringdown rectifier threshold offset} {
        set path [${name}_plot $runs $drawn]
        file copy -force $path $images
        puts "[file tail $path]: [file size $path] bytes"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet_plots.tcl"} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet_plots: $message"
        exit 1
    }
}
