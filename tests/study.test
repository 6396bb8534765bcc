package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::studytest {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}
if {$::studytest::root ni $auto_path} {
    lappend auto_path $::studytest::root
}
package require lodica
source [file join $::studytest::root benches study amplifier.tcl]

proc ::studytest::bench {} {
    variable root
    set f [open [file join $root benches amp_ac.sp]]
    set text [read $f]
    close $f
    return $text
}

proc ::studytest::run {name text} {
    set dir [lodica::kit::run_folder [lodica::build tests study_$name]]
    return [lodica::kit::run_deck $dir run.sp $text]
}

# DECK WRITING
test study-swap-1 {a pattern the bench no longer has fails} -body {
    study::Swap [studytest::bench] {^Xsw chb vdd b 0 sg13_lv_pmos .*$} x
} -returnCodes error -match glob -result {*matched 0 times*expected 1}

test study-swap-2 {five amplifier copies where six are expected fails} -body {
    set text [regsub -line {^Xoe .*$} [studytest::bench] {}]
    study::Swap $text { ossa_amp$} " ossa_amp_telescopic" 6
} -returnCodes error -match glob -result {*matched 5 times*expected 6}

test study-swap-3 {ngspice's $& is kept in a replacement} -body {
    study::Swap "op\nrest" {^op$} {echo "x = $&x"}
} -result "echo \"x = \$&x\"\nrest"

test study-deck-1 {the telescopic deck has six rival copies, a TG and B at 0.6 V} -body {
    lassign [study::Deck telescopic tt {vcmi 0.6 tg {2 4}}] cells text
    list [llength [regexp -all -inline -line { ossa_amp_telescopic$} $text]] \
        [regexp -line {^Xswp chb 0 b vdd sg13_lv_pmos w=4u l=0.13u } $text] \
        [regexp -line {^\.param vocm=0.55 vcmi=0.6 } $text] \
        [regexp -line {^\.subckt ossa_amp_telescopic } $cells] \
        [regexp {\$&study_tail} $text]
} -result {6 1 1 1 1}

test study-deck-2 {the input pair of the folded cascode is resized on both sides} -body {
    lassign [study::Deck folded tt {input {45 0.25}}] cells text
    list [llength [regexp -all -inline -line {^XMP[12] .* w=45u l=0.25u ng=18 } $cells]] \
        [llength [regexp -all -inline -line { ossa_amp$} $text]]
} -result {2 6}

test study-cells-1 {a missing netlist fails} -setup {
    set saved $study::amps
    dict set study::amps folded netlist build/nokit/ossa_amp.spice
} -body {
    study::Cells folded {}
} -cleanup {
    set study::amps $saved
} -returnCodes error -match glob -result {*no netlist*nokit*}

test study-input-pair-1 {a netlist without the input device fails} -setup {
    set saved $study::amps
    dict set study::amps folded netlist benches/study/ossa_amp_telescopic.spice
} -body {
    study::InputPair
} -cleanup {
    set study::amps $saved
} -returnCodes error -match glob -result {*no XMP1*}

# READING
test study-figures-1 {a printed figure is read} -body {
    study::Figures "a0_db = 56.61\nnoise\ncin_ff = 1.081e3\n" log
} -result {a0_db 56.61 cin_ff 1.081e3}

test study-figures-2 {a garbled figure fails} -body {
    study::Figures "a0_db = 56.61\npm_hold_deg = nan(ind)\n" log
} -returnCodes error -match glob -result {*pm_hold_deg*not a number*}

test study-figures-3 {a figure printed as nan fails} -body {
    study::Figures "a0_db = nan\n" log
} -returnCodes error -match glob -result {*a0_db*not a number*}

test study-get-1 {a figure the run did not print fails} -setup {
    set study::results [dict create {folded tt {}} {a0_db 56.6}]
} -body {
    study::Get {folded tt {}} pm_hold_deg
} -returnCodes error -match glob -result {*printed no pm_hold_deg}

# Ci 150 fF, C_A 4 pF, CC 4.9 pF, input 1081 fF: CC series input 0.8856 pF,
# 0.15/5.0356 = 0.029788, times 4.9/5.981 = 0.81926, gives 0.024404
test study-beta-1 {conversion feedback factor against a worked figure} -body {
    format %.5f [study::Beta 1081]
} -result 0.02440

test study-bench-cap-1 {a capacitor the bench does not set fails} -body {
    study::BenchCap nokit
} -returnCodes error -match glob -result {*no nokit=*}

test study-main-1 {a job count of zero fails} -body {
    study::Main 0
} -returnCodes error -match glob -result {usage:*}

test study-main-2 {two arguments fail} -body {
    study::Main {2 3}
} -returnCodes error -match glob -result {usage:*}

# SECOND READINGS
# On-resistance from the DC deck against the pole of the TG into 1 pF, slow_cold
test study-ron-1 {TG on-resistance agrees with an AC pole within 5 %} -body {
    set out [studytest::run ron [study::RonDeck slow_cold {2 4} {0.6 0.55}]]
    set figures [study::Figures $out ron]
    set c [lodica::kit::corner slow_cold]
    set results {}
    foreach level {0.6 0.55} {
        set deck [join [list "* TG pole" [lodica::kit::libraries slow_cold] \
            ".param vdd=[dict get $c vdd]" "Vdd vdd 0 {vdd}" "Va a 0 dc $level ac 1" \
            "Xn a vdd b 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1" \
            "Xp a 0 b vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1" \
            "Cl b 0 1p" .control "ac dec 50 1e5 1e9" \
            "meas ac pole when vdb(b)=-3.0103" \
            {let ron = 1/(2*pi*pole*1p)/1e3} {echo "ron = $&ron"} .endc .end] \n]
        set pole [dict get [study::Figures [studytest::run pole_$level $deck] pole] ron]
        set dc [dict get $figures study_ron_[string map {. p} $level]]
        lappend results [expr {abs($dc / $pole - 1) < 0.05 ? 1 : "$dc against $pole kOhm"}]
    }
    set results
} -result {1 1}

# Vdsat of the telescopic input device against 2 ID/gm from the same operating point
test study-vdsat-1 {Vdsat of XMN1 within 1.3 times of 2 ID/gm at tt} -body {
    lassign [study::Deck telescopic tt {vcmi 0.6 tg {2 4}}] cells text
    set dir [lodica::kit::run_folder [lodica::build tests study_vdsat]]
    set f [open [file join $dir cells.spice] w]
    puts -nonewline $f $cells
    close $f
    set figures [study::Figures [lodica::kit::run_deck $dir run.sp $text] vdsat]
    set ratio [expr {[dict get $figures study_in_vdsat] * [dict get $figures study_in_gm_id] / 2}]
    expr {$ratio > 1 / 1.3 && $ratio < 1.3 ? 1 : "ratio $ratio"}
} -result 1

# TRANSFER VARIANTS
source [file join $::studytest::root benches study transfer_variants.tcl]

test variants-clock-1 {the clock variant switches and reads the loads by CLK, none by STROBE} -body {
    set text [variants::clock_load]
    list [regexp -all {tanh\(20\*\(v\(clk\)} $text] [regexp -all {when v\(clk\)=\$&th fall=} $text] \
        [regexp -all {tanh\(20\*\(v\(strobe\)} $text] [regexp -line {^\.lib cornerMOSlv.lib mos_tt$} $text]
} -result {4 10 0 1}

test variants-preset-1 {the preset variant releases PD at 5 ns with the counter at seven, at slow_cold} -body {
    set text [variants::preset_wake]
    list [regexp -line {^Vpd pd 0 PWL\(0 \{vdd\} 5n \{vdd\} 6n 0\)$} $text] \
        [regexp {v\(xdut.xclk.q2\)=1.08 v\(xdut.xclk.q2n\)=0} $text] \
        [regexp {v\(xdut.xclk.q3\)=0 v\(xdut.xclk.q3n\)=1.08} $text] \
        [regexp -all {td=5n} $text] [regexp -line {^\.temp -40$} $text]
} -result {1 1 1 5 1}

test variants-no-load-1 {the no-load variant never connects the loads and keeps their resets, at slow_cold} -body {
    set text [variants::no_load]
    list [regexp -all -line {^Bload[pn] out[pn] l[pn] I=v\(out[pn],l[pn]\)\*\(1e-10 \+ 0\)$} $text] \
        [regexp -all {1e-3\*\(1 - tanh} $text] [regexp -line {^\.temp -40$} $text]
} -result {2 2 1}

test variants-vocm-load-1 {the VOCM variant resets both loads to the block's VOCM} -body {
    set text [variants::vocm_load]
    list [regexp -all -line {^Breset([pn]) l\1 0 I=\(v\(l\1\) - v\(xdut.vocm\)\)\*} $text] \
        [regexp -all -line {^Breset[pn] l[pn] 0 I=v\(} $text]
} -result {2 0}

test variants-header-1 {the header variant shorts the four headers and inlines the netlist, at tt} -body {
    set text [variants::header_short]
    list [regexp -all -line {^VSHORT(VDDC|VDDR|VDDA|VDDL) \1 VDD 0$} $text] \
        [regexp -all -line {^XMPH\S* \S+ PD VDD VDD } $text] [regexp -all {\.include \S*ossa\.spice} $text] \
        [regexp -line {^\.lib cornerMOSlv.lib mos_tt$} $text]
} -result {4 0 0 1}

test variants-main-2 {an unknown variant fails} -body {
    variants::Main {2 nokit_load}
} -returnCodes error -match glob -result {transfer variant 'nokit_load'*}

test variants-main-1 {a job count that is no number fails} -body {
    variants::Main {two}
} -returnCodes error -match glob -result {usage:*}
