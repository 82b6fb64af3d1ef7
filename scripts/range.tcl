# ----------------------------------------------------------------------------
# range.tcl    Dynamic range of channel 12 from the model
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] model.tcl]

namespace eval range {
    variable slot      1
    variable thd_pct   1.0

    # Tone records: 512 slot samples after 400, the tone on bin 67
    # (1363.6 Hz), so that every harmonic lands on a bin of its own
    variable lead      400
    variable record    512
    variable tone_bin  67

    # noise record in slot samples, and the passband of channel 12
    variable noise_record 16384
    variable band         {1300.0 1430.0}

    # input amplitudes that bracket the 1% point, and the search steps
    variable low_volts  0.1
    variable high_volts 2.0
    variable steps      10
}

# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

proc range::numbers {samples} {
    if {[llength $samples] < 8} {
        error "a spectrum needs 8 samples or more, not [llength $samples]"
    }
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "the sample '$value' is no number"
        }
    }
}

# power |X_k|^2 of one DFT bin
proc range::bin_power {samples bin} {
    set count [llength $samples]
    set w [expr {2*3.14159265358979*$bin/$count}]
    set re 0.0
    set im 0.0
    set n 0
    foreach value $samples {
        set re [expr {$re + $value*cos($w*$n)}]
        set im [expr {$im - $value*sin($w*$n)}]
        incr n
    }
    expr {$re*$re + $im*$im}
}

# Harmonics 2 to 7 over the fundamental, in percent, each folded back into
# the first Nyquist zone
proc range::thd {samples bin} {
    numbers $samples
    set count [llength $samples]
    set fundamental [bin_power $samples $bin]
    if {$fundamental <= 0} {
        error "the record holds no tone at bin $bin"
    }
    set harmonics 0.0
    for {set h 2} {$h <= 7} {incr h} {
        set k [expr {($h*$bin) % $count}]
        if {$k > $count/2} {
            set k [expr {$count - $k}]
        }
        if {$k == $bin || $k == 0} {
            error "harmonic $h of bin $bin folds onto the tone or DC"
        }
        set harmonics [expr {$harmonics + [bin_power $samples $k]}]
    }
    expr {100.0*sqrt($harmonics/$fundamental)}
}

# peak amplitude of the tone at bin
proc range::amplitude {samples bin} {
    numbers $samples
    expr {2.0*sqrt([bin_power $samples $bin])/[llength $samples]}
}

# rms of the samples between low and high Hz
proc range::band_rms {samples sample_hz low high} {
    numbers $samples
    if {$low >= $high || $high > $sample_hz/2.0} {
        error "no band from $low to $high Hz at $sample_hz Hz"
    }
    set count [llength $samples]
    set first [expr {int(ceil($low*$count/$sample_hz))}]
    set last [expr {int(floor($high*$count/$sample_hz))}]
    set power 0.0
    for {set k $first} {$k <= $last} {incr k} {
        set power [expr {$power + [bin_power $samples $k]}]
    }
    expr {sqrt(2.0*$power)/$count}
}

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

# the slot's rows of a run over one input sample per slot sample
proc range::run {folder image params inputs name} {
    variable slot
    set stimulus [file join $folder $name.stimulus]
    set per_period {}
    foreach value $inputs {
        foreach k {0 1 2 3} {
            lappend per_period [expr {$k == $slot ? $value : 0.0}]
        }
    }
    model::write_stimulus $stimulus $per_period
    model::simulate $folder $image $params $stimulus $name $slot
}

# worst THD over the four OTAs and the bandpass output's tone, for a tone
# of the given input amplitude
proc range::tone {folder image params volts} {
    variable lead
    variable record
    variable tone_bin
    set inputs {}
    for {set n 0} {$n < $lead + $record} {incr n} {
        lappend inputs [expr {$volts*sin(2*3.14159265358979*$tone_bin*$n/$record)}]
    }
    set rows [lrange [run $folder $image $params $inputs tone] $lead end]
    set worst 0.0
    foreach column {2 3 4 5} {
        set samples [lmap row $rows {lindex $row $column}]
        set worst [expr {max($worst, [thd $samples $tone_bin])}]
    }
    list $worst [amplitude [lmap row $rows {lindex $row 5}] $tone_bin]
}

# In-band rms of the bandpass output with no input
proc range::noise {folder image params} {
    variable lead
    variable noise_record
    variable band
    set rows [lrange [run $folder $image $params [lrepeat [expr {$lead + $noise_record}] 0.0] noise] $lead end]
    band_rms [lmap row $rows {lindex $row 5}] [reference::sample_hz] {*}$band
}

# ----------------------------------------------------------------------------
# Bench use
# ----------------------------------------------------------------------------

# The error charges and offsets, which move DC alone, are left at zero here.
proc range::main {} {
    variable thd_pct
    variable low_volts
    variable high_volts
    variable steps
    set folder [model::environment]
    set ratios [model::ratios [file join $model::root spice slot_arrays.spice]]
    set temperature [expr {$::env(SIGNOFF_TEMP) + 273.15}]
    set seed [model::seed]

    lassign [model::ota_curve $folder] curve cpu_curve
    lassign [model::settling $folder] settle cpu_settle
    set log [model::spice $folder bench/ota_noise.sp ota_noise {} {{^let share = } "rusage all"}]
    set share [dict get [model::printed $log {share}] share]
    set image [model::compile $folder]
    set zero {}
    foreach slot {0 1 2 3} {
        dict set zero $slot 1 {0.0 0.0}
        dict set zero $slot 2 {0.0 0.0}
    }

    # 1% THD swing
    set params [file join $folder quiet.params]
    model::write_params $params $curve $ratios $zero {0 0 0 0} [list $temperature 0 0.0 $seed] $settle
    lassign [tone $folder $image $params $low_volts] low_thd
    lassign [tone $folder $image $params $high_volts] high_thd
    if {$low_thd >= $thd_pct || $high_thd <= $thd_pct} {
        error [format "THD is %.3f%% at %g V and %.3f%% at %g V, which do not bracket %g%%" \
            $low_thd $low_volts $high_thd $high_volts $thd_pct]
    }
    set low $low_volts
    set high $high_volts
    for {set i 0} {$i < $steps} {incr i} {
        set middle [expr {sqrt($low*$high)}]
        lassign [tone $folder $image $params $middle] middle_thd
        if {$middle_thd > $thd_pct} {
            set high $middle
        } else {
            set low $middle
        }
    }
    lassign [tone $folder $image $params $low] swing_thd swing_peak
    set swing [expr {$swing_peak/sqrt(2.0)}]

    # sampled noise, an estimate: switch kT/C, then the OTA's share of it
    set params [file join $folder ktc.params]
    model::write_params $params $curve $ratios $zero {0 0 0 0} [list $temperature 1 0.0 $seed] $settle
    set ktc [noise $folder $image $params]
    set params [file join $folder ota.params]
    model::write_params $params $curve $ratios $zero {0 0 0 0} [list $temperature 0 $share [expr {$seed + 1000}]] $settle
    set ota [noise $folder $image $params]
    set total [expr {sqrt($ktc*$ktc + $ota*$ota)}]

    puts [format "swing_mv = %.2f" [expr {1e3*$swing}]]
    puts [format "swing_thd_pct = %.3f" $swing_thd]
    puts [format "input_volts = %.4f" $low]
    puts [format "ota_share = %.4f" $share]
    puts [format "ktc_uv = %.2f" [expr {1e6*$ktc}]]
    puts [format "ota_uv = %.2f" [expr {1e6*$ota}]]
    puts [format "noise_uv = %.2f" [expr {1e6*$total}]]
    puts [format "cpu_s = %.1f" [expr {$cpu_curve + $cpu_settle + [model::cpu_s $log]}]]
    puts [format "dr_db = %.2f" [expr {20*log10($swing/$total)}]]
    puts "note: dr_db comes from the real-number model: the 1% THD swing of channel 12's bandpass output on the OTA transfer curve (bench ota_gain) over its in-band sampled noise, kT/C plus the OTA's share from .noise (bench ota_noise), an estimate"
}

if {[info exists argv0] && [file tail $argv0] eq "range.tcl"} {
    if {[catch {range::main} message]} {
        puts stderr "range: $message"
        exit 1
    }
}
