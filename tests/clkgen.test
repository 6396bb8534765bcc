package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require lodica

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set design [lodica::size::read_design [file join $root designs ossa.tcl]]
set plan [dict get $design clkgen]
set stages [dict get $plan stages]

# Size classes with every driver at one size, for the structural tests
namespace eval ::clkgentest {}
proc ::clkgentest::classes {stages} {
    set driver {final_n {w 0.3 l 0.13} final_stack_n {w 0.3 l 0.13} final_p {w 0.5 l 0.13}
                pre_n {w 0.3 l 0.13} pre_p {w 0.5 l 0.13}}
    foreach pair {PH1 PH2 PH3 PH4 PM WAKE STROBE} {
        dict set stages drv_$pair $driver
    }
    dict set stages header p {w 8 l 0.5 ng 2}
    dict set stages decap cap {w 40 l 2 ng 5}
    return $stages
}
set classes [::clkgentest::classes $stages]
set sizes [lodica::clkgen::size_dictionary $classes]
set records [lodica::clkgen::devices_of_sizes $sizes]

# GATE LIST
test clkgen-ports {every output port has a driver and the cell has its devices} -body {
    set text [lodica::clkgen::subckt $classes]
    list [regexp {^\.subckt ossa_clkgen VDD VSS CLK PD PH1 PH1B} $text] [dict size $sizes] \
        [llength [lsearch -all -regexp [split $text \n] {^X}]]
} -result {1 346 346}

test clkgen-unknown-gate {an unknown gate type fails} -body {
    lodica::clkgen::Gate X1 xor2 {Y A B} logic $classes
} -returnCodes error -match glob -result {*unknown gate type 'xor2'*}

test clkgen-missing-size {a class without the role a device needs fails} -body {
    lodica::clkgen::size_dictionary [dict remove $classes clamp]
} -returnCodes error -match glob -result {*no clamp n*}

# POWER-DOWN RULE
test clkgen-pd-clean {the sized gate list keeps the power-down rule} -body {
    lodica::clkgen::pd_rule $records $sizes
} -result {}

test clkgen-pd-header {a header just under 0.5 um fails} -body {
    set changed $sizes
    dict set changed MPHDR l 0.49
    lodica::clkgen::pd_rule $records $changed
} -match glob -result {{header MPHDR has L 0.49 um, under 0.5 um}}

test clkgen-pd-long-nmos {a long single NMOS in the logic fails, a long stacked one does not} -body {
    set long $sizes
    dict set long MNCT1 l 0.3
    dict set long MNOP3A l 0.3
    lodica::clkgen::pd_rule $records $long
} -result {{MNCT1 has L 0.3 um, neither minimum nor stacked}}

test clkgen-pd-unstacked {a complement whose pull-down is a single NMOS fails} -body {
    set changed $records
    dict set changed MNPH1X1 pins {PH1B PH1_1 VSS VSS}
    lindex [lodica::clkgen::pd_rule $changed $sizes] 0
} -match glob -result {*drives PH1B, whose pull-down MNPH1X1 is not stacked}

test clkgen-pd-unclamped {a complement whose input is not clamped fails} -body {
    lodica::clkgen::pd_rule [dict remove $records MNCLPH1_1] $sizes
} -match glob -result {*MPPH1X on VDD has its gate PH1_1 free in power-down*}

test clkgen-pd-nosize {a device without a size fails} -body {
    lodica::clkgen::pd_rule $records [dict remove $sizes MNCT1]
} -result {{MNCT1 has no size}}

# WIDTHS
test clkgen-width-least {a width under the least is raised to it} -body {
    list [lodica::clkgen::Width 0.29 0.3 4.0] [lodica::clkgen::Width 0.31 0.3 4.0]
} -result {{w 0.3 ng 1} {w 0.31 ng 1}}

test clkgen-width-fingers {a width just past one finger takes two} -body {
    list [lodica::clkgen::Width 4.0 0.3 4.0] [lodica::clkgen::Width 4.01 0.3 4.0]
} -result {{w 4.0 ng 1} {w 4.02 ng 2}}

# TABLES
proc ::clkgentest::with_build {dir script} {
    set ::env(LODICA_BUILD) $dir
    set code [catch {uplevel 1 $script} result]
    unset ::env(LODICA_BUILD)
    return -code $code $result
}

test clkgen-table-missing {a corner without its table fails} -body {
    ::clkgentest::with_build [makeDirectory clkgen_empty] {
        lodica::gmid::point sg13_lv_nmos tt 0.13 0.6 1.2
    }
} -returnCodes error -match glob -result {*no gm/ID table*}

proc ::clkgentest::planted {case} {
    set dir [makeDirectory clkgen_[file rootname $case]]
    file mkdir [file join $dir gmid]
    file copy -force [file join $::cases $case] [file join $dir gmid sg13_lv_nmos_tt.tsv]
    ::clkgentest::with_build $dir {
        lodica::gmid::point sg13_lv_nmos tt 0.13 0.6 1.2
    }
}

test clkgen-table-short {a table row with a field missing fails} -body {
    ::clkgentest::planted gmid_fields.tsv
} -returnCodes error -match glob -result {*fields, expected 14}

test clkgen-table-garbled {a table field that is no number fails} -body {
    ::clkgentest::planted gmid_garbled.tsv
} -returnCodes error -match glob -result {*field '1.9773#4e-09' (gm) is not a number}

test clkgen-table-off-grid {a VDS off the table's grid fails} -body {
    lodica::gmid::point sg13_lv_nmos tt 0.13 0.55 1.2
} -returnCodes error -match glob -result {*no grid point at L 0.13 um, VDS 0.55 V}

test clkgen-table-vgs {a VGS beyond the sweep fails} -body {
    lodica::gmid::point sg13_lv_nmos tt 0.13 0.6 1.4
} -returnCodes error -match glob -result {*no VGS of 1.4 V at L 0.13 um, VDS 0.6 V}

# LOADS AND DRIVERS
set amp_sizes [lodica::size::read [lodica::build lodica ossa_amp.sizes]]

test clkgen-load-amp {the amplifier's switches add to the planned gates} -body {
    set loads [lodica::clkgen::loads $design $amp_sizes tt]
    set row [lodica::gmid::point sg13_lv_nmos tt 0.13 0.05 1.2]
    set expected [expr {[dict get $plan wiring] + (2.0 + 4 * 0.5) * [dict get $row cgg_w]}]
    expr {abs([dict get $loads PH3] - $expected) < 1e-18}
} -result 1

test clkgen-load-unknown {a load naming a device the amplifier lacks fails} -body {
    set changed $design
    dict set changed clkgen loads PH3 amp {MN99}
    lodica::clkgen::loads $changed $amp_sizes tt
} -returnCodes error -match glob -result {*names MN99*}

test clkgen-load-garbled {a load of a third device type fails} -body {
    set changed $design
    dict set changed clkgen loads PH1 switches {x 2}
    lodica::clkgen::loads $changed $amp_sizes tt
} -returnCodes error -match glob -result {*names 'x', not n or p*}

# The final stage of a pair follows the greater load, in either order
proc ::clkgentest::final {loads} {
    global design
    dict get [lodica::clkgen::drivers $design $loads slow_cold] drv_PH1 final_n w
}
set heavy [dict create PH1 2e-12 PH1B 1e-13 PH2 1e-13 PH2B 1e-13 PH3 1e-13 PH3B 1e-13 PH4 1e-13 PH4B 1e-13 \
    PM 1e-13 PMB 1e-13 WAKE 1e-13 WAKEB 1e-13 STROBE 1e-13]

test clkgen-driver-order {the heavier side of a pair sizes the final, in both orders} -body {
    set swapped [dict merge $heavy {PH1 1e-13 PH1B 2e-12}]
    set light [dict merge $heavy {PH1 1e-13}]
    list [expr {[::clkgentest::final $heavy] == [::clkgentest::final $swapped]}] \
        [expr {[::clkgentest::final $heavy] > 5 * [::clkgentest::final $light]}]
} -result {1 1}

test clkgen-driver-formula {the final width against the edge formula worked from the slow_cold table} -body {
    set row [lodica::gmid::point sg13_lv_nmos slow_cold 0.13 0.6 1.08]
    set formula [expr {2e-12 * 0.8 * 1.08 / ([dict get $row id_w] * [dict get $plan edge])}]
    expr {abs([::clkgentest::final $heavy] - $formula) / $formula < 0.02}
} -result 1

test clkgen-driver-missing {a missing load fails} -body {
    lodica::clkgen::drivers $design [dict remove $heavy STROBE] slow_cold
} -returnCodes error -match glob -result {*no load for STROBE*}

# LINE LENGTH
# Runs stand in for the delay runs: Td grows by SLOPE s per um from 0 at
# 0 um, at each corner, with gap, nest and late stages of STAGE s
proc ::clkgentest::line {slopes taus {stage 8e-9}} {
    global design classes
    rename ::lodica::clkgen::stage_delays ::clkgentest::real_delays
    proc ::lodica::clkgen::stage_delays {classes corner dir} [string map [list SLOPES [list $slopes] STAGE $stage] {
        set l [dict get $classes line r l]
        return [dict create line [expr {$l * [dict get SLOPES $corner]}] gap STAGE nest STAGE late STAGE ramp {0.5 0.7 0.8}]
    }]
    set code [catch {
        set changed $design
        dict set changed clkgen hold_tau $taus
        lodica::clkgen::line_length $changed $classes \
            {tt slow_cold fast_hot} [makeDirectory clkgen_line]
    } result]
    rename ::lodica::clkgen::stage_delays {}
    rename ::clkgentest::real_delays ::lodica::clkgen::stage_delays
    return -code $code $result
}

test clkgen-line-corner {the slowest line sets the length, whichever corner it is} -body {
    # the window of 200 ns plus 8 ns late needs 520 um at 0.4 ns/um
    set taus {tt 40e-9 slow_cold 40e-9 fast_hot 40e-9}
    set a [::clkgentest::line {tt 0.5e-9 slow_cold 0.4e-9 fast_hot 0.6e-9} $taus]
    set b [::clkgentest::line {tt 0.5e-9 slow_cold 0.6e-9 fast_hot 0.4e-9} $taus]
    list [dict get [lindex $a 1] length] [dict get [lindex $b 1] length]
} -result {520.0 520.0}

test clkgen-line-bounds {a window just kept gives a length; one just past fails} -body {
    # 0.5 ns/um: l >= 2 (5 tau + 8 ns) and l <= 2 (484 ns - 4 tau); at 52 ns
    # that is 536 to 552 um, at 53 ns 546 (550 rounded) to 544 um
    set fits [::clkgentest::line {tt 0.5e-9 slow_cold 0.5e-9 fast_hot 0.5e-9} {tt 52e-9 slow_cold 52e-9 fast_hot 52e-9}]
    set fails [catch {::clkgentest::line {tt 0.5e-9 slow_cold 0.5e-9 fast_hot 0.5e-9} {tt 52e-9 slow_cold 53e-9 fast_hot 52e-9}} message]
    list [dict get [lindex $fits 1] length] $fails [string match {*no line length meets both bounds*} $message]
} -result {540.0 1 1}

test clkgen-line-width {a window that the shortest line cannot keep fails} -body {
    ::clkgentest::line {tt 0.5e-9 slow_cold 0.5e-9 fast_hot 0.5e-9} {tt 52e-9 slow_cold 52e-9 fast_hot 60e-9}
} -returnCodes error -match glob -result {*no line length meets both bounds*}

test clkgen-line-stage {a slow stage just under twice the margin fails} -body {
    ::clkgentest::line {tt 0.5e-9 slow_cold 0.5e-9 fast_hot 0.5e-9} {tt 40e-9 slow_cold 40e-9 fast_hot 40e-9} 5.9e-9
} -returnCodes error -match glob -result {*gap stage gives 5.9 ns, under twice the 3 ns margin*}

# LEAKAGE
test clkgen-leakage-items {the header and the six complement stacks stand off} -body {
    set items [lodica::clkgen::leakage $sizes fast_hot]
    set names {}
    foreach item $items {lappend names [dict get $item name]}
    lsort $names
} -result {MNPH1X2 MNPH2X2 MNPH3X2 MNPH4X2 MNPMX2 MNWAKEY2 MPHDR}

test clkgen-leakage-header {the header's share against its width times the table's off current} -body {
    set row [lodica::gmid::point sg13_lv_pmos fast_hot 0.5 0.9 0.0]
    set item [lsearch -inline -index 1 [lodica::clkgen::leakage $sizes fast_hot] MPHDR]
    expr {abs([dict get $item current] - 8.0 * [dict get $row id_w]) < 1e-15}
} -result 1

# WAVEFORM READING
# a: 0, 1.0, 1.2, 0.2 V; b: 1.2, 0.8, 0.2, 1.0 V at 0 to 3 ns
set wave [file join $cases clkgen_wave.txt]

test clkgen-crossings-points {edges at 0.6 V against crossings worked out from the points, both senses} -body {
    set edges [lodica::clkgen::crossings $wave {a b} 0.6]
    set result {}
    foreach name {a b} {
        foreach edge [dict get $edges $name] {
            lassign $edge sense at
            lappend result $name $sense [format %.4f [expr {$at * 1e9}]]
        }
    }
    set result
} -result {a rise 0.6000 a fall 2.6000 b fall 1.3333 b rise 2.5000}

test clkgen-levels-points {levels between points against values worked out from the points, and past the end} -body {
    set inside [lmap v [lodica::clkgen::levels $wave {a b} b {0.5e-9 2.25e-9}] {format %.4f $v}]
    set past [catch {lodica::clkgen::levels $wave {a b} a {1e-9 3.5e-9}} message]
    list $inside $past [string match {*ends before 3.5e-9 s} $message]
} -result {{1.0000 0.4000} 1 1}

test clkgen-crossings-fields {a line with a field missing fails} -body {
    set path [makeFile " 0 0 0 1.2\n 1e-9 1.0 1e-9\n" clkgen_short.txt]
    lodica::clkgen::crossings $path {a b} 0.6
} -returnCodes error -match glob -result {*line 2 has 3 fields, not 4}

test clkgen-crossings-garbled {a field that is no number fails} -body {
    set path [makeFile " 0 0 0 1.2\n 1e-9 1.0 1e-9 0.8x\n" clkgen_garbled.txt]
    lodica::clkgen::crossings $path {a b} 0.6
} -returnCodes error -match glob -result {*line 2 has '0.8x', not a number}

test clkgen-crossings-missing {a missing waveform file fails} -body {
    lodica::clkgen::crossings [file join $cases no_such_wave.txt] {a b} 0.6
} -returnCodes error -match glob -result {*no waveform file*}

test clkgen-crossings-empty {a file of one point fails} -body {
    set path [makeFile " 0 0 0 1.2\n" clkgen_one.txt]
    lodica::clkgen::crossings $path {a b} 0.6
} -returnCodes error -match glob -result {*fewer than two points}

# DRAWING
test clkgen-drawing-current {the committed schematic is what the gate list draws from the built sizes} -body {
    set fh [open [file join $root xschem ossa_clkgen.sch]]
    set committed [read $fh]
    close $fh
    expr {[lodica::clkgen::drawing [lodica::size::read [lodica::build lodica ossa_clkgen.sizes]]] eq $committed}
} -result 1

test clkgen-drawing-foreign {a size dictionary with a device the gate list lacks fails} -body {
    set changed $sizes
    dict set changed MNX9 {model sg13_lv_nmos w 1 l 0.13 ng 1 m 1}
    lodica::clkgen::drawing $changed
} -returnCodes error -match glob -result {*MNX9 of the size dictionary is no device of the clock generator}

# BENCH
test clkgen-bench-loads {every load of the bench is at least LODICA's planned load} -body {
    set fh [open [file join $root benches clkgen.sp]]
    set text [read $fh]
    close $fh
    set short {}
    dict for {output c} [lodica::clkgen::loads $design $amp_sizes slow_cold] {
        set port [string tolower $output]
        if {![regexp -line "^C$port $port 0 (\\S+)f\$" $text -> femto]} {
            lappend short "$output has no load"
        } elseif {$femto * 1e-15 < $c} {
            lappend short "$output [format %.1f [expr {$c * 1e15}]] fF"
        }
    }
    set short
} -result {}

# WAKE COUNT AFTER A SHORT POWER-DOWN
# The counting block of benches/clkgen.sp with its tran line, on sources in
# place of the cell: Phi3 rises every 1 us from 19 us, Phi2 first rises at
# PH2 us, and STROBE pulses start at each time of STROBES (us). PLANT, if
# given, is a string map applied to a copy of the bench. Returns the two
# figures the block prints.
proc ::clkgentest::rewake {ph2 strobes {plant {}}} {
    set fh [open [file join $::root benches clkgen.sp]]
    set text [read $fh]
    close $fh
    if {$plant ne ""} {
        set planted [string map $plant $text]
        if {$planted eq $text} {
            error "clkgentest: the planted patch matched nothing"
        }
        set text $planted
    }
    if {![regexp {\n(\* WAKE COUNT AFTER A SHORT POWER-DOWN[^\n]*\n.*?)\n\n} $text -> block]} {
        error "clkgentest: no wake count block after a short power-down in benches/clkgen.sp"
    }
    if {![regexp -line {^tran .*$} $text tran]} {
        error "clkgentest: no tran line in benches/clkgen.sp"
    }
    set strobe "Vstrobe strobe 0 pwl(0 0"
    foreach at $strobes {
        append strobe " ${at}u 0 [expr {$at + 0.002}]u 1.2 [expr {$at + 0.2}]u 1.2 [expr {$at + 0.202}]u 0"
    }
    append strobe ")"
    set deck [join [list "rewake count" \
        "Vph3 ph3 0 pulse(0 1.2 19u 2n 2n 250n 1u)" \
        "Vph2 ph2 0 pulse(0 1.2 ${ph2}u 2n 2n 450n 1u)" \
        $strobe "Rph3 ph3 0 1meg" "Rph2 ph2 0 1meg" "Rstrobe strobe 0 1meg" \
        ".control" $tran "let th = 0.6" $block \
        {echo "rewake_periods = $&rewake_periods"} {echo "rewake_strobes = $&rewake_strobes"} \
        ".endc" ".end" ""] \n]
    set dir [lodica::kit::run_folder [lodica::build tests clkgen_rewake]]
    set out [lodica::kit::run_deck $dir rewake.sp $deck]
    set figures {}
    foreach key {rewake_periods rewake_strobes} {
        if {![regexp -line "^$key = (\\d+)\$" $out -> value]} {
            error "clkgentest: the block printed no count for $key"
        }
        lappend figures $value
    }
    return $figures
}

test clkgen-rewake-count {eight Phi3 pulses before the first Phi2 and no STROBE give 8 and 0} -body {
    ::clkgentest::rewake 26.5 {}
} -result {8 0}

test clkgen-rewake-past {a Phi2 one period late or early gives 9 or 7} -body {
    list [lindex [::clkgentest::rewake 27.5 {}] 0] [lindex [::clkgentest::rewake 25.5 {}] 0]
} -result {9 7}

test clkgen-rewake-strobe {a STROBE just inside the run's end counts, one before the release does not} -body {
    list [::clkgentest::rewake 26.5 {28.3}] [::clkgentest::rewake 26.5 {18.8}] [::clkgentest::rewake 26.5 {19.3 20.3 21.3}]
} -result {{8 1} {8 0} {8 3}}

test clkgen-rewake-no-phi2 {no Phi2 after the release fails} -body {
    ::clkgentest::rewake 30 {}
} -returnCodes error -match glob -result {lodica: ngspice failed*}

test clkgen-rewake-garbled {a garbled line of the block fails} -body {
    ::clkgentest::rewake 26.5 {} {"(v(strobe)\[0,n-2\] le th)" "(v(strobe)\[0,n-2\] le)"}
} -returnCodes error -match glob -result {lodica: ngspice failed*}

test clkgen-rewake-missing {a bench without the block fails} -body {
    ::clkgentest::rewake 26.5 {} {"* WAKE COUNT AFTER A SHORT" "* COUNT AFTER A SHORT"}
} -returnCodes error -result {clkgentest: no wake count block after a short power-down in benches/clkgen.sp}

cleanupTests
