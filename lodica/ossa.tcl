namespace eval lodica::ossa {
    variable pi 3.14159265358979
    variable holding_margin 10.0   ;# "much larger" for CH against CC/A0
    variable cc_ratio 8.0          ;# CC against the input capacitance, section V A
}

# Equations are those of the reference on OSSA readout for MEMS differential
# capacitive sensors; each proc names its section and equation. Capacitances
# are in F, voltages in V, gm in S and gains in V/V.

# CHECKS

proc lodica::ossa::Capacitance {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "lodica: $name must be a positive capacitance in F, got '$value'"
    }
    return [expr {double($value)}]
}

proc lodica::ossa::Positive {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "lodica: $name must be positive, got '$value'"
    }
    return [expr {double($value)}]
}

proc lodica::ossa::Number {name value} {
    if {![string is double -strict $value]} {
        error "lodica: $name must be a number, got '$value'"
    }
    return [expr {double($value)}]
}

proc lodica::ossa::Steps {value} {
    if {![string is integer -strict $value] || $value < 0} {
        error "lodica: the step count must be a whole number from 0, got '$value'"
    }
    return $value
}

# Value of KEY in the dict ARGS, checked as a capacitance
proc lodica::ossa::Key {values key {kind Capacitance}} {
    if {![dict exists $values $key]} {
        error "lodica: no '$key' among [lsort [dict keys $values]]"
    }
    return [$kind $key [dict get $values $key]]
}

# SECTION II

# Deterioration factor, eq. 8
proc lodica::ossa::sigma_d {c0 ci} {
    return [expr {2.0 * [Capacitance C0 $c0] / [Capacitance Ci $ci]}]
}

# Output of the plain readout with finite gain, eq. 8 and 9
proc lodica::ossa::output_eq8 {videal a0 sigma} {
    set videal [Number Videal $videal]
    set a0 [Positive A0 $a0]
    set sigma [Positive sigma_d $sigma]
    return [expr {$videal / (1.0 + $sigma / $a0)}]
}

# SECTION III

# Output after N further steps, eq. 14. N = 0 is the first conversion (eq. 9).
proc lodica::ossa::output_eq14 {videal a0 sigma n} {
    set videal [Number Videal $videal]
    set a0 [Positive A0 $a0]
    set sigma [Positive sigma_d $sigma]
    set n [Steps $n]
    return [expr {$videal * (1.0 - pow(1.0 / (1.0 + $a0 / $sigma), $n + 1))}]
}

# Outputs of steps 0 to N by iterating eq. 9, then eq. 11 to 13
proc lodica::ossa::iterate_eq11 {videal a0 sigma n} {
    set videal [Number Videal $videal]
    set a0 [Positive A0 $a0]
    set sigma [Positive sigma_d $sigma]
    set n [Steps $n]
    set g [expr {$sigma / $a0}]
    set vo [output_eq8 $videal $a0 $sigma]
    set outputs [list $vo]
    for {set k 1} {$k <= $n} {incr k} {
        # Vo(k) = Videal - g (Vo(k) - Vo(k-1)), solved for Vo(k)
        set vo [expr {($videal + $g * $vo) / (1.0 + $g)}]
        lappend outputs $vo
    }
    return $outputs
}

# SECTION IV A, HOLDING ERROR

# Output held in phi1 after a phi2 output VO that rose by DVO, eq. 19
proc lodica::ossa::held_eq19 {vo dvo a0 ch cc} {
    set vo [Number Vo $vo]
    set dvo [Number dVo $dvo]
    set a0 [Positive A0 $a0]
    set ch [Capacitance CH $ch]
    set cc [Capacitance CC $cc]
    if {$vo == 0} {
        return 0.0
    }
    return [expr {($ch + $cc / $a0 * (1.0 - $dvo / $vo)) / ($ch * (1.0 + 1.0 / $a0) + $cc / $a0) * $vo}]
}

# Holding error, eq. 20, with its two limits, eq. 21 and 22
proc lodica::ossa::holding_error_eq20 {vo dvo a0 ch cc} {
    return [expr {[Number Vo $vo] - [held_eq19 $vo $dvo $a0 $ch $cc]}]
}

proc lodica::ossa::holding_error_eq21 {dvo} {
    return [Number dVo $dvo]
}

proc lodica::ossa::holding_error_eq22 {vo a0} {
    return [expr {[Number Vo $vo] / ([Positive A0 $a0] + 1.0)}]
}

# The condition of eq. 22, CH much larger than CC/A0, taken as a factor of
# holding_margin. Returns {ok 0|1 ratio CH/(CC/A0) note TEXT}.
proc lodica::ossa::holding_condition {ch cc a0} {
    variable holding_margin
    set ratio [expr {[Capacitance CH $ch] * [Positive A0 $a0] / [Capacitance CC $cc]}]
    set ok [expr {$ratio >= $holding_margin}]
    set note ""
    if {!$ok} {
        set note [format "CH is %.3g times CC/A0, not %g times: eq. 22 does not hold and the holding error tends to the increment (eq. 21)" \
            $ratio $holding_margin]
    }
    return [dict create ok $ok ratio $ratio note $note]
}

# Output of step N with the holding error, eq. 24, and its limit, eq. 25.
# Given CH and CC, the result also carries the holding condition.
proc lodica::ossa::output_eq24 {videal a0 sigma n args} {
    set videal [Number Videal $videal]
    set a0 [Positive A0 $a0]
    set sigma [Positive sigma_d $sigma]
    set n [Steps $n]
    set base [expr {1.0 / (1.0 + $a0 / $sigma) * $a0 / (1.0 + $a0)}]
    set value [expr {$videal * (1.0 - pow($base, $n + 1)) / (1.0 + $sigma / ($a0 * (1.0 + $a0)))}]
    return [Conditioned $value $a0 $args]
}

proc lodica::ossa::limit_eq25 {videal a0 sigma args} {
    set videal [Number Videal $videal]
    set a0 [Positive A0 $a0]
    set sigma [Positive sigma_d $sigma]
    set value [expr {$videal / (1.0 + $sigma / ($a0 * (1.0 + $a0)))}]
    return [Conditioned $value $a0 $args]
}

proc lodica::ossa::Conditioned {value a0 options} {
    set result [dict create value $value ok 1 note ""]
    if {[llength $options] == 0} {
        return $result
    }
    if {[llength $options] % 2 || ![dict exists $options -ch] || ![dict exists $options -cc]
            || [dict size $options] != 2} {
        error "lodica: the holding condition needs both -ch and -cc, got '$options'"
    }
    set condition [holding_condition [dict get $options -ch] [dict get $options -cc] $a0]
    return [dict merge $result [dict remove $condition ratio]]
}

# SECTION IV B, RECOVERY DEGRADATION

# Recovery step with C2 on the output in phi2, eq. 26, and without, eq. 27
proc lodica::ossa::recovery_eq26 {vo ci c1 c2 ch} {
    set ci [Capacitance Ci $ci]
    set c2 [Capacitance C2 $c2]
    set rest [expr {[Capacitance C1 $c1] + [Capacitance CH $ch]}]
    return [expr {($ci + $c2) / ($ci + $c2 + $rest) * [Number Vo $vo]}]
}

proc lodica::ossa::recovery_eq27 {vo ci c1 ch} {
    set ci [Capacitance Ci $ci]
    set rest [expr {[Capacitance C1 $c1] + [Capacitance CH $ch]}]
    return [expr {$ci / ($ci + $rest) * [Number Vo $vo]}]
}

# SECTION IV C, INCREMENT DEGRADATION

# Input capacitance with the fold node's Miller gain, which the CC rule and
# the feedback factor use in place of Cgs + gm Rout Cgd
proc lodica::ossa::input_capacitance {cgg cgd gm_in gm_cas} {
    set cgg [Capacitance Cgg $cgg]
    set cgd [Capacitance Cgd $cgd]
    set gain [expr {[Positive gm_in $gm_in] / [Positive gm_cas $gm_cas]}]
    return [expr {$cgg + (1.0 + $gain) * $cgd}]
}

# Effective gain, eq. 28
proc lodica::ossa::aeff_eq28 {a0 cc cin} {
    set cc [Capacitance CC $cc]
    return [expr {$cc / ([Capacitance Cin $cin] + $cc) * [Positive A0 $a0]}]
}

# CC at least cc_ratio times the input capacitance. Returns {ok ratio note}.
proc lodica::ossa::cc_rule {cc cin} {
    variable cc_ratio
    set ratio [expr {[Capacitance CC $cc] / [Capacitance Cin $cin]}]
    set ok [expr {$ratio >= $cc_ratio}]
    set note ""
    if {!$ok} {
        set note [format "CC is %.3g times the input capacitance, under %g: Aeff is %.3g of A0" \
            $ratio $cc_ratio [expr {$ratio / (1.0 + $ratio)}]]
    }
    return [dict create ok $ok ratio $ratio note $note]
}

# SECTION IV D, PHASE-2 BANDWIDTH

# Feedback factor, eq. 30, with Cin for Cgs + gm Rout Cgd
proc lodica::ossa::beta_eq30 {cc ci cin c0} {
    set cc [Capacitance CC $cc]
    set ci [Capacitance Ci $ci]
    set cin [Capacitance Cin $cin]
    set c0 [Capacitance C0 $c0]
    return [expr {$cc * $ci / ($cc * $ci + $cin * ($cc + $ci) + 2.0 * $c0 * ($cc + $cin))}]
}

# -3 dB bandwidth, eq. 33, and its form for CC >> Cgs + Cgd, eq. 34
proc lodica::ossa::bandwidth_eq33 {gm ch cgs cgd cc ci sigma} {
    variable pi
    set gm [Positive gm $gm]
    set ch [Capacitance CH $ch]
    set cgs [Capacitance Cgs $cgs]
    set cgd [Capacitance Cgd $cgd]
    set cc [Capacitance CC $cc]
    set ci [Capacitance Ci $ci]
    set sigma [Positive sigma_d $sigma]
    set parasitic [expr {($cgs + $cgd) / $cc}]
    return [expr {$gm / (2 * $pi * $ch) / (1.0 + $parasitic * (1.0 + $ci / $cc) + $sigma * (1.0 + $parasitic))}]
}

proc lodica::ossa::bandwidth_eq34 {gm ch sigma} {
    variable pi
    return [expr {[Positive gm $gm] / (2 * $pi * [Capacitance CH $ch]) / (1.0 + [Positive sigma_d $sigma])}]
}

# Eq. 34 with the feedback factor of one side. With C0 taken per side, as the
# published figure of 41.6 takes it, the side's factor is Ci/(Ci + C0), which
# is 1/(1 + sigma_d/2) and not 1/(1 + sigma_d).
proc lodica::ossa::bandwidth_side {gm ch sigma} {
    variable pi
    return [expr {[Positive gm $gm] / (2 * $pi * [Capacitance CH $ch]) / (1.0 + [Positive sigma_d $sigma] / 2.0)}]
}

# SECTION IV E, CMFB CHARGE INJECTION

# Held output after C2 shares the charge of CH, eq. 35 as printed; the loss
# is the remainder, C2/(C1 + C2 + CH) of the output
proc lodica::ossa::cmfb_eq35 {vo c1 c2 ch} {
    set c1 [Capacitance C1 $c1]
    set c2 [Capacitance C2 $c2]
    set ch [Capacitance CH $ch]
    return [expr {($c1 + $ch) / ($c2 + $c1 + $ch) * [Number Vo $vo]}]
}

proc lodica::ossa::cmfb_loss {vo c1 c2 ch} {
    return [expr {[Number Vo $vo] - [cmfb_eq35 $vo $c1 $c2 $ch]}]
}

# THE CIRCUIT'S OWN RECURSION

# Charge balance of one side of the converter with an inverting amplifier of
# gain A0 and input capacitance Cin. NET holds ci, ca (A node to driven or
# grounded plates: sensor rest capacitance, pad and ESD, Ccomp), cc, cin, ch.
# Returns the noise gain 1/beta, k = CC/(CC + Cin) and g = 1/(beta k A0).
proc lodica::ossa::loop {net a0} {
    set ci [Key $net ci]
    set ca [Key $net ca]
    set cc [Key $net cc]
    set cin [Key $net cin]
    set a0 [Positive A0 $a0]
    set k [expr {$cc / ($cc + $cin)}]
    set noise_gain [expr {($ci + $ca + $cc * (1.0 - $k)) / $ci}]
    return [dict create noise_gain $noise_gain k $k g [expr {$noise_gain / ($k * $a0)}]]
}

# One step from the held output HELD: phi2 from the A node's charge,
# Vo2 = (Videal + g Vh) / (1 + g), then phi1 from eq. 18 with Cin on B and the
# A level that phi2 left, which is eq. 19 when Cin = 0. Returns {Vo2 Vh}.
proc lodica::ossa::Step {net loop a0 videal held} {
    set cc [dict get $net cc]
    set cin [dict get $net cin]
    set ch [dict get $net ch]
    set g [dict get $loop g]
    set vo [expr {($videal + $g * $held) / (1.0 + $g)}]
    set va [expr {-($vo - $held) / ([dict get $loop k] * $a0)}]
    set held [expr {($vo * ($ch + ($cc + $cin) / $a0) + $cc * $va)
        / ($ch * (1.0 + 1.0 / $a0) + ($cc + $cin) / $a0)}]
    return [list $vo $held]
}

# Phi2 and held outputs of steps 1 to N from rest
proc lodica::ossa::steps {net a0 videal n} {
    set videal [Number Videal $videal]
    set n [Steps $n]
    set a0 [Positive A0 $a0]
    Key $net ch
    set loop [loop $net $a0]
    set held 0.0
    set phi2 {}
    set holds {}
    for {set step 1} {$step <= $n} {incr step} {
        lassign [Step $net $loop $a0 $videal $held] vo held
        lappend phi2 $vo
        lappend holds $held
    }
    return [dict create phi2 $phi2 held $holds]
}

# Settled held output of the recursion, as a share of Videal
proc lodica::ossa::settled {net a0} {
    set a0 [Positive A0 $a0]
    Key $net ch
    set loop [loop $net $a0]
    set held 0.0
    for {set count 0} {$count < 10000} {incr count} {
        lassign [Step $net $loop $a0 1.0 $held] vo next
        if {abs($next - $held) < 1e-13} {
            return $next
        }
        set held $next
    }
    error "lodica: the recursion did not settle in 10000 steps (A0 $a0)"
}
