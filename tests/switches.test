package require tcltest 2
namespace import -force ::tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require lodica

namespace eval ::switchtest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable design [lodica::size::read_design [file join $root designs ossa.tcl]]
    variable unit {model cap_cmim w 5.72 l 5.72}
    variable net [dict create CHP [dict merge $unit {m 10}] CIP [dict merge $unit {m 3}]]
}

proc ::switchtest::near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return 1
    }
    return "$value is not within $tolerance of $expected"
}

# Design with the one switch ENTRY, named probe
proc ::switchtest::one {entry} {
    variable design
    set changed $design
    dict set changed switches list [dict create probe $entry]
    return $changed
}

# Probe of TYPE at LEVEL on CHP whose width before the limits is W um, by the
# per-um rule alone, before any widening
proc ::switchtest::sized {type level w} {
    variable design
    set c [expr {10 * [lodica::size::unit_value slow_cold 5.72 5.72]}]
    set figures [dict get [lodica::switches::measure slow_cold [list [list $type $level]]] [list $type $level]]
    set tau [expr {[dict get $figures ohm_um] / $w * $c}]
    set entry [dict create type $type level $level c $c tau $tau]
    return [lodica::switches::Sized $entry $figures 1.0 [lodica::switches::Least [dict get $design switches]] 1.08 2]
}

# ENTRIES
test switches-missing-key {an entry without tau fails and names the entry} -body {
    lodica::switches::size [::switchtest::one {type n level 0 caps CHP fixed 0}] $::switchtest::net slow_cold
} -returnCodes error -result {lodica: switch probe has no tau}

test switches-unknown-type {an entry of an unknown type fails} -body {
    lodica::switches::size [::switchtest::one {type p level 0 caps CHP fixed 0 tau 10e-9}] $::switchtest::net slow_cold
} -returnCodes error -match glob -result {lodica: switch probe has the unknown type 'p'*}

test switches-unknown-cap {a capacitor the network's sizes do not hold fails} -body {
    lodica::switches::size [::switchtest::one {type n level 0 caps {CHP CXP} fixed 0 tau 10e-9}] $::switchtest::net slow_cold
} -returnCodes error -result {lodica: switch probe drives CXP, which the network's sizes do not hold}

test switches-garbled-tau {a garbled tau among the design's switches fails and names its switch} -body {
    set changed $::switchtest::design
    dict set changed switches list b_hold tau 4ns
    lodica::switches::size $changed [lodica::size::read [lodica::build lodica ossa.sizes]] slow_cold
} -returnCodes error -result {lodica: switch b_hold: tau must be a positive time in s, got '4ns'}

test switches-zero-tau {a tau of zero fails} -body {
    lodica::switches::size [::switchtest::one {type n level 0 caps CHP fixed 0 tau 0}] $::switchtest::net slow_cold
} -returnCodes error -match glob -result {lodica: switch probe: tau must be a positive time*}

# WIDTHS
test switches-least-binds {a tau just long enough for 0.297 um keeps the least 0.3 um} -body {
    dict filter [::switchtest::sized n 0 0.297] key w ng
} -result {w 0.3 ng 1}

test switches-least-short {a tau just short of the least width's gives 0.303 um, rounded up} -body {
    dict filter [::switchtest::sized n 0 0.303] key w ng
} -result {w 0.31 ng 1}

# WIDENING
# At 0.3 um the n switch at 0.15 V is slower than its per-um figure says, so a
# tau met by the rule at 0.29 um is met only after widening
test switches-widen-1 {a switch slower than its tau at the rule's width is widened until it meets it} -body {
    set c [expr {10 * [lodica::size::unit_value slow_cold 5.72 5.72]}]
    set ohm_um [dict get [lodica::switches::measure slow_cold {{n 0.15}}] {n 0.15} ohm_um]
    set entry [dict create type n level 0.15 caps CHP fixed 0 tau [expr {$ohm_um / 0.29 * $c}]]
    set probe [dict get [lodica::switches::size [::switchtest::one $entry] $::switchtest::net slow_cold] probe]
    list [expr {[dict get $probe w] > 0.3}] [dict get $probe slow] [expr {[dict get $probe achieved] <= [dict get $probe tau]}]
} -result {1 0 1}

test switches-widen-2 {with no widening allowed the slow switch is reported slow} -setup {
    set saved $lodica::switches::widenings
    set lodica::switches::widenings 0
} -body {
    set c [expr {10 * [lodica::size::unit_value slow_cold 5.72 5.72]}]
    set ohm_um [dict get [lodica::switches::measure slow_cold {{n 0.15}}] {n 0.15} ohm_um]
    set entry [dict create type n level 0.15 caps CHP fixed 0 tau [expr {$ohm_um / 0.29 * $c}]]
    set probe [dict get [lodica::switches::size [::switchtest::one $entry] $::switchtest::net slow_cold] probe]
    list [dict get $probe w] [dict get $probe slow]
} -cleanup {
    set lodica::switches::widenings $saved
} -result {0.3 1}

test switches-rounding {1.231 um rounds up to 1.24 um} -body {
    dict filter [::switchtest::sized n 0 1.231] key w ng
} -result {w 1.24 ng 1}

test switches-finger-one {4.999 um rounds up to one finger of 5 um} -body {
    dict filter [::switchtest::sized n 0 4.999] key w ng
} -result {w 5.0 ng 1}

test switches-finger-two {5.001 um takes two fingers of 2.51 um} -body {
    dict filter [::switchtest::sized n 0 5.001] key w ng
} -result {w 5.02 ng 2}

test switches-tg-twice {a TG's PMOS is twice its NMOS} -body {
    set entry [::switchtest::sized tg 0.6 5.001]
    list [dict get $entry w] [dict get $entry ng] [dict get $entry p_w] [dict get $entry p_ng]
} -result {5.02 2 10.04 4}

test switches-tg-least {a TG at the least NMOS width has its PMOS at the least PMOS width} -body {
    dict filter [::switchtest::sized tg 0.6 0.2] key w ng p_w p_ng
} -result {w 0.3 ng 1 p_w 0.6 p_ng 1}

test switches-twice-grid {twice an NMOS the 10 nm grid cannot split in three keeps the ratio in four fingers} -body {
    list [lodica::switches::Twice 6.62 2 0.6 5.0] [lodica::switches::Twice 0.2 1 0.6 5.0]
} -result {{w 13.24 ng 4} {w 0.6 ng 1}}

# ON-RESISTANCE AGAINST A SECOND SIMULATION
# The 1 um switch at 0 V into 1 pF in an AC run: the pole gives R, the
# switch's own 2 fF or so left in
test switches-ron-pole {n at 0 V, slow_cold: ohm um within 5 % of the pole into 1 pF} -body {
    set dir [lodica::kit::run_folder [lodica::build tests switch_pole]]
    set vdd [dict get [lodica::kit::corner slow_cold] vdd]
    set fh [open [file join $dir pole.sp] w]
    puts $fh "n switch into 1 pF\n[lodica::kit::libraries slow_cold]"
    puts $fh "Vdd vdd 0 $vdd\nVin a 0 dc 0 ac 1\nXn a vdd b 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1\nCload b 0 1p"
    puts $fh ".control\nac dec 400 1e6 1e10\nmeas ac pole when vdb(b)=-3.0103\necho \"pole \$&pole\"\n.endc\n.end"
    close $fh
    set out [lodica::kit::ngspice $dir pole.sp]
    if {![regexp -line {^pole (\S+)$} $out -> pole] || ![string is double -strict $pole]} {
        error "no pole in the run (see $dir)"
    }
    set simulated [expr {1.0 / (2 * acos(-1) * $pole * 1e-12)}]
    set ohm_um [dict get [lodica::switches::measure slow_cold {{n 0}}] {n 0} ohm_um]
    ::switchtest::near [expr {$ohm_um / $simulated}] 1.0 0.05
} -result 1

# INJECTION
# pd_clamp, worked figure at slow_cold: W 0.3 um, L 0.13 um, Cox 6.61 fF/um2 (PSP's
# COX over the drawn area), VGS - VTH = 1.08 - 0 - 0.529 = 0.551 V; half of
# 0.3 x 0.13 x 6.61 x 0.551 = 0.1420 fC is 0.0710 fC of electrons, on CHP of
# 10 units of 54.89 fF = 548.9 fF: -0.1294 mV
test switches-injection {pd_clamp's step at slow_cold against a worked figure} -body {
    set net [lodica::size::read [lodica::build lodica ossa.sizes]]
    dict set net CHP m 10
    set sized [lodica::switches::size $::switchtest::design $net slow_cold]
    ::switchtest::near [dict get $sized pd_clamp step] -0.1294 0.0013
} -result 1

test switches-budget {a budget of 0.05 mV flags the switches whose step exceeds it} -body {
    set changed $::switchtest::design
    dict set changed switches injection_mv 0.05
    set sized [lodica::switches::size $changed [lodica::size::read [lodica::build lodica ossa.sizes]] slow_cold]
    set flagged [dict keys [dict filter $sized script {name entry} {dict get $entry over}]]
    set stepped [dict keys [dict filter $sized script {name entry} {expr {abs([dict get $entry step]) > 0.05}}]]
    list [expr {$flagged eq $stepped}] [expr {[llength $flagged] > 0}] \
        [llength [lsearch -all -glob [lodica::switches::report $sized] "over the 0.05 mV injection budget: *"]]
} -result {1 1 1}

# REPORT
test switches-report {the report has a row for each switch of the design and every TG twice its NMOS} -body {
    set sized [lodica::switches::size $::switchtest::design [lodica::size::read [lodica::build lodica ossa.sizes]] slow_cold]
    set lines [lodica::switches::report $sized]
    set rows [lsearch -all -regexp $lines {^[a-z_]+\s+(n|tg)\s}]
    set ratios {}
    dict for {name entry} $sized {
        if {[dict get $entry type] eq "tg"} {
            lappend ratios [expr {[dict get $entry p_w] / [dict get $entry w]}]
        }
    }
    list [llength $rows] [lsort -unique $ratios]
} -result {11 2.0}

cleanupTests
