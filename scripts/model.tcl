# ----------------------------------------------------------------------------
# model.tcl    Parameters, transistor runs and Icarus runs of the model
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] reference.tcl]
source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] capacitors.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # samples are taken this long before a period's end
    variable before_s 0.5e-6

    # points of the inverse transfer curve handed to the model
    variable curve_points 2001

    variable boltzmann 1.380649e-23
}

# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------

# Runs a bench deck in folder with the sign-off header and cells in place of
# its title. Relative includes are taken from the deck's own folder, and
# params are set last. Each key of inserts is a pattern, and its value a
# line put after the first line that matches. Netlists in first are included
# ahead of the deck, so that their subcircuits replace the deck's own, which
# ngspice then ignores. Returns the log text, or fails on any simulation
# error.
proc model::spice {folder deck name {params {}} {inserts {}} {first {}}} {
    variable root
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($variable)] || ![file readable $::env($variable)]} {
            error "$variable names no readable file"
        }
    }
    set path [file join $root $deck]
    if {![file readable $path]} {
        error "no deck $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set home [file dirname $path]

    set lines [list "* $name: $deck" ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    foreach netlist $first {
        if {![file readable $netlist]} {
            error "no netlist $netlist"
        }
        lappend lines ".include [file normalize $netlist]"
    }
    set body [lrange [split $text \n] 1 end]
    set ended 0
    set pending $inserts
    foreach line $body {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> file] && [file pathtype $file] ne "absolute"} {
            set line ".include [file normalize [file join $home $file]]"
        }
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            dict for {key value} $params {
                lappend lines ".param $key=$value"
            }
            set ended 1
        }
        lappend lines $line
        dict for {pattern extra} $pending {
            if {[regexp -- $pattern $line]} {
                lappend lines $extra
                dict unset pending $pattern
            }
        }
    }
    if {[dict size $pending] > 0} {
        error "$deck has no line like [join [dict keys $pending] {, }]"
    }
    if {!$ended} {
        error "$deck does not end in .end"
    }
    set run [file join $folder $name.sp]
    set handle [open $run w]
    puts $handle [join $lines \n]
    close $handle

    # the kit's .spiceinit names its models by PDK_ROOT and PDK
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set ::env(PDK) ihp-sg13g2
    set init [file join $::env(PDK_ROOT) $::env(PDK) libs.tech ngspice .spiceinit]
    file copy -force $init [file join $folder .spiceinit]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    set handle [open [file join $folder $name.log] r]
    set log [read $handle]
    close $handle
    if {[regexp -line {^.*(Timestep too small|timestep too small|simulation\(s\) aborted|^Error|^ERROR|Fatal|No such vector|cannot open|Could not find).*$} $log line]} {
        error "$name: $line"
    }
    if {$status && ![string match "*child process exited abnormally*" $message]} {
        error "$name: $message"
    }
    if {$status} {
        error "$name: ngspice failed, see [file join $folder $name.log]"
    }
    return $log
}

# CPU seconds of a run from its rusage lines
proc model::cpu_s {log} {
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> seconds]} {
        error "the log holds no analysis time"
    }
    return $seconds
}

# values printed as name = number, the last of each name
proc model::printed {log names} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set values $key $value
        }
    }
    set result {}
    foreach name $names {
        if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
            error "the log gives no number for $name"
        }
        dict set result $name [dict get $values $name]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Integrator samples of the block deck
# ----------------------------------------------------------------------------

# Every slot's sampled D and B voltages from plates.txt, one dict per slot:
# d_out, d_sum, b_out, b_sum, each a list over the slot's served periods
proc model::plates {path periods} {
    variable before_s
    set names {}
    foreach slot {0 1 2 3} {
        foreach part {d_out d_sum b_out b_sum} {
            lappend names s$slot$part
        }
    }
    set data [wave::read $path $names]
    set period [expr {1.0/$reference::master_hz}]
    set start [expr {0.5*$period}]
    set result {}
    foreach slot {0 1 2 3} {
        set count [expr {int(floor(($periods - 0.5 - $slot - 1)/4.0)) + 1}]
        if {$count < 1} {
            error "$periods periods hold no sample of slot $slot"
        }
        foreach part {d_out d_sum b_out b_sum} {
            dict set result $slot $part [wave::slot_samples [dict get $data time] \
                [dict get $data s$slot$part] $start $period $slot 0 $count $before_s]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Error charges
# ----------------------------------------------------------------------------

# Each slot's error on D and B per period, in volts on its own integrating
# capacitor, from the charge equations with the measured summing nodes:
#   D  (w_n - w_o) = U (e_n - y2_o) + error
#   B  (1 + F) w_n - w_o = A (e_n + y1_n) + J e_n + error
# where w is the voltage across the integrator, y its OTA's output and e
# the summing node. The input is zero. ratios: dict slot -> {U A F J}.
# Returns slot -> {d b}, from the last two samples of each slot.
proc model::errors {samples ratios} {
    set result {}
    foreach slot {0 1 2 3} {
        if {![dict exists $samples $slot]} {
            error "no samples of slot $slot"
        }
        set s [dict get $samples $slot]
        foreach part {d_out d_sum b_out b_sum} {
            set $part [dict get $s $part]
            foreach value [set $part] {
                if {![string is double -strict $value]} {
                    error "slot $slot: the sample '$value' is no number"
                }
            }
        }
        set count [llength $d_out]
        if {$count < 2} {
            error "slot $slot has $count samples, and an error needs two"
        }
        foreach name {U A F J} {
            set $name [dict get $ratios $slot $name]
        }
        set o [expr {$count - 2}]
        set n [expr {$count - 1}]
        set d_old [expr {[lindex $d_out $o] - [lindex $d_sum $o]}]
        set d_new [expr {[lindex $d_out $n] - [lindex $d_sum $n]}]
        set b_old [expr {[lindex $b_out $o] - [lindex $b_sum $o]}]
        set b_new [expr {[lindex $b_out $n] - [lindex $b_sum $n]}]
        set e_d [lindex $d_sum $n]
        set e_b [lindex $b_sum $n]
        set y1 [lindex $d_out $n]
        set y2_old [lindex $b_out $o]
        set error_d [expr {$d_new - $d_old - $U*($e_d - $y2_old)}]
        set error_b [expr {(1 + $F)*$b_new - $b_old - $A*($e_b + $y1) - $J*$e_b}]
        dict set result $slot [list $error_d $error_b]
    }
    return $result
}

# Input offset of an OTA from its served samples: e = -(g(y) + offset)
proc model::input_offset {outputs sums curve} {
    if {[llength $outputs] == 0 || [llength $outputs] != [llength $sums]} {
        error "an offset needs as many outputs as summing nodes, and some"
    }
    set total 0.0
    foreach y $outputs e $sums {
        set total [expr {$total - $e - [curve_input $curve $y]}]
    }
    expr {$total/[llength $outputs]}
}

# ----------------------------------------------------------------------------
# OTA transfer curve
# ----------------------------------------------------------------------------

# Differential output against input from a wrdata table of the DC sweep.
# The output must rise with the input. Returns {inputs outputs}.
proc model::read_curve {path} {
    set data [wave::read $path {vo}]
    set inputs [dict get $data time]
    set outputs [dict get $data vo]
    if {[llength $inputs] < 100} {
        error "$path holds [llength $inputs] points, too few for a transfer curve"
    }
    set last [lindex $outputs 0]
    foreach value [lrange $outputs 1 end] {
        if {$value < $last} {
            error "$path: the output falls as the input rises"
        }
        set last $value
    }
    if {[lindex $outputs end] - [lindex $outputs 0] <= 0} {
        error "$path: the output does not move"
    }
    list $inputs $outputs
}

# input that gives output y, by linear interpolation within the curve
proc model::curve_input {curve y} {
    lassign $curve inputs outputs
    set last [expr {[llength $outputs] - 1}]
    if {$y <= [lindex $outputs 0]} {
        return [lindex $inputs 0]
    }
    if {$y >= [lindex $outputs $last]} {
        return [lindex $inputs $last]
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high)/2}]
        if {[lindex $outputs $middle] <= $y} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set y0 [lindex $outputs $low]
    set y1 [lindex $outputs $high]
    set x0 [lindex $inputs $low]
    set x1 [lindex $inputs $high]
    if {$y1 == $y0} {
        return $x0
    }
    expr {$x0 + ($x1 - $x0)*($y - $y0)/($y1 - $y0)}
}

# The inverse curve on even output steps, for the model's table. The ends
# are the outputs at the sweep's ends, which the OTA cannot pass.
proc model::inverse_table {curve} {
    variable curve_points
    lassign $curve inputs outputs
    set low [lindex $outputs 0]
    set high [lindex $outputs end]
    set table {}
    for {set i 0} {$i < $curve_points} {incr i} {
        set y [expr {$low + ($high - $low)*$i/($curve_points - 1.0)}]
        lappend table [curve_input $curve $y]
    }
    list $low $high $table
}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

# Capacitor ratios of every slot and biquad from the netlist's arrays,
# slot -> biquad -> {C U A F J}, with C the integrating capacitor in pF
proc model::ratios {arrays_path} {
    set arrays [capacitors::read $arrays_path]
    set result {}
    foreach slot {0 1 2 3} name {ch1 ch12 ch23 zero} {
        foreach biquad {1 2} {
            set caps [dict get $arrays $biquad $name]
            set B [dict get $caps B]
            set D [dict get $caps D]
            if {abs($B - $D) > 1e-6*$B} {
                error "slot $name of biquad $biquad has B $B pF and D $D pF, and the model takes one integrator"
            }
            set ratio [dict create C $D]
            foreach cap {U A F J} {
                dict set ratio $cap [expr {[dict get $caps $cap]/$D}]
            }
            dict set result $slot $biquad $ratio
        }
    }
    return $result
}

# Writes the model's parameters. Each line is a keyword and numbers:
#   curve LOW HIGH COUNT, then COUNT inputs on even output steps
#   slot K BIQUAD C U A F J ERROR_D ERROR_B
#   offset OTA_A OTA_B OTA_C OTA_D
#   noise TEMPERATURE_K KTC_ON OTA_SHARE SEED
#   settle SHARE_LEFT
proc model::write_params {path curve ratios errors offsets noise settle} {
    lassign [inverse_table $curve] low high table
    set lines [list [format "curve %.9e %.9e %d" $low $high [llength $table]]]
    foreach value $table {
        lappend lines [format %.9e $value]
    }
    foreach slot {0 1 2 3} {
        foreach biquad {1 2} {
            set r [dict get $ratios $slot $biquad]
            lassign [dict get $errors $slot $biquad] error_d error_b
            lappend lines [format "slot %d %d %.6f %.9f %.9f %.9f %.9f %.9e %.9e" $slot $biquad \
                [dict get $r C] [dict get $r U] [dict get $r A] [dict get $r F] [dict get $r J] $error_d $error_b]
        }
    }
    lappend lines [format "offset %.9e %.9e %.9e %.9e" {*}$offsets]
    lappend lines [format "noise %.3f %d %.6f %d" {*}$noise]
    lappend lines [format "settle %.6e" $settle]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Each slot's errors in volts on each biquad's integrators, the charge
# measured on biquad 1 put on biquad 2's own capacitors
proc model::errors_both {errors ratios} {
    set result {}
    foreach slot {0 1 2 3} {
        lassign [dict get $errors $slot] error_d error_b
        set first [dict get $ratios $slot 1 C]
        set second [dict get $ratios $slot 2 C]
        dict set result $slot 1 [list $error_d $error_b]
        dict set result $slot 2 [list [expr {$error_d*$first/$second}] [expr {$error_b*$first/$second}]]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

# Compiles the model into folder once
proc model::compile {folder} {
    variable root
    set image [file join $folder hunvox_model.vvp]
    if {[catch {exec iverilog -g2012 -s hunvox_run -o $image [file join $root model hunvox_model.sv] \
                    [file join $root model hunvox_run.sv] 2>@1} message]} {
        error "iverilog: $message"
    }
    return $image
}

# Runs the model over a stimulus file (one input sample a master period,
# first the count) and returns its output rows: period slot y1 y2 y3 y4 rect.
# With only set to a slot, the model serves that slot alone.
proc model::simulate {folder image params stimulus name {only -1}} {
    set out [file join $folder $name.out]
    file delete -force $out
    if {[catch {exec vvp -n $image +params=$params +stimulus=$stimulus +out=$out +only=$only 2>@1} message]} {
        error "vvp: $message"
    }
    if {[regexp -line {^.*(ERROR|error).*$} $message line]} {
        error "model: $line"
    }
    if {![file readable $out]} {
        error "the model wrote no $out"
    }
    set handle [open $out r]
    set rows {}
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 7} {
            close $handle
            error "$out: '$line' is not a row of seven"
        }
        lappend rows $line
    }
    close $handle
    if {[llength $rows] == 0} {
        error "$out holds no rows"
    }
    return $rows
}

# stimulus file: count, then one sample a master period
proc model::write_stimulus {path inputs} {
    set handle [open $path w]
    puts $handle [llength $inputs]
    foreach value $inputs {
        puts $handle [format %.9e $value]
    }
    close $handle
}

# ----------------------------------------------------------------------------
# Bench runs shared by the model's rows
# ----------------------------------------------------------------------------

# OTA transfer curve from bench ota_gain, with its sweep written out and
# centred. Returns {curve cpu_s}.
proc model::ota_curve {folder} {
    set log [spice $folder bench/ota_gain.sp ota_gain {} {{^let vo = } "wrdata curve.txt vo\nrusage all"}]
    list [centred [read_curve [file join $folder curve.txt]]] [cpu_s $log]
}

# The curve shifted to pass through zero. Under mismatch the swept OTA has an
# offset of its own, which is not that of any OTA in the biquads, so each
# OTA's offset is taken from the block deck instead.
proc model::centred {curve} {
    lassign $curve inputs outputs
    if {[lindex $outputs 0] >= 0 || [lindex $outputs end] <= 0} {
        error "the transfer curve does not cross zero output"
    }
    set shift [curve_input $curve 0.0]
    list [lmap value $inputs {expr {$value - $shift}}] $outputs
}

# Share of each integration's charge still to come at the end of its phase,
# from bench ota_settle's time to 0.1% and a single pole. The phase is a
# slot's p1, half a period less eight gaps. Returns {share cpu_s}.
proc model::settling {folder} {
    set log [spice $folder bench/ota_settle.sp ota_settle {} {{^let error = } "rusage all"}]
    set settle_us [dict get [printed $log {settle_us}] settle_us]
    list [settle_share $settle_us] [cpu_s $log]
}

proc model::settle_share {settle_us} {
    if {![string is double -strict $settle_us] || $settle_us <= 0} {
        error "'$settle_us' is no settling time"
    }
    set phase_us [expr {1e6*(0.5/$reference::master_hz - 8*20e-9)}]
    expr {10**(-3.0*$phase_us/$settle_us)}
}

# Each slot's error on biquad 1's D and B and the input offsets of ota a
# and ota b, from the zero-input block run, with biquad 1 from the netlist
# first where one is given. The errors come from each slot's second and
# third samples, 12.5 periods in all, because on the extraction the first
# period after the operating point still carries a start-up transient (4.1
# fC against 0.6 fC on channel 1 at tt, seed 1). Returns a dict: errors,
# offsets, cpu_s.
proc model::charges {folder ratios curve {first {}}} {
    set periods 12.5
    set log [spice $folder bench/model_charges.sp charges [dict create periods $periods] {} $first]
    set path [file join $folder charges_plates.txt]
    file rename -force [file join $folder plates.txt] $path
    set samples [plates $path $periods]
    set first {}
    foreach slot {0 1 2 3} {
        dict set first $slot [dict get $ratios $slot 1]
    }
    set errors [errors $samples $first]
    foreach ota {d b} {
        set outputs {}
        set sums {}
        foreach slot {0 1 2 3} {
            lappend outputs {*}[dict get $samples $slot ${ota}_out]
            lappend sums {*}[dict get $samples $slot ${ota}_sum]
        }
        lappend offsets [input_offset $outputs $sums $curve]
    }
    dict create errors $errors offsets $offsets cpu_s [cpu_s $log]
}

# environment of a command bench
proc model::environment {} {
    foreach name {SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set, so this runs only as a sign-off command bench"
        }
    }
    if {![string is double -strict $::env(SIGNOFF_TEMP)]} {
        error "SIGNOFF_TEMP '$::env(SIGNOFF_TEMP)' is no number"
    }
    file mkdir $::env(SIGNOFF_DIR)
    return [file normalize $::env(SIGNOFF_DIR)]
}

# seed of the run, 1 where signoff gives none
proc model::seed {} {
    if {[info exists ::env(SIGNOFF_SEED)] && [string is integer -strict $::env(SIGNOFF_SEED)]} {
        return $::env(SIGNOFF_SEED)
    }
    return 1
}
