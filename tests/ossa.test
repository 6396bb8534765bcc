package require tcltest 2
namespace import -force ::tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require lodica

set cases [file join [file dirname [file normalize [info script]]] cases]
set root [file dirname [file dirname [file normalize [info script]]]]

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return 1
    }
    return "$value is not within $tolerance of $expected"
}

# SECTION II
test ossa-sigma-1 {sigma_d of the bench sensor, 905 + 534 + 954 + 726 fF on 150 fF} -body {
    near [lodica::ossa::sigma_d [expr {(905 + 534 + 954 + 726) * 1e-15}] 150e-15] 41.6 0.1
} -result 1

test ossa-sigma-2 {a zero Ci fails} -body {
    lodica::ossa::sigma_d 3e-12 0
} -returnCodes error -match glob -result {*Ci must be a positive capacitance*}

test ossa-sigma-3 {a negative C0 fails} -body {
    lodica::ossa::sigma_d -3e-12 150e-15
} -returnCodes error -match glob -result {*C0 must be a positive capacitance*}

test ossa-eq8-1 {A0 not positive fails} -body {
    lodica::ossa::output_eq8 0.32 0 41.6
} -returnCodes error -match glob -result {*A0 must be positive*}

# SECTION III
test ossa-eq14-1 {eq. 14 against a direct iteration of eq. 11 to 13} -body {
    set worst 0.0
    foreach a0 {10 31.6 100 316} {
        foreach sigma {5.5 41.6 88} {
            set outputs [lodica::ossa::iterate_eq11 0.32 $a0 $sigma 12]
            for {set n 0} {$n <= 12} {incr n} {
                set error [expr {abs([lodica::ossa::output_eq14 0.32 $a0 $sigma $n] - [lindex $outputs $n])}]
                set worst [expr {max($worst, $error)}]
            }
        }
    }
    expr {$worst < 1e-12 ? 1 : $worst}
} -result 1

test ossa-eq14-2 {eq. 14 tends to the ideal output, eq. 15} -body {
    near [lodica::ossa::output_eq14 0.32 10 41.6 400] 0.32 1e-9
} -result 1

test ossa-eq14-3 {a fractional step count fails} -body {
    lodica::ossa::output_eq14 0.32 100 41.6 2.5
} -returnCodes error -match glob -result {*whole number*}

# SECTION IV A
# worked figure: (1 + 0.03 * 0.9) / (1.01 + 0.03) * 0.3 = 0.29625
test ossa-eq19-1 {eq. 19 against a worked figure} -body {
    near [lodica::ossa::held_eq19 0.3 0.03 100 1e-12 3e-12] 0.29625 1e-12
} -result 1

test ossa-eq22-1 {eq. 22 against a worked figure, 0.32 / 101} -body {
    near [lodica::ossa::holding_error_eq22 0.32 100] 0.0031683168 1e-9
} -result 1

test ossa-eq22-2 {eq. 20 tends to eq. 22 for CH much larger than CC/A0} -body {
    near [lodica::ossa::holding_error_eq20 0.32 0.01 100 1e-9 3e-12] [lodica::ossa::holding_error_eq22 0.32 100] 1e-6
} -result 1

test ossa-eq21-1 {eq. 20 tends to the increment, eq. 21, for CH much smaller than CC/A0} -body {
    near [lodica::ossa::holding_error_eq20 0.32 0.01 100 1e-18 3e-12] [lodica::ossa::holding_error_eq21 0.01] 1e-5
} -result 1

# worked figure: base = 41.6/141.6 * 100/101 = 0.290877, (1 - base) / (1 + 41.6/10100) * 0.32
test ossa-eq24-1 {eq. 24 at the first step against a worked figure} -body {
    near [dict get [lodica::ossa::output_eq24 0.32 100 41.6 0] value] 0.225989 1e-6
} -result 1

test ossa-eq24-2 {eq. 24 tends to its limit, eq. 25} -body {
    near [dict get [lodica::ossa::output_eq24 0.32 100 41.6 200] value] \
        [dict get [lodica::ossa::limit_eq25 0.32 100 41.6] value] 1e-12
} -result 1

test ossa-eq25-1 {eq. 25 against a worked figure, 0.32 / (1 + 41.6/10100)} -body {
    near [dict get [lodica::ossa::limit_eq25 0.32 100 41.6] value] 0.3186874 1e-7
} -result 1

test ossa-hold-1 {CH just under ten times CC/A0 is flagged} -body {
    set result [lodica::ossa::limit_eq25 0.32 100 41.6 -ch 0.2997e-12 -cc 3e-12]
    list [dict get $result ok] [string match {*eq. 22 does not hold*} [dict get $result note]]
} -result {0 1}

test ossa-hold-2 {CH just over ten times CC/A0 is not flagged} -body {
    set result [lodica::ossa::output_eq24 0.32 100 41.6 3 -ch 0.3003e-12 -cc 3e-12]
    list [dict get $result ok] [dict get $result note]
} -result {1 {}}

test ossa-hold-3 {the condition needs both capacitors} -body {
    lodica::ossa::limit_eq25 0.32 100 41.6 -ch 1e-12
} -returnCodes error -match glob -result {*needs both -ch and -cc*}

# SECTION IV B
test ossa-eq27-1 {eq. 27 against a worked figure, 150 / (150 + 100 + 500)} -body {
    near [lodica::ossa::recovery_eq27 0.3 150e-15 100e-15 500e-15] 0.06 1e-12
} -result 1

test ossa-eq26-1 {eq. 26 with C2 is the larger step} -body {
    expr {[lodica::ossa::recovery_eq26 0.3 150e-15 100e-15 50e-15 500e-15] > [lodica::ossa::recovery_eq27 0.3 150e-15 100e-15 500e-15]}
} -result 1

# SECTION IV C
test ossa-eq28-1 {eq. 28 at CC = 8 Cin gives 8/9 of A0} -body {
    near [expr {[lodica::ossa::aeff_eq28 300 4e-12 0.5e-12] / 300}] [expr {8.0 / 9}] 1e-12
} -result 1

test ossa-cin-1 {input capacitance against a worked figure, 272 + (1 + 360/72) 44 = 536 fF} -body {
    near [lodica::ossa::input_capacitance 272e-15 44e-15 360e-6 72e-6] 536e-15 1e-20
} -result 1

test ossa-ccrule-1 {CC just under 8 Cin is flagged} -body {
    set result [lodica::ossa::cc_rule 3.999e-12 0.5e-12]
    list [dict get $result ok] [string match {*under 8*} [dict get $result note]]
} -result {0 1}

test ossa-ccrule-2 {CC just over 8 Cin is not flagged} -body {
    dict get [lodica::ossa::cc_rule 4.001e-12 0.5e-12] ok
} -result 1

# SECTION IV D AND E
test ossa-eq34-1 {eq. 34 and the side's form differ by (1 + sigma) / (1 + sigma/2)} -body {
    set published [lodica::ossa::bandwidth_eq34 300e-6 1e-12 41.6]
    set side [lodica::ossa::bandwidth_side 300e-6 1e-12 41.6]
    near [expr {$side / $published}] [expr {42.6 / 21.8}] 1e-9
} -result 1

test ossa-eq33-1 {eq. 33 tends to eq. 34 for CC much larger than Cgs + Cgd} -body {
    near [expr {[lodica::ossa::bandwidth_eq33 300e-6 1e-12 1e-18 1e-18 1e-6 150e-15 41.6] / [lodica::ossa::bandwidth_eq34 300e-6 1e-12 41.6]}] 1.0 1e-6
} -result 1

test ossa-eq35-1 {eq. 35 against a worked figure, (100 + 500) / (50 + 100 + 500)} -body {
    near [lodica::ossa::cmfb_eq35 0.3 100e-15 50e-15 500e-15] [expr {0.3 * 600 / 650.0}] 1e-12
} -result 1

# THE CIRCUIT'S OWN RECURSION
test ossa-steps-1 {with Cin = 0 and a large CH the recursion is eq. 24 with the noise gain} -body {
    set net {ci 150e-15 ca 4e-12 cc 3e-12 cin 1e-30 ch 1e-6}
    set noise [dict get [lodica::ossa::loop $net 31.6] noise_gain]
    set phi2 [dict get [lodica::ossa::steps $net 31.6 0.32 12] phi2]
    set worst 0.0
    for {set n 0} {$n < 12} {incr n} {
        set expected [dict get [lodica::ossa::output_eq24 0.32 31.6 $noise $n] value]
        set worst [expr {max($worst, abs([lindex $phi2 $n] - $expected))}]
    }
    expr {$worst < 1e-7 ? 1 : $worst}
} -result 1

test ossa-steps-2 {a missing key fails} -body {
    lodica::ossa::steps {ci 150e-15 ca 4e-12 cc 3e-12 ch 1e-12} 100 0.32 3
} -returnCodes error -match glob -result {*no 'cin'*}

test ossa-steps-3 {a zero CH fails} -body {
    lodica::ossa::steps {ci 150e-15 ca 4e-12 cc 3e-12 cin 0.5e-12 ch 0} 100 0.32 3
} -returnCodes error -match glob -result {*ch must be a positive capacitance*}

test ossa-settled-1 {the settled held output is the fixed point of the steps} -body {
    set net {ci 150e-15 ca 4e-12 cc 4.8e-12 cin 0.5e-12 ch 0.5e-12}
    near [lodica::ossa::settled $net 316] [lindex [dict get [lodica::ossa::steps $net 316 1.0 40] held] end] 1e-12
} -result 1

# SPECIFICATION AND UNITS
test spec-1 {corner parameters from the locked table} -body {
    set params [lodica::size::spec_params slow_cold [file join $root signoff ossa.limits.toml]]
    list [dict get $params c_rest] [dict get $params vref] [dict get $params cp_high]
} -result {9.05e-13 0.6 4e-12}

test spec-2 {an unknown corner fails} -body {
    lodica::size::spec_params typical
} -returnCodes error -match glob -result {*unknown corner 'typical'*}

test spec-3 {a garbled params line fails} -body {
    lodica::size::spec_params tt [file join $cases limits_garbled.toml]
} -returnCodes error -match glob -result {*cannot read 'c_rest = 905e-15f'*}

test spec-4 {a missing table fails} -body {
    lodica::size::spec_params tt [file join $cases none.toml]
} -returnCodes error -match glob -result {*no specification table*}

# worked figure: 5.72^2 * 1.5 fF + 2 * 11.44 * 0.04 fF = 49.9928 fF
test unit-1 {unit value at tt against a worked figure} -body {
    near [lodica::size::unit_value tt 5.72 5.72] 49.9928e-15 1e-20
} -result 1

# SIZING CHOICES
test pick-1 {the CH count with the least residue wins, in both orders} -body {
    list [lodica::size::pick_ch {10 0.004 1 11 0.003 1 12 0.005 1}] \
        [lodica::size::pick_ch {12 0.005 1 11 0.003 1 10 0.004 1}]
} -result {11 11}

test pick-2 {a count that fails the holding condition is passed over} -body {
    lodica::size::pick_ch {10 0.001 0 11 0.003 1}
} -result 11

test pick-3 {no count that holds fails} -body {
    lodica::size::pick_ch {10 0.001 0 11 0.003 0}
} -returnCodes error -match glob -result {*holding condition*}

test pick-5 {with a budget the largest count within it wins, in both orders} -body {
    list [lodica::size::pick_ch {6 0.0020 1 8 0.0038 1 9 0.0047 1} 0.004] \
        [lodica::size::pick_ch {9 0.0047 1 8 0.0038 1 6 0.0020 1} 0.004]
} -result {8 8}

test pick-6 {a count just past the budget is passed over, one just inside it is kept} -body {
    list [lodica::size::pick_ch {6 0.0020 1 8 0.00401 1} 0.004] [lodica::size::pick_ch {6 0.0020 1 8 0.004 1} 0.004]
} -result {6 8}

test pick-7 {a count within the budget that fails the holding condition is passed over} -body {
    lodica::size::pick_ch {6 0.0020 1 8 0.0038 0} 0.004
} -result 6

test pick-8 {with no count within the budget the least residue wins} -body {
    lodica::size::pick_ch {8 0.0050 1 9 0.0047 1 10 0.0055 1} 0.004
} -result 9

test pick-4 {CC takes the largest need of the corners, in both orders} -body {
    list [lodica::size::cc_units {tt 80 slow_cold 70 fast_hot 96}] [lodica::size::cc_units {fast_hot 96 tt 80 slow_cold 97}]
} -result {96 97}

# PREDICTION
# These cases read the build's tables and size dictionaries, so `make` runs first.
set design [lodica::size::read_design [file join $root designs ossa.tcl]]
set amp_path [lodica::build lodica ossa_amp.sizes]
set net_path [lodica::build lodica ossa.sizes]

test predict-1 {an unknown corner fails} -body {
    lodica::size::predict $design $amp_path $net_path typical
} -returnCodes error -match glob -result {*unknown corner 'typical'*}

test predict-2 {an unknown kit fails} -body {
    lodica::size::predict [dict replace $design kit nokit] $amp_path $net_path tt
} -returnCodes error -match glob -result {*unknown kit 'nokit'*}

test predict-3 {a garbled size dictionary fails} -body {
    lodica::size::predict $design [file join $cases sizes_garbled.sizes] $net_path tt
} -returnCodes error -match glob -result {*line 2 is not*}

test predict-4 {a network that is not made of the design's unit fails} -body {
    set scratch [lodica::build tests ossa_scratch]
    file mkdir $scratch
    set net [lodica::size::read $net_path]
    dict set net CHP w 7.5
    lodica::size::predict $design $amp_path [lodica::size::write $net [file join $scratch other.sizes]] tt
} -returnCodes error -match glob -result {*CHP is not a count of the 5.72 x 5.72 um unit*}

test predict-5 {the front end refuses an unknown corner} -body {
    exec tclsh [file join $root lodica lodica] predict ossa --corner typical
} -returnCodes error -match glob -result {*unknown corner 'typical'*}

test predict-6 {a negative coupling fails} -body {
    lodica::size::predict $design $amp_path $net_path tt -coupling -1e-15
} -returnCodes error -match glob -result {*must not be negative*}

# Second simulation: the behavioural bench with the amplifier and network of
# the tt prediction, held output of step 12 at the nominal parasitic
test predict-7 {the prediction at tt against the behavioural bench, within 1.5 times} -body {
    set figures [lodica::size::predict $design $amp_path $net_path tt]
    set amp_sizes [lodica::size::read $amp_path]
    set params [dict create a0 [dict get $figures a0] gm [dict get $figures gm] \
        cin [dict get $figures cin] ci [dict get $figures ci] ch [dict get $figures ch] \
        cc [dict get $figures cc] ccomp [dict get $figures ccomp] c1 [dict get $figures c1] \
        cp [dict get $figures cp] cload 1e-18 steps 12]
    set run [lodica::ossa::simulate $params [lodica::build tests predict_behav]]
    set simulated [expr {1.0 - abs([lindex [dict get $run held] end]) / [dict get $run videal]}]
    set ratio [expr {[dict get $figures total] / $simulated}]
    expr {$ratio >= 1 / 1.5 && $ratio <= 1.5 ? 1 : "ratio $ratio"}
} -result 1

test predict-9 {VA,cm enters with its sign, in both orders} -body {
    set plain [lodica::size::predict $design $amp_path $net_path tt]
    set point [dict get $plain point]
    set up [lodica::size::predict $design $amp_path $net_path tt -va_cm 1e-3 -point $point]
    set down [lodica::size::predict $design $amp_path $net_path tt -va_cm -1e-3 -point $point]
    list [near [expr {[dict get $up total] - [dict get $plain total]}] [expr {1e-3 / 0.6}] 1e-12] \
        [near [expr {[dict get $down total] - [dict get $plain total]}] [expr {-1e-3 / 0.6}] 1e-12]
} -result {1 1}

# A predicted term changes sense: a coupling of 1 % of Ci adds about 1 %
test predict-8 {the coupling term against a worked figure, 1.5 fF on Ci} -body {
    set plain [lodica::size::predict $design $amp_path $net_path tt]
    set coupled [lodica::size::predict $design $amp_path $net_path tt -coupling 1.5e-15 -point [dict get $plain point]]
    near [expr {[dict get $coupled total] - [dict get $plain total]}] [expr {1.5 / (1.5 + [dict get $plain ci] * 1e15)}] 1e-9
} -result 1

# INPUT CAPACITANCE AGAINST AMP_AC (design review R11)
set amp_ac_runs [dict create]
proc amp_ac_schematic {corner} {
    global root amp_ac_runs
    if {[dict exists $amp_ac_runs $corner]} {
        return [dict get $amp_ac_runs $corner]
    }
    set dir [lodica::kit::run_folder [lodica::build tests amp_ac_$corner]]
    set c [lodica::kit::corner $corner]
    set fh [open [file join $root benches amp_ac.sp]]
    set body [join [lrange [split [read $fh] \n] 1 end] \n]
    close $fh
    set fh [open [file join $dir deck.sp] w]
    puts $fh "amp_ac on the schematic\n[lodica::kit::libraries $corner]\n.param vdd=[dict get $c vdd]"
    puts $fh ".include [lodica::build xschem ossa_amp.spice]\n$body"
    close $fh
    set out [lodica::kit::ngspice $dir deck.sp]
    set figures [dict create]
    foreach {-> key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $out] {
        dict set figures $key $value
    }
    foreach key {cin_ff cin_hf_ff} {
        if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
            error "amp_ac printed no $key (see $dir)"
        }
    }
    dict set amp_ac_runs $corner $figures
    return $figures
}

test ossa-cin-bench-1 {LODICA's input capacitance within 1.35 times of amp_ac at 10 MHz, tt} -body {
    set bench [amp_ac_schematic tt]
    set estimate [expr {[dict get [lodica::size::predict $design $amp_path $net_path tt] cin] * 1e15}]
    set ratio [expr {$estimate / [dict get $bench cin_hf_ff]}]
    expr {$ratio >= 1 / 1.35 && $ratio <= 1.35 ? 1 : "ratio $ratio"}
} -result 1

test ossa-cin-bench-2 {LODICA's input capacitance within 1.35 times of amp_ac at 10 kHz, tt} -body {
    set bench [amp_ac_schematic tt]
    set estimate [expr {[dict get [lodica::size::predict $design $amp_path $net_path tt] cin] * 1e15}]
    set ratio [expr {$estimate / [dict get $bench cin_ff]}]
    expr {$ratio >= 1 / 1.35 && $ratio <= 1.35 ? 1 : "ratio $ratio"}
} -result 1

# Second simulation of the phase-2 loop: amp_ac's conversion loop with its
# own loads (C_A 4 pF, 0.2 pF on each output, C2 across C1)
test ossa-crossover-1 {LODICA's phase-2 crossover within 1.3 times of amp_ac at tt} -body {
    set bench [amp_ac_schematic tt]
    if {![dict exists $bench ugf_convert_mhz]} {
        error "amp_ac printed no ugf_convert_mhz"
    }
    set figures [lodica::size::predict $design $amp_path $net_path tt]
    set ratio [expr {[lodica::size::convert_crossover $figures 4e-12 0.2e-12] / 1e6 / [dict get $bench ugf_convert_mhz]}]
    expr {$ratio >= 1 / 1.3 && $ratio <= 1.3 ? 1 : "ratio $ratio"}
} -result 1

test ossa-crossover-2 {a zero A node capacitance fails} -body {
    lodica::size::convert_crossover [lodica::size::predict $design $amp_path $net_path tt] 0 0.2e-12
} -returnCodes error -match glob -result {*A node capacitance must be a positive capacitance*}

# BENCH PARAMETERS AGAINST THE SIZE DICTIONARY
test ossa-bench-params-1 {amp_ac's CC, CH and Ci are the network's at tt} -body {
    set fh [open [file join $root benches amp_ac.sp]]
    set text [read $fh]
    close $fh
    set figures [lodica::size::predict $design $amp_path $net_path tt]
    set problems {}
    foreach {param key} {cc cc ch_hold ch ch_convert ch ci ci} {
        if {![regexp "(?:^|\\s)$param=(\[0-9.\]+)(\[pf\])" $text -> number scale]} {
            lappend problems "no $param"
            continue
        }
        set value [expr {$number * ($scale eq "p" ? 1e-12 : 1e-15)}]
        if {abs($value / [dict get $figures $key] - 1) > 0.01} {
            lappend problems "$param $value against $key [dict get $figures $key]"
        }
    }
    expr {$problems eq "" ? 1 : $problems}
} -result 1

# UNIT, OPERATING POINT AND BUDGET
# Second simulation: an AC run of one unit at slow_cold (wcs, -40 C)
test unit-2 {unit value at slow_cold against ngspice} -body {
    set dir [lodica::kit::run_folder [lodica::build tests unit_cap]]
    set fh [open [file join $dir cap.sp] w]
    puts $fh "one cap_cmim unit\n[lodica::kit::libraries slow_cold]"
    puts $fh "Va a 0 dc 0 ac 1\nXC1 a 0 cap_cmim w=5.72u l=5.72u m=1"
    puts $fh ".control\nac lin 1 1e6 1e6\nlet c = abs(imag(i(va)))/(2*pi*1e6)\necho \"unit \$&c\"\n.endc\n.end"
    close $fh
    set out [lodica::kit::ngspice $dir cap.sp]
    if {![regexp -line {^unit (\S+)$} $out -> simulated]} {
        error "no unit line in the run"
    }
    near [expr {[lodica::size::unit_value slow_cold 5.72 5.72] / $simulated}] 1.0 0.005
} -result 1

test operating-2 {a gate voltage beyond the table fails} -body {
    lodica::size::at_vgs sg13_lv_nmos tt 2.0 1 0.3
} -returnCodes error -match glob -result {*vgs 2.0 at L 1 um lies outside*}

test operating-1 {a size dictionary without the bias core fails} -body {
    lodica::size::operating tt $design [dict remove [lodica::size::read $amp_path] MN6]
} -returnCodes error -match glob -result {*has no MN6*}

# Worked figure at slow_cold: unit 54.888 fF (49.993 fF at tt), Ccomp 27 units
# = 1482.0 fF, K step 0.6 * 905 / 1349.8 = 0.40228 V, charge 543 - 596.2 =
# -53.2 fC over 905 + 2214 + 1482.0 + 164.7 + (98 units = 5379 in series with
# Cin 622, 557.5) = 5323 fF
test budget-1 {VA,cm without the input loop at slow_cold against a worked figure} -body {
    set figures [lodica::size::predict $design $amp_path $net_path slow_cold]
    list [near [expr {[dict get $figures cin] * 1e15}] 622 1] [near [expr {[dict get $figures va_open] * 1e3}] -9.99 0.1]
} -result {1 1}

test budget-2 {the budget table has a column for each corner and no empty cell} -body {
    set lines [lodica::size::budget_lines $design [lodica::size::read $amp_path] [lodica::size::read $net_path]]
    set header [regexp -all -inline {\S+} [lindex $lines 1]]
    set short 0
    foreach line [lrange $lines 3 end-1] {
        if {[llength [regexp -all -inline {\s{2,}\S} $line]] != 3} {
            incr short
        }
    }
    list $header $short [expr {[llength $lines] - 4}]
} -result {{Figure tt slow_cold fast_hot} 0 18}
