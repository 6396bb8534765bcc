#!/usr/bin/env tclsh
# Amplifier study of doc/amplifier.rst: writes every deck from benches/amp_ac.sp,
# the folded cascode's schematic netlist and the telescopic rival, runs them and
# prints the tables. Run from the project root after `make`:
#   tclsh benches/study/amplifier.tcl ?JOBS?
lappend auto_path [file dirname [file dirname [file dirname [file normalize [info script]]]]]
package require lodica

namespace eval study {
    variable root $lodica::root
    variable jobs 2
    variable runs {}
    variable results
    variable pending 0
    variable queue {}
    variable tick 0

    # input device, fold nodes and cascode of each amplifier
    variable amps {
        folded {
            netlist build/xschem/ossa_amp.spice cell ossa_amp
            input XMP1 input_model sg13_lv_pmos fold {F1 F2}
            cascode XMN3 cascode_model sg13_lv_nmos
        }
        telescopic {
            netlist benches/study/ossa_amp_telescopic.spice cell ossa_amp_telescopic
            input XMN1 input_model sg13_lv_nmos fold {D1 D2}
            cascode XMN3 cascode_model sg13_lv_nmos
        }
    }
    variable corners {tt slow_cold fast_hot}
    variable short {tt tt slow_cold ss fast_hot ff}
}

# DECK WRITING

# Replace exactly COUNT matches of PATTERN, or fail: the bench changed under the study.
# An & in REPLACEMENT is taken as it stands (ngspice's $&name).
proc study::Swap {text pattern replacement {count 1}} {
    set replacement [string map {& \\&} $replacement]
    set found [regsub -all -line -- $pattern $text $replacement text]
    if {$found != $count} {
        error "study: '$pattern' matched $found times in benches/amp_ac.sp, expected $count"
    }
    return $text
}

# Cell netlist with the input pair resized when INPUT is given as {W L}
proc study::Cells {amp input} {
    variable root
    variable amps
    set path [file join $root [dict get $amps $amp netlist]]
    if {![file exists $path]} {
        error "study: no netlist $path (run make first)"
    }
    set f [open $path]
    set text [read $f]
    close $f
    if {$input ne {}} {
        lassign $input w l
        foreach device {XMP1 XMP2} {
            set text [Swap $text "^($device \\S+ \\S+ \\S+ \\S+ \\S+) w=\\S+ l=\\S+" "\\1 w=${w}u l=${l}u"]
        }
    }
    return $text
}

# amp_ac at CORNER with the study's changes. OPTIONS: vocm, vcmi, tg {N P}
# (transmission-gate B switch, widths in um) and input {W L} (folded input pair).
proc study::Deck {amp corner options} {
    variable root
    variable amps
    set o [dict merge {vocm 0.55 vcmi 0.15 tg {} input {}} $options]
    set a [dict get $amps $amp]
    set f [open [file join $root benches amp_ac.sp]]
    set bench [read $f]
    close $f

    set bench [Swap $bench {^\.param vocm=\S+ vcmi=\S+ } \
        ".param vocm=[dict get $o vocm] vcmi=[dict get $o vcmi] "]
    set bench [Swap $bench { ossa_amp$} " [dict get $a cell]" 6]
    if {[dict get $o tg] ne {}} {
        lassign [dict get $o tg] wn wp
        set bench [Swap $bench {^Xsw chb vdd b 0 sg13_lv_nmos .*$} \
            "Xsw chb vdd b 0 sg13_lv_nmos w=${wn}u l=0.13u ng=1 m=1\nXswp chb 0 b vdd sg13_lv_pmos w=${wp}u l=0.13u ng=1 m=1"]
    }

    # operating point of the conversion-loop copy and the open-loop copy
    set input [dict get $a input]
    set in_dev "@n.xci.[string tolower $input].n[dict get $a input_model]"
    set cas_dev "@n.xci.[string tolower [dict get $a cascode]].n[dict get $a cascode_model]"
    set ol_in "@n.xol.[string tolower $input].n[dict get $a input_model]"
    set ol_cas "@n.xol.[string tolower [dict get $a cascode]].n[dict get $a cascode_model]"
    lassign [lmap node [dict get $a fold] {string tolower $node}] fold_p fold_n
    set op_lines [list \
        "let study_cgg = ($in_dev\[cgg\] + $in_dev\[cgsol\] + $in_dev\[cgdol\])*1e15" \
        "let study_cgd = ($in_dev\[cgd\] + $in_dev\[cgdol\])*1e15" \
        "let study_gm_ratio = $in_dev\[gm\]/$cas_dev\[gm\]" \
        "let study_cas_gain = $cas_dev\[gm\]/$cas_dev\[gds\]" \
        "let study_tail = v(xol.tail)" \
        "let study_in_vds = abs(v(xol.$fold_p) - v(xol.tail))" \
        "let study_in_vdsat = abs($ol_in\[vdss\])" \
        "let study_in_gm_id = $ol_in\[gm\]/abs($ol_in\[ide\])" \
        "let study_cas_vds = abs(v(ooln) - v(xol.$fold_p))" \
        "let study_cas_vdsat = abs($ol_cas\[vdss\])"]
    foreach line $op_lines {
        set name [lindex $line 1]
        lappend op_lines "echo \"$name = \$&$name\""
    }
    set bench [Swap $bench {^op$} "op\n[join $op_lines \n]"]

    set ac_lines [list \
        "let study_fold = mag((v(xci.$fold_p) - v(xci.$fold_n))/(v(xcib) - v(xcia)))" \
        "meas ac study_fold_lf find study_fold at=1e4" \
        "meas ac study_fold_hf find study_fold at=1e7" \
        "echo \"study_fold_lf = \$&study_fold_lf\"" \
        "echo \"study_fold_hf = \$&study_fold_hf\""]
    set bench [Swap $bench {^\.endc$} "[join $ac_lines \n]\n.endc"]

    set c [lodica::kit::corner $corner]
    set head [list "* amplifier study: $amp at $corner, $o" \
        [lodica::kit::libraries $corner] \
        ".param vdd=[dict get $c vdd]" ".include cells.spice"]
    set body [join [lrange [split $bench \n] 1 end] \n]
    return [list [Cells $amp [dict get $o input]] "[join $head \n]\n$body"]
}

# TG on-resistance at B levels LEVELS, 1 mV across the switch, gates fully on
proc study::RonDeck {corner tg levels} {
    set c [lodica::kit::corner $corner]
    lassign $tg wn wp
    set lines [list "* amplifier study: TG $wn/$wp um on-resistance at $corner" \
        [lodica::kit::libraries $corner] ".param vdd=[dict get $c vdd] level=[lindex $levels 0]" \
        "Vdd vdd 0 {vdd}" "Va a 0 {level}" "Vb b 0 {level+1m}" \
        "Xn a vdd b 0 sg13_lv_nmos w=${wn}u l=0.13u ng=1 m=1" \
        "Xp a 0 b vdd sg13_lv_pmos w=${wp}u l=0.13u ng=1 m=1" \
        .control]
    foreach level $levels {
        set name study_ron_[string map {. p} $level]
        lappend lines "alterparam level=$level" reset op \
            "let $name = 1m/i(vb)/-1e3" "echo \"$name = \$&$name\""
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# RUNS

# Each run once, in a folder of its own; returns the run's key
proc study::Add {amp corner {options {}}} {
    variable runs
    if {$amp ne "ron"} {
        set options [dict merge {vocm 0.55 vcmi 0.15 tg {} input {}} $options]
    }
    set key [list $amp $corner $options]
    if {![dict exists $runs $key]} {
        dict set runs $key [dict size $runs]
    }
    return $key
}

# Figures printed as 'name = value', each one a number
proc study::Figures {log path} {
    set figures [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "study: $name = '$value' in $path is not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

proc study::Run {} {
    variable runs
    variable results
    variable jobs
    set base [lodica::build study amplifier]
    file delete -force $base
    set batch {}
    dict for {key index} $runs {
        lassign $key amp corner options
        set dir [lodica::kit::run_folder [file join $base $index]]
        if {$amp eq "ron"} {
            set text [RonDeck $corner [dict get $options tg] [dict get $options levels]]
        } else {
            lassign [Deck $amp $corner $options] cells text
            set f [open [file join $dir cells.spice] w]
            puts -nonewline $f $cells
            close $f
        }
        set f [open [file join $dir run.sp] w]
        puts -nonewline $f $text
        close $f
        lappend batch [list $dir run.sp]
    }
    set logs [lodica::kit::batch $jobs $batch]
    foreach {key index} $runs log $logs run $batch {
        dict set results $key [Figures $log [lindex $run 0]]
    }
}

# One figure of one run; a figure the run did not print fails
proc study::Get {key name {format %.1f}} {
    variable results
    set figures [dict get $results $key]
    if {![dict exists $figures $name]} {
        error "study: run '$key' printed no $name"
    }
    return [format $format [dict get $figures $name]]
}

# Input pair W/L and fingers of the folded cascode's netlist
proc study::InputPair {} {
    variable root
    variable amps
    set f [open [file join $root [dict get $amps folded netlist]]]
    set text [read $f]
    close $f
    if {![regexp -line {^XMP1 .* w=([0-9.]+)u l=([0-9.]+)u ng=(\d+)} $text -> w l ng]} {
        error "study: no XMP1 with w, l and ng in the folded netlist"
    }
    return [list $w $l $ng]
}

# Bench capacitor in farads from amp_ac's .param line (150f, 4.9p)
proc study::BenchCap {name} {
    variable root
    set f [open [file join $root benches amp_ac.sp]]
    set text [read $f]
    close $f
    if {![regexp -line "^\\.param .*\\m$name=(\[0-9.\]+)(\[fp\])(\\s|\$)" $text -> value unit]} {
        error "study: no $name=<number>f or p on a .param line of benches/amp_ac.sp"
    }
    return [expr {$value * ($unit eq "p" ? 1e-12 : 1e-15)}]
}

# Feedback factor of the conversion loop, Ci onto A (C_A), CC from A onto an input
# capacitance CIN in fF: Ci/(Ci + C_A + CC series CIN) times CC/(CC + CIN)
proc study::Beta {cin} {
    set cin [expr {$cin * 1e-15}]
    set ci [BenchCap ci]
    set ca [BenchCap ca]
    set cc [BenchCap cc]
    set series [expr {$cc * $cin / ($cc + $cin)}]
    return [expr {$ci / ($ci + $ca + $series) * $cc / ($cc + $cin)}]
}

# MAIN
proc study::Main {argv} {
    if {[llength $argv] > 1 || ([llength $argv] && (![string is integer -strict [lindex $argv 0]] || [lindex $argv 0] < 1))} {
        error "usage: tclsh benches/study/amplifier.tcl ?JOBS?"
    }
    if {[llength $argv]} {
        set study::jobs [lindex $argv 0]
    }
    set study::runs [dict create]
    set telescopic {vcmi 0.6 tg {2 4}}
    set tg_sizes {{0.5 1} {1 2} {2 4} {4 8}}
    set vocm_levels {0.55 0.60 0.65 0.70}
    set lengths {0.5 0.35 0.25 0.18 0.13}
    lassign [study::InputPair] input_w input_l input_ng
    set aspect [expr {$input_w / $input_l}]

    foreach corner $study::corners {
        study::Add folded $corner
        study::Add telescopic $corner $telescopic
        foreach vocm $vocm_levels {
            study::Add telescopic $corner [dict merge $telescopic [list vocm $vocm]]
        }
        foreach l $lengths {
            if {$l != $input_l} {
                study::Add folded $corner [list input [list [format %.4g [expr {$aspect * $l}]] $l]]
            }
        }
    }
    foreach tg $tg_sizes {
        study::Add telescopic slow_cold [dict merge $telescopic [list tg $tg]]
    }
    study::Add telescopic slow_cold [dict merge $telescopic {vcmi 0.55}]
    set ron [study::Add ron slow_cold {tg {2 4} levels {0.6 0.55}}]

    study::Run
    set head [list "commit [exec git -C $study::root rev-parse --short HEAD]" \
        "[clock format [clock seconds] -format %Y-%m-%d -gmt 1]"]
    if {[exec git -C $study::root status --porcelain --untracked-files=no] ne ""} {
        lappend head "uncommitted changes"
    }
    puts "Amplifier study, [join $head {, }]\n"

    # TG
    puts "TG 2/4 um on-resistance at slow_cold: [study::Get $ron study_ron_0p6] kOhm at 0.6 V,\
        [study::Get $ron study_ron_0p55] kOhm at 0.55 V\n"
    set rows {}
    foreach tg $tg_sizes {
        set key [study::Add telescopic slow_cold [dict merge $telescopic [list tg $tg]]]
        lappend rows [list [join $tg { / }] [study::Get $key pm_hold_deg] [study::Get $key ugf_hold_mhz %.2f]]
    }
    set key [study::Add telescopic slow_cold [dict merge $telescopic {vcmi 0.55}]]
    lappend rows [list "2 / 4, B at 0.55 V" [study::Get $key pm_hold_deg] [study::Get $key ugf_hold_mhz %.2f]]
    puts "Telescopic, TG B switch at slow_cold"
    puts [lodica::table {{TG NMOS / PMOS W (um)} {hold-loop PM (deg)} {crossover (MHz)}} $rows]

    # SIDE BY SIDE
    set figures {
        {current (uA)} current_ua %.1f
        {A0 at VOCM (dB)} a0_db %.1f
        {A0 at VOCM +/-0.16 V (dB)} a0_edge_db %.1f
        {open-loop UGF (MHz)} ugf_mhz %.1f
        {hold-loop PM (deg)} pm_hold_deg %.1f
        {hold-loop crossover (MHz)} ugf_hold_mhz %.2f
        {conversion-loop PM (deg)} pm_convert_deg %.1f
        {conversion-loop crossover (MHz)} ugf_convert_mhz %.2f
        {input capacitance at 10 kHz (fF)} cin_ff %.0f
        {input capacitance at 10 MHz (fF)} cin_hf_ff %.0f
    }
    set header {Figure}
    foreach amp {folded telescopic} {
        foreach corner $study::corners {
            lappend header "$amp [dict get $study::short $corner]"
        }
    }
    set rows {}
    foreach {label name format} $figures {
        set row [list $label]
        foreach corner $study::corners {
            lappend row [study::Get [study::Add folded $corner] $name $format]
        }
        foreach corner $study::corners {
            lappend row [study::Get [study::Add telescopic $corner $telescopic] $name $format]
        }
        lappend rows $row
    }
    puts "Side by side, schematic netlists (telescopic: TG 2/4 um, VCMI 0.6 V)"
    puts [lodica::table $header $rows]

    # TELESCOPIC HEADROOM
    set rows {}
    set lowest {}
    foreach {label name} {
        {TAIL node (V)} study_tail
        {XMN1 Vds (V)} study_in_vds
        {XMN1 Vdsat (V)} study_in_vdsat
        {XMN3 Vds (V)} study_cas_vds
        {XMN3 Vdsat (V)} study_cas_vdsat
    } {
        set row [list $label]
        foreach corner $study::corners {
            lappend row [study::Get [study::Add telescopic $corner $telescopic] $name %.3f]
        }
        lappend rows $row
    }
    set row [list {lowest saturated output (V)}]
    foreach corner $study::corners {
        set key [study::Add telescopic $corner $telescopic]
        lappend row [format %.3f [expr {[study::Get $key study_tail %.6f] \
            + [study::Get $key study_in_vdsat %.6f] + [study::Get $key study_cas_vdsat %.6f]}]]
    }
    lappend rows $row
    puts "Telescopic, open-loop copy with the outputs at VOCM 0.55 V"
    puts [lodica::table [list {Figure} {*}[lmap c $study::corners {dict get $study::short $c}]] $rows]

    # VOCM
    set rows {}
    foreach vocm $vocm_levels {
        set row [list $vocm]
        foreach corner $study::corners {
            set key [study::Add telescopic $corner [dict merge $telescopic [list vocm $vocm]]]
            lappend row "[study::Get $key a0_db] / [study::Get $key a0_edge_db]"
        }
        lappend rows $row
    }
    puts "Telescopic against VOCM, A0 at VOCM / at VOCM +/-0.16 V (dB)"
    puts [lodica::table [list {VOCM (V)} {*}[lmap c $study::corners {format "%s A0 / edge" [dict get $study::short $c]}]] $rows]

    # INPUT LENGTH
    set rows {}
    foreach l $lengths {
        set options [expr {$l == $input_l ? {} : [list input [list [format %.4g [expr {$aspect * $l}]] $l]]}]
        set row [list $l [format %.4g [expr {$aspect * $l}]]]
        foreach corner $study::corners {
            lappend row [study::Get [study::Add folded $corner $options] a0_db]
        }
        lappend row [study::Get [study::Add folded tt $options] cin_ff %.0f]
        lappend rows $row
    }
    puts "Folded cascode against input length, W/L [format %.4g $aspect], $input_ng fingers, A0 at VOCM"
    puts [lodica::table {{L (um)} {W (um)} {tt (dB)} {ss (dB)} {ff (dB)} {Cin 10 kHz, tt (fF)}} $rows]

    # INPUT CAPACITANCE
    set columns {}
    foreach corner $study::corners {
        lappend columns [list "folded [dict get $study::short $corner]" [study::Add folded $corner]]
    }
    lappend columns [list "telescopic tt" [study::Add telescopic tt $telescopic]]
    set rows {}
    foreach {label format formula} {
        {Cgg with overlaps (fF)} %.1f {$cgg}
        {Cgd with overlap (fF)} %.1f {$cgd}
        {gm_in / gm_cas} %.2f {$ratio}
        {estimate (fF)} %.0f {$cgg + (1 + $ratio) * $cgd}
        {measured at 10 MHz (fF)} %.0f {$cin_hf}
        {measured at 10 kHz (fF)} %.0f {$cin_lf}
        {fold-node gain at 10 MHz} %.2f {$fold_hf}
        {fold-node gain at 10 kHz} %.1f {$fold_lf}
        {Cgg + gain x Cgd, 10 MHz gain (fF)} %.0f {$cgg + $fold_hf * $cgd}
        {Cgg + gain x Cgd, 10 kHz gain (fF)} %.0f {$cgg + $fold_lf * $cgd}
        {cascode gm/gds} %.1f {$cas_gain}
        {A0 over cascode gm/gds} %.1f {pow(10, $a0 / 20) / $cas_gain}
        {conversion feedback factor, estimate} %.4f {[study::Beta [expr {$cgg + (1 + $ratio) * $cgd}]]}
        {conversion feedback factor, 10 kHz value} %.4f {[study::Beta $cin_lf]}
        {A0 x feedback factor, 10 kHz value} %.1f {pow(10, $a0 / 20) * [study::Beta $cin_lf]}
    } {
        set row [list $label]
        foreach column $columns {
            set key [lindex $column 1]
            foreach {var name} {cgg study_cgg cgd study_cgd ratio study_gm_ratio cin_hf cin_hf_ff
                    cin_lf cin_ff fold_hf study_fold_hf fold_lf study_fold_lf cas_gain study_cas_gain
                    a0 a0_db} {
                set $var [study::Get $key $name %.6g]
            }
            set value [expr $formula]
            lappend row [format $format $value]
        }
        lappend rows $row
    }
    puts "Input capacitance, conversion-loop copy"
    puts [lodica::table [list Figure {*}[lmap column $columns {lindex $column 0}]] $rows]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    study::Main $argv
}
