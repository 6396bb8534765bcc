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

# SENSOR OF THE TRANSFER BENCH
# The sensor block and the .option line of benches/transfer.sp, with PM on a
# 1 V ramp over 100 ns and each stator held at 0 V by a source whose current
# is read. PLANT, if given, is a string map applied to a copy of the bench.
proc ::benchtest::sensor {{plant {}}} {
    variable root
    set fh [open [file join $root benches transfer.sp]]
    set text [read $fh]
    close $fh
    if {$plant ne ""} {
        set planted [string map $plant $text]
        if {$planted eq $text} {
            error "benchtest: the planted patch matched nothing"
        }
        set text $planted
    }
    if {![regexp {\n\* SENSOR[^\n]*\n(.*?)\n\* PAD} $text -> sensor]} {
        error "benchtest: no SENSOR block in benches/transfer.sp"
    }
    if {![regexp -line {^\.option cshunt.*$} $text options]} {
        error "benchtest: no .option cshunt line in benches/transfer.sp"
    }
    set body [join [list \
        ".param c_rest=905f dc_full=40f t1=20.3u seg=9u dcv=40" \
        "Vpm pm 0 PWL(0 0 100n 0 200n 1)" \
        "Vinp inp 0 0" "Vinn inn 0 0" $sensor $options \
        ".control" "tran 1n 250n" \
        "meas tran ip find i(vinp) at=150n" "meas tran in find i(vinn) at=150n" \
        {echo "cp_ff = $&ip"} {echo "cn_ff = $&in"} ".endc" ".end"] \n]
    set dir [lodica::kit::run_folder [lodica::build tests bench_sensor]]
    set fh [open [file join $dir deck.sp] w]
    puts $fh "transfer bench sensor\n$body"
    close $fh
    set out [lodica::kit::ngspice $dir deck.sp]
    set figures [dict create]
    foreach key {cp_ff cn_ff} {
        if {![regexp -line "^$key = (-?\[0-9.\]+(?:\[eE\]\[-+\]?\[0-9\]+)?)\$" $out -> value]} {
            error "benchtest: the sensor deck printed no $key"
        }
        # PM's ramp of 1e7 V/s pushes I = C 1e7 through the sensor into the
        # stator's source
        dict set figures $key [expr {$value / 1e7 * 1e15}]
    }
    return $figures
}

test bench-sensor-1 {the sensor of the transfer bench is 905 + 40 and 905 - 40 fF} -body {
    set c [::benchtest::sensor]
    list [format %.2f [dict get $c cp_ff]] [format %.2f [dict get $c cn_ff]]
} -result {945.00 865.00}

# Deliberate test bug: the copy's current read on its driven side, where the
# node shunt of .option cshunt adds 20 fF to the 1 pF copy
test bench-sensor-2 {reading the copy on its driven side makes dC 2 % large} -body {
    set c [::benchtest::sensor {"Ccp cp cpc 1p\nVcp cpc 0 0" "Vcp cp cpc 0\nCcp cpc 0 1p"}]
    format %.2f [expr {([dict get $c cp_ff] - 905) / 40}]
} -result 1.02

test bench-sensor-3 {a bench without the sensor heading fails} -body {
    ::benchtest::sensor {"* SENSOR" "* STATORS"}
} -returnCodes error -result {benchtest: no SENSOR block in benches/transfer.sp}

test bench-sensor-4 {a garbled sensor source fails} -body {
    ::benchtest::sensor {"Bdp pm inp I=" "Bdp pm inp Q="}
} -returnCodes error -match glob -result {lodica: ngspice failed*}

cleanupTests
