package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require lodica

namespace eval ::benchtest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}

# amp_ac around the linear stand-in, at tt
proc ::benchtest::run_deck {name body} {
    set dir [lodica::kit::run_folder [lodica::build tests bench_$name]]
    set fh [open [file join $dir deck.sp] w]
    puts $fh "$name\n[lodica::kit::libraries tt]\n.param vdd=1.2"
    puts $fh ".include [file join $::benchtest::cases amp_macro.spice]"
    puts $fh $body
    close $fh
    set out [lodica::kit::ngspice $dir deck.sp]
    set figures [dict create]
    foreach {-> key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $out] {
        dict set figures $key $value
    }
    return $figures
}

proc ::benchtest::bench_body {} {
    variable root
    set fh [open [file join $root benches amp_ac.sp]]
    set lines [lrange [split [read $fh] \n] 1 end]
    close $fh
    # nodesets inside the real cell name nets the stand-in does not have
    return [join [lsearch -all -inline -not -regexp $lines {^\.nodeset v\(x[a-z]+\.}] \n]
}

# Parameters and bench blocks of amp_ac with the reference loops
proc ::benchtest::reference_body {} {
    variable root
    variable cases
    set fh [open [file join $root benches amp_ac.sp]]
    set text [read $fh]
    close $fh
    set shared [join [regexp -all -inline -line {^\.param .*$} $text] \n]
    foreach block [regexp -all -inline {\n\.subckt (?:cm_servo|b_bias|hold_net|convert_net)[^\n]*\n.*?\n\.ends} $text] {
        append shared $block \n
    }
    set fh [open [file join $cases loop_reference.sp]]
    append shared "\n.param cin_replica=300f\n" [read $fh]
    close $fh
    return $shared
}

test bench-1 {open-loop gain against 2 gm Ro of the stand-in} -body {
    set bench [::benchtest::run_deck bench [::benchtest::bench_body]]
    # 2 x 400 uS x 1 Mohm = 800, 58.06 dB
    expr {abs([dict get $bench a0_db] - 20 * log10(800)) < 0.05}
} -result 1

test bench-2 {input capacitance against the stand-in's 300 fF} -body {
    set bench [::benchtest::run_deck bench [::benchtest::bench_body]]
    list [expr {abs([dict get $bench cin_ff] - 300) < 3}] [expr {abs([dict get $bench cin_hf_ff] - 300) < 3}]
} -result {1 1}

test bench-3 {loop margins against a loop broken on a replica load} -body {
    set bench [::benchtest::run_deck bench [::benchtest::bench_body]]
    set reference [::benchtest::run_deck reference [::benchtest::reference_body]]
    list \
        [expr {abs([dict get $bench pm_hold_deg] - [dict get $reference ref_pm_hold]) < 1}] \
        [expr {abs([dict get $bench pm_convert_deg] - [dict get $reference ref_pm_convert]) < 1}] \
        [expr {abs([dict get $bench ugf_hold_mhz] / [dict get $reference ref_ugf_hold] - 1) < 0.02}] \
        [expr {abs([dict get $bench ugf_convert_mhz] / [dict get $reference ref_ugf_convert] - 1) < 0.02}]
} -result {1 1 1 1}

cleanupTests
