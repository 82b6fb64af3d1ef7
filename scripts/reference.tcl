# ----------------------------------------------------------------------------
# reference.tcl    Difference equations of the Hunvox front end
# ----------------------------------------------------------------------------

namespace eval reference {
    variable master_hz 41680.0
    variable slots     4
    variable pi        3.14159265358979

    # pole pairs of the Bark channels, B = D = 1
    variable poles {
        ch1  {f1 211.7  F1 0.0372 AU1 0.0166 f2 283.2  F2 0.0499 AU2 0.0298}
        ch12 {f1 1317.4 F1 0.0556 AU1 0.6150 f2 1409.6 F2 0.0586 AU2 0.6997}
        ch23 {f1 3691.5 F1 0.2151 AU1 3.5546 f2 3991.8 F2 0.1791 AU2 3.7887}
    }

    # slot k holds channel
    variable channels {ch1 ch12 ch23 ch12}
}

proc reference::sample_hz {} {
    variable master_hz
    variable slots
    return [expr {$master_hz / $slots}]
}

# ----------------------------------------------------------------------------
# Complex helpers
# ----------------------------------------------------------------------------

proc reference::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc reference::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}

proc reference::cabs {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

# ----------------------------------------------------------------------------
# Equation 1a and its poles
# ----------------------------------------------------------------------------

# J (1 - z^-1) / ((1 + F) + (AU - F - 2) z^-1 + z^-2), without the numerator delay
proc reference::biquad_gain {J F AU hz} {
    variable pi
    set w   [expr {2*$pi*$hz/[sample_hz]}]
    set zi  [list [expr {cos($w)}] [expr {-sin($w)}]]
    set zi2 [cmul $zi $zi]
    set num [list [expr {$J*(1 - [lindex $zi 0])}] [expr {-$J*[lindex $zi 1]}]]
    set den [list [expr {1 + $F + ($AU - $F - 2)*[lindex $zi 0] + [lindex $zi2 0]}] \
                  [expr {($AU - $F - 2)*[lindex $zi 1] + [lindex $zi2 1]}]]
    cabs [cdiv $num $den]
}

# pole frequency fs/(2 pi) sqrt(theta^2 + ln^2 r) of the denominator
proc reference::pole_hz {F AU} {
    variable pi
    set c1 [expr {-($AU - $F - 2)/(1.0 + $F)}]
    set c2 [expr {-1.0/(1.0 + $F)}]
    return [pole_from_prediction $c1 $c2 [sample_hz]]
}

# poles of y(n) = c1 y(n-1) + c2 y(n-2)
proc reference::pole_from_prediction {c1 c2 sample_hz} {
    variable pi
    if {$c2 >= 0} {
        error "the prediction has real poles (c2 = $c2), so there is no ringing"
    }
    set r [expr {sqrt(-$c2)}]
    set cosine [expr {$c1/(2*$r)}]
    if {abs($cosine) >= 1} {
        error "the prediction has real poles (c1 = $c1, c2 = $c2)"
    }
    set theta [expr {acos($cosine)}]
    return [expr {$sample_hz/(2*$pi)*sqrt($theta*$theta + log($r)**2)}]
}

# ----------------------------------------------------------------------------
# Coefficients with swing and gain scaling
# ----------------------------------------------------------------------------

# U = 2 sin(w0 T / 2) gives both integrators the same swing at the pole.
# J1 puts biquad 1's peak at 0 dB and J2 the cascade's peak at 0 dB.
proc reference::coefficients {channel} {
    variable poles
    variable pi
    if {![dict exists $poles $channel]} {
        error "no channel $channel"
    }
    set p [dict get $poles $channel]
    set result {}
    foreach stage {1 2} {
        set f0 [dict get $p f$stage]
        set U  [expr {2*sin($pi*$f0/[sample_hz])}]
        dict set result U$stage $U
        dict set result A$stage [expr {[dict get $p AU$stage]/$U}]
        dict set result F$stage [dict get $p F$stage]
    }
    set first 0.0
    set both  0.0
    for {set hz 20} {$hz < 5200} {incr hz} {
        set g1 [biquad_gain 1 [dict get $p F1] [dict get $p AU1] $hz]
        set g2 [biquad_gain 1 [dict get $p F2] [dict get $p AU2] $hz]
        if {$g1 > $first} {set first $g1}
        if {$g1*$g2 > $both} {set both [expr {$g1*$g2}]}
    }
    dict set result J1 [expr {1.0/$first}]
    dict set result J2 [expr {$first/$both}]
    return $result
}

# ----------------------------------------------------------------------------
# Time steps of one slot
# ----------------------------------------------------------------------------

# State {v1 v2 v3 v4}: ota a, ota b, ota c, ota d, differential volts.
# Biquad 2 sees ota b's output held from the slot's previous period.
proc reference::step {coefficients state input} {
    lassign $state v1 v2 v3 v4
    dict with coefficients {}
    set n4 [expr {($v4 + $A2*$v3 + $J2*$v2)/(1.0 + $F2)}]
    set n3 [expr {$v3 - $U2*$n4}]
    set n1 [expr {$v1 - $U1*$v2}]
    set n2 [expr {($v2 + $A1*$n1 + $J1*$input)/(1.0 + $F1)}]
    list $n1 $n2 $n3 $n4
}

# every state after each input sample, starting from state
proc reference::run {coefficients state inputs} {
    set states {}
    foreach input $inputs {
        set state [step $coefficients $state $input]
        lappend states $state
    }
    return $states
}

# input samples of slot k for a tone, taken at the end of p1 of its periods,
# where slot 0's period 0 ends p1 at time sampled_s
proc reference::tone_inputs {slot amplitude hz phase sampled_s first count} {
    variable pi
    variable master_hz
    variable slots
    set period [expr {1.0/$master_hz}]
    set inputs {}
    for {set n $first} {$n < $first + $count} {incr n} {
        set t [expr {$sampled_s + ($n*$slots + $slot)*$period}]
        lappend inputs [expr {$amplitude*sin(2*$pi*$hz*$t + $phase)}]
    }
    return $inputs
}
