package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::simulatetest {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable runs [dict create]

    # deck defaults the expectations use
    variable c_rest 905e-15
    variable dc 40e-15
    variable vr 0.6
    variable ci 150e-15
    variable ch 750e-15
    variable cc 3.75e-12
    variable cin 1.1e-12
    variable cp 2.214e-12
    variable ccomp 900e-15
}
if {$::simulatetest::root ni $auto_path} {
    lappend auto_path $::simulatetest::root
}
package require lodica

# One run per parameter set, in the default folder under a moved build folder
proc ::simulatetest::run {name params} {
    variable runs
    if {![dict exists $runs $name]} {
        set base [lodica::build tests simulate_$name]
        file delete -force $base
        set had [info exists ::env(LODICA_BUILD)]
        if {$had} {
            set old $::env(LODICA_BUILD)
        }
        set ::env(LODICA_BUILD) $base
        try {
            set result [lodica::ossa::simulate $params]
        } finally {
            if {$had} {
                set ::env(LODICA_BUILD) $old
            } else {
                unset ::env(LODICA_BUILD)
            }
        }
        if {![file exists [file join $base behav run ossa_behav.sp]]} {
            error "no deck in [file join $base behav run]"
        }
        dict set runs $name $result
    }
    return [dict get $runs $name]
}

# "label ok", or the label with both figures
proc ::simulatetest::compare {label value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return "$label ok"
    }
    return [format "%s %.6g vs %.6g (%+.2f %%)" $label $value $expected \
        [expr {100.0 * ($value / $expected - 1)}]]
}

# Canned deck output, {step value} pairs dropped or replaced by key
proc ::simulatetest::canned {steps {drop {}} {replace {}}} {
    set lines {"Note: No compatibility mode selected!" "phi2_n = -3.2e-01"}
    for {set n 1} {$n <= $steps} {incr n} {
        foreach key {phi2 held vacm} value {-0.32 -0.319 1.5E-09} {
            if {"$key $n" in $drop} continue
            if {[dict exists $replace "$key $n"]} {
                set value [dict get $replace "$key $n"]
            }
            lappend lines "$key $n $value"
        }
    }
    lappend lines "videal 0.32"
    return [join $lines \n]
}

# HAND CALCULATION
# The amplifier inverts, so a positive dc drives v(outp)-v(outn) to -videal.
test simulate-ideal {a settled, nearly ideal amplifier holds -2 dc vr / ci} -body {
    namespace upvar ::simulatetest dc dc vr vr ci ci
    set result [::simulatetest::run ideal {a0 1e6 gm 10e-3}]
    set videal [expr {2 * $dc * $vr / $ci}]
    set vacm [lmap value [dict get $result vacm] {expr {abs($value)}}]
    list [::simulatetest::compare videal [dict get $result videal] $videal 1e-6] \
        [::simulatetest::compare held(12) [lindex [dict get $result held] 11] -$videal 1e-3] \
        [expr {[tcl::mathfunc::max {*}$vacm] < 1e-3 ? "vacm ok" : "vacm [tcl::mathfunc::max {*}$vacm]"}]
} -result {{videal ok} {held(12) ok} {vacm ok}}

# OSSA RECURSION
test simulate-recursion {30 dB gain against the OSSA recursion with holding error} -body {
    namespace upvar ::simulatetest dc dc vr vr ci ci cc cc cin cin cp cp ccomp ccomp c_rest c_rest
    set a0 31.6
    set result [::simulatetest::run recursion [list a0 $a0 gm 10e-3]]

    set c_a [expr {$c_rest + $cp + $ccomp + $cc * $cin / ($cc + $cin)}]
    set k [expr {$cc / ($cc + $cin)}]
    set sigma [expr {($ci + $c_a) / ($ci * $k)}]
    set g [expr {$sigma / $a0}]
    set h [expr {$a0 / (1 + $a0)}]
    set ideal [expr {-2 * $dc * $vr / $ci}]
    set phi2 [list [expr {$ideal / (1 + $g)}]]
    set held {}
    for {set n 0} {$n < 12} {incr n} {
        lappend held [expr {$h * [lindex $phi2 $n]}]
        lappend phi2 [expr {($ideal + $g * [lindex $held $n]) / (1 + $g)}]
    }

    set verdicts {}
    foreach key {phi2 held} {
        foreach step {1 2 12} {
            lappend verdicts [::simulatetest::compare $key\($step\) \
                [lindex [dict get $result $key] $step-1] [lindex [set $key] $step-1] 0.01]
        }
    }
    return $verdicts
} -result {{phi2(1) ok} {phi2(2) ok} {phi2(12) ok} {held(1) ok} {held(2) ok} {held(12) ok}}

# In the hold phase CH shares the charge that CC and CIN kept on B from the
# previous hold, which h = a0/(1+a0) leaves out. This case carries it over.
test simulate-carry {30 dB gain against the recursion with the charge kept on B} -body {
    namespace upvar ::simulatetest dc dc vr vr ci ci ch ch cc cc cin cin cp cp ccomp ccomp c_rest c_rest
    set a0 31.6
    set result [::simulatetest::run recursion [list a0 $a0 gm 10e-3]]

    set c_a [expr {$c_rest + $cp + $ccomp + $cc * $cin / ($cc + $cin)}]
    set k [expr {$cc / ($cc + $cin)}]
    set g [expr {($ci + $c_a) / ($ci * $k) / $a0}]
    set c_b [expr {$cc + $cin}]
    set ideal [expr {-2 * $dc * $vr / $ci}]
    set phi2 {}
    set held {}
    set last 0.0
    for {set n 0} {$n < 12} {incr n} {
        lappend phi2 [expr {($ideal + $g * $last) / (1 + $g)}]
        set last [expr {($ch * [lindex $phi2 $n] + $c_b / $a0 * $last) / ($ch + ($c_b + $ch) / $a0)}]
        lappend held $last
    }

    set verdicts {}
    foreach key {phi2 held} {
        for {set step 1} {$step <= 12} {incr step} {
            set verdict [::simulatetest::compare $key\($step\) \
                [lindex [dict get $result $key] $step-1] [lindex [set $key] $step-1] 1e-3]
            if {![string match "* ok" $verdict]} {
                lappend verdicts $verdict
            }
        }
    }
    return $verdicts
} -result {}

# FAILURES
test simulate-unknown {an unknown parameter fails} -body {
    lodica::ossa::simulate {vdd 1.2} [lodica::build tests simulate_refused]
} -returnCodes error -match glob -result {lodica: unknown parameter 'vdd'*}

test simulate-negative {a negative capacitance fails} -body {
    lodica::ossa::simulate {ci -150e-15} [lodica::build tests simulate_refused]
} -returnCodes error -result {lodica: ci = -150e-15 must be positive}

test simulate-text {a value that is not a number fails} -body {
    lodica::ossa::simulate {gm 340u} [lodica::build tests simulate_refused]
} -returnCodes error -match glob -result {lodica: gm = '340u' is not a number*}

test simulate-parse {a whole canned output parses in step order} -body {
    set result [lodica::ossa::parse_behavioural [::simulatetest::canned 3] 3]
    list [dict get $result videal] [llength [dict get $result phi2]] [lindex [dict get $result held] 2] \
        [lindex [dict get $result vacm] 0]
} -result {0.32 3 -0.319 1.5E-09}

test simulate-missing {an output with one held line removed fails} -body {
    lodica::ossa::parse_behavioural [::simulatetest::canned 12 {{held 7}}] 12
} -returnCodes error -match glob -result {lodica: *11 held lines of 12 (step 7 is missing)}

test simulate-nan {an output with held 3 nan fails} -body {
    lodica::ossa::parse_behavioural [::simulatetest::canned 12 {} {{held 3} nan}] 12
} -returnCodes error -result {lodica: garbled line in the behavioural run: 'held 3 nan'}

test simulate-count {an output for fewer steps than asked fails} -body {
    lodica::ossa::parse_behavioural [::simulatetest::canned 11] 12
} -returnCodes error -match glob -result {lodica: *11 phi2 lines of 12 (step 12 is missing)}

test simulate-extra {an output for more steps than asked fails} -body {
    lodica::ossa::parse_behavioural [::simulatetest::canned 13] 12
} -returnCodes error -result {lodica: the behavioural run printed phi2 for step 13 of 12}

cleanupTests
