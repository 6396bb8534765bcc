#!/usr/bin/env tclsh
# Prints the comparison tables of doc/ossa_analysis.rst: the behavioural bench
# (benches/ossa_behav.sp) against the published equations and LODICA's own
# recursion, then the phase-2 settling and one prediction point.
# Run from the project root after `make`: tclsh benches/ossa_study.tcl
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require lodica

set c_rest 905e-15
set ci 150e-15
set ccomp 900e-15
set videal [expr {2 * 40e-15 * 0.6 / $ci}]

# NETWORK OF THE SIZE DICTIONARY AT TT
set design [lodica::size::read_design [file join $lodica::root designs ossa.tcl]]
set amp_sizes [lodica::size::read [lodica::build lodica ossa_amp.sizes]]
set net_sizes [lodica::size::read [lodica::build lodica ossa.sizes]]
set point [lodica::size::operating tt $design $amp_sizes]
set unit [lodica::size::unit_value tt [dict get $design unit w] [dict get $design unit l]]
set ch [expr {[dict get $net_sizes CHP m] * $unit}]
set cc [expr {[dict get $net_sizes CCP m] * $unit}]
set c1 [expr {[dict get $amp_sizes C1 m] * $unit}]
set cin [dict get $point cin]
set bench [dict create ci $ci ch $ch cc $cc ccomp $ccomp c1 $c1 cin $cin cload 200e-15]

proc error_of {value} {
    return [expr {1.0 - abs($value) / $::videal}]
}

proc ratio {model simulated} {
    if {abs($simulated) < 1e-9} {
        return "--"
    }
    return [format %.3g [expr {$model / $simulated}]]
}

proc table {header rows} {
    puts [lodica::table $header $rows]
}

# STATIC COMPARISON, settled amplifier (gm 10 mS)
set phi2_rows {}
set held_rows {}
foreach db {20 30 40 50} {
    set a0 [expr {pow(10.0, $db / 20.0)}]
    foreach cp {0.5e-12 2.214e-12 4e-12} {
        set run [lodica::ossa::simulate [dict merge $bench [list a0 $a0 cp $cp gm 0.01]] \
            [lodica::build behav study]]
        set sigma [lodica::ossa::sigma_d [expr {$c_rest + $cp}] $ci]
        set net [dict create ci $ci ca [expr {$c_rest + $cp + $ccomp}] cc $cc cin $cin ch $ch]
        set loop [lodica::ossa::loop $net $a0]
        set circuit [expr {[dict get $loop noise_gain] / [dict get $loop k]}]
        set own [lodica::ossa::steps $net $a0 $videal 12]
        set h [expr {$a0 / (1.0 + $a0)}]

        set cells [list $db [format %.3g [expr {$cp * 1e12}]]]
        set held_cells $cells
        foreach n {1 2 12} {
            set index [expr {$n - 1}]
            set simulated [error_of [lindex [dict get $run phi2] $index]]
            set held [error_of [lindex [dict get $run held] $index]]
            set eq14 [error_of [lodica::ossa::output_eq14 $videal $a0 $sigma $index]]
            set eq24 [dict get [lodica::ossa::output_eq24 $videal $a0 $sigma $index] value]
            set eq24c [dict get [lodica::ossa::output_eq24 $videal $a0 $circuit $index] value]
            set lodica [lindex [dict get $own phi2] $index]
            if {$n != 2} {
                lappend cells [format %.3g [expr {100 * $simulated}]] [ratio $eq14 $simulated] \
                    [ratio [error_of $eq24] $simulated] [ratio [error_of $eq24c] $simulated] \
                    [ratio [error_of $lodica] $simulated]
            }
            lappend held_cells [format %.3g [expr {100 * $held}]] \
                [ratio [error_of [expr {$h * $eq24}]] $held] \
                [ratio [error_of [expr {$h * $eq24c}]] $held] \
                [ratio [error_of [lindex [dict get $own held] $index]] $held]
        }
        lappend phi2_rows $cells
        lappend held_rows $held_cells
    }
}
puts "Phase-2 output, gain error in % and model over simulation\n"
table {A0/dB Cp/pF sim(1) eq14 eq24 eq24c own sim(12) eq14 eq24 eq24c own} $phi2_rows
puts "Held output, gain error in % and model over simulation\n"
table {A0/dB Cp/pF sim(1) eq24 eq24c own sim(2) eq24 eq24c own sim(12) eq24 eq24c own} $held_rows

# PHASE-2 SETTLING at the tt point: the residue at the end of phase 2 for two
# phase lengths, 295 and 195 ns, gives the time constant, tau = 100 ns /
# ln(e1 / e2). The phases are shortened because the deck prints six digits.
set a0 [dict get $point a0]
set gm [dict get $point gm_in]
set rows {}
foreach cp {0.5e-12 2.214e-12 4e-12} {
    set settled [lodica::ossa::simulate [dict merge $bench [list a0 $a0 cp $cp gm 0.01 cload 1e-18]] \
        [lodica::build behav study]]
    set final [lindex [dict get $settled phi2] end]
    set residues {}
    foreach gap {205e-9 305e-9} {
        set run [lodica::ossa::simulate [dict merge $bench [list a0 $a0 cp $cp gm $gm cload 1e-18 gap $gap]] \
            [lodica::build behav study]]
        lappend residues [expr {abs([lindex [dict get $run phi2] end] - $final)}]
    }
    lassign $residues early late
    set measured [expr {100e-9 / log($late / $early)}]
    set step [expr {$early * exp(295e-9 / $measured) / abs($final)}]
    set sigma [lodica::ossa::sigma_d [expr {$c_rest + $cp}] $ci]
    set pi 3.14159265358979
    set eq34 [expr {1.0 / (2 * $pi * [lodica::ossa::bandwidth_eq34 $gm $ch $sigma])}]
    set side [expr {1.0 / (2 * $pi * [lodica::ossa::bandwidth_side $gm $ch $sigma])}]
    set figures [lodica::size::corner_figures tt $design $amp_sizes $net_sizes -cp $cp -point $point]
    lappend rows [list [format %.3g [expr {$cp * 1e12}]] [format %.1f [expr {$measured * 1e9}]] \
        [format %.1f [expr {$eq34 * 1e9}]] [format %.1f [expr {$side * 1e9}]] \
        [format %.1f [expr {[dict get $figures tau] * 1e9}]] \
        [format %.1f [expr {$step * 100}]] \
        [format %.1f [expr {[lodica::ossa::recovery_eq27 100 $ci $c1 $ch]}]] \
        [format %.1f [expr {[dict get $figures step] * 100}]]]
}
puts [format "Phase-2 time constant in ns and recovery step in %%, A0 %.1f and gm %.1f uS from the tt tables\n" $a0 [expr {$gm * 1e6}]]
table {Cp/pF tau(sim) tau(eq34) tau(side) tau(LODICA) step(sim) step(eq27) step(LODICA)} $rows

# PREDICTION POINT: tt, nominal parasitic, the amplifier of the tt tables
set cp [lodica::size::nominal_parasitic [lodica::size::spec_params tt]]
set run [lodica::ossa::simulate [dict merge $bench [list a0 $a0 cp $cp gm $gm cload 1e-18 steps 12]] \
    [lodica::build behav study]]
set simulated [error_of [lindex [dict get $run held] end]]
set figures [lodica::size::corner_figures tt $design $amp_sizes $net_sizes -cp $cp -point $point]
puts [format "Prediction at tt: predicted %.4f %%, behavioural %.4f %%, ratio %.3f" \
    [expr {100 * [dict get $figures total]}] [expr {100 * $simulated}] \
    [expr {[dict get $figures total] / $simulated}]]
