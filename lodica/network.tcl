namespace eval lodica::size {
    variable cmim_area 1.5e-15     ;# F/um2 at cap_typ, scaled by the cap corner
    variable cmim_side 40e-18      ;# F/um of perimeter, the same at every corner
    variable cmim_tc {3.6e-6 2e-9}
    variable cap_scale {typ 1.0 wcs 1.1 bcs 0.9}
    variable vcmi 0.15
    variable vocm 0.55
    variable settle_time 450e-9    ;# phi2 after the clock generator's edges
    variable loop_bound 2e-3       ;# VA,cm that the input common-mode loop leaves
}

# SPECIFICATION

# Corner parameters of the locked specification table, as a dict
proc lodica::size::spec_params {corner {path ""}} {
    lodica::kit::corner $corner
    if {$path eq ""} {
        set path [file join $lodica::root signoff ossa.limits.toml]
    }
    if {![file readable $path]} {
        error "lodica: no specification table $path"
    }
    set fh [open $path]
    set text [::read $fh]
    close $fh
    set blocks [split [regsub -all {\[\[} $text \x01] \x01]
    foreach block $blocks {
        if {![regexp {^corner\]\]} $block]} continue
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name] || $name ne $corner} continue
        if {![regexp -line {^params\s*=\s*\{(.*)\}\s*$} $block -> body]} {
            error "lodica: corner $corner of $path has no params line"
        }
        set params [dict create]
        foreach pair [split $body ,] {
            if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $pair -> key value] || ![string is double -strict $value]} {
                error "lodica: corner $corner of $path: cannot read '[string trim $pair]'"
            }
            dict set params $key [expr {double($value)}]
        }
        return $params
    }
    error "lodica: no corner $corner in $path"
}

proc lodica::size::Param {params key} {
    if {![dict exists $params $key]} {
        error "lodica: the specification gives no $key"
    }
    return [dict get $params $key]
}

# MIM UNIT

# cap_cmim value at a corner: area and sidewall terms of the kit's model
# with its temperature coefficients
proc lodica::size::unit_value {corner w l} {
    variable cmim_area
    variable cmim_side
    variable cmim_tc
    variable cap_scale
    set c [lodica::kit::corner $corner]
    set w [positive "unit w" $w]
    set l [positive "unit l" $l]
    set scale [dict get $cap_scale [dict get $c cap]]
    set dt [expr {[dict get $c temp] - 27.0}]
    lassign $cmim_tc tc1 tc2
    return [expr {($cmim_area * $scale * $w * $l + $cmim_side * 2.0 * ($w + $l))
        * (1.0 + $tc1 * $dt + $tc2 * $dt * $dt)}]
}

# OPERATING POINT

# Unit current of the bias core and the R2 resistance at a corner, from an
# ngspice run of the core with the sized R1 and R2
proc lodica::size::bias_point {corner sizes} {
    foreach name {MN5 MN6 MP7 R1 R2} {
        if {![dict exists $sizes $name]} {
            error "lodica: the size dictionary has no $name"
        }
        set $name [dict get $sizes $name]
    }
    set dir [lodica::kit::run_folder [lodica::build lodica point_$corner]]
    set c [lodica::kit::corner $corner]
    set ratio [dict get $MN6 ng]
    if {abs([dict get $MN6 w] - $ratio * [dict get $MN5 w]) > 1e-9} {
        error "lodica: MN6 is not [dict get $MN6 ng] fingers of MN5"
    }
    set deck [join [list "bias core and R2" [lodica::kit::libraries $corner] \
        {*}[bias_core [dict get $c vdd] [dict get $MP7 w] [dict get $MP7 l] \
            [dict get $MN5 w] [dict get $MN5 l] $ratio [dict get $R1 w] [dict get $R1 l]u] \
        "Ir2 0 rc 1u" \
        "XR2 rc 0 0 rppd w=[dict get $R2 w]u l=[dict get $R2 l]u m=1 b=0" \
        ".control" "op" \
        "let current = i(vm)" "let r2 = v(rc) / 1u" \
        "echo \"point \$&current \$&r2\"" \
        ".endc" ".end" ""] \n]
    set out [lodica::kit::run_deck $dir point.sp $deck]
    if {![regexp -line {^point (\S+) (\S+)$} $out -> current r2]
            || ![string is double -strict $current] || ![string is double -strict $r2]
            || $current <= 0 || $r2 <= 0} {
        error "lodica: the bias core run at $corner printed no current and R2 (see $dir)"
    }
    return [dict create unit_current $current r2_ohm $r2]
}

# Table point of one device carrying a current, VDS held inside the table
proc lodica::size::Device {device corner entry current vds} {
    set width [expr {[dict get $entry w] * [dict get $entry m]}]
    set vds [expr {min(0.9, max(0.05, $vds))}]
    set at [at_density $device $corner [expr {$current / $width}] [dict get $entry l] $vds]
    set gm [expr {[dict get $at gm_id] * $current}]
    return [dict create gm $gm gds [expr {$gm / [dict get $at gm_gds]}] \
        cgg [expr {[dict get $at cgg_w] * $width}] cgd [expr {[dict get $at cgd_w] * $width}] \
        vgs [dict get $at vgs] vds $vds]
}

# Amplifier at a corner from the tables: input gm, input capacitance, A0 and
# current. The cascode current is the small difference of the sink and input
# currents, so the sinks are taken at the fold level as mirrors of the MN5
# diode, and the fold level is I R2 plus the VCN replica's VGS minus the
# cascode's, found together. Outputs sit at VOCM, the tail one VSG above
# VCMI, and the PMOS cascode has the design's drop.
proc lodica::size::operating {corner design sizes} {
    variable vcmi
    variable vocm
    set c [lodica::kit::corner $corner]
    set bias [bias_point $corner $sizes]
    set unit [dict get $bias unit_current]
    set tail_units [get $design amp tail_units]
    set input [expr {$tail_units * $unit / 2.0}]
    set nmos sg13_lv_nmos
    set pmos sg13_lv_pmos

    # FOLD LEVEL AND CASCODE CURRENT
    foreach name {MN1 MN3 MN5 MN7} {
        if {![dict exists $sizes $name]} {
            error "lodica: the size dictionary has no $name"
        }
        set $name [dict get $sizes $name]
    }
    set v5 [diode_vgs $nmos $corner [expr {$unit / ([dict get $MN5 w] * [dict get $MN5 m])}] [dict get $MN5 l]]
    set v7 [diode_vgs $nmos $corner [expr {$unit / ([dict get $MN7 w] * [dict get $MN7 m])}] [dict get $MN7 l]]
    set sink_width [expr {[dict get $MN1 w] * [dict get $MN1 m]}]
    set cascode_width [expr {[dict get $MN3 w] * [dict get $MN3 m]}]
    set fold [expr {$unit * [dict get $bias r2_ohm]}]
    set settled 0
    for {set i 0} {$i < 30} {incr i} {
        set drain [expr {min(0.9, max(0.05, $fold))}]
        set sink_current [expr {[dict get [at_vgs $nmos $corner $v5 [dict get $MN1 l] $drain] id_w] * $sink_width}]
        set cascode [expr {$sink_current - $input}]
        if {$cascode <= 0} {
            error "lodica: at $corner the sinks carry [format %.3g $sink_current] A, no more than the input's [format %.3g $input] A"
        }
        set vgs_cascode [vgs_at $nmos $corner [expr {$cascode / $cascode_width}] [dict get $MN3 l] \
            [expr {min(0.9, max(0.05, $vocm - $fold))}]]
        set next [expr {$unit * [dict get $bias r2_ohm] + $v7 - $vgs_cascode}]
        if {abs($next - $fold) < 1e-5} {
            set settled 1
            break
        }
        set fold [expr {($fold + $next) / 2.0}]
    }
    if {!$settled} {
        error "lodica: the fold level at $corner did not settle in 30 steps"
    }
    set sink_units [expr {$sink_current / $unit}]

    set in [Device $pmos $corner [dict get $sizes MP1] $input 0.35]
    set in [Device $pmos $corner [dict get $sizes MP1] $input \
        [expr {$vcmi + [dict get $in vgs] - $fold}]]
    set sink [Device $nmos $corner [dict get $sizes MN1] [expr {$sink_units * $unit}] $fold]
    set ncas [Device $nmos $corner [dict get $sizes MN3] $cascode [expr {$vocm - $fold}]]
    set pdrop [dict get [get $design amp pcascode] vds]
    set pcas [Device $pmos $corner [dict get $sizes MP3] $cascode $pdrop]
    set load [Device $pmos $corner [dict get $sizes MP5] $cascode \
        [expr {[dict get $c vdd] - $vocm - $pdrop}]]

    # output resistance of the two cascoded halves, body effect left out
    set ro_fold [expr {1.0 / ([dict get $sink gds] + [dict get $in gds])}]
    set ro_ncas [expr {1.0 / [dict get $ncas gds]}]
    set ro_pcas [expr {1.0 / [dict get $pcas gds]}]
    set down [expr {$ro_ncas + [dict get $ncas gm] * $ro_ncas * $ro_fold}]
    set up [expr {$ro_pcas + [dict get $pcas gm] * $ro_pcas / [dict get $load gds]}]
    set rout [expr {$down * $up / ($down + $up)}]

    set cin [lodica::ossa::input_capacitance [dict get $in cgg] [dict get $in cgd] \
        [dict get $in gm] [dict get $ncas gm]]
    # tail, two cascode branches, the core's two branches, VCN, VCP and VBREF
    set current [expr {$unit * ($tail_units + 2.0 * ($sink_units - $tail_units / 2.0) + 4.0)}]
    return [dict create unit_current $unit fold $fold r2_ohm [dict get $bias r2_ohm] \
        gm_in [dict get $in gm] gm_cas [dict get $ncas gm] \
        cgg [dict get $in cgg] cgd [dict get $in cgd] cin $cin \
        rout $rout a0 [expr {[dict get $in gm] * $rout}] current $current]
}

# CAPACITOR NETWORK

proc lodica::size::Units {name value} {
    if {![string is integer -strict $value] || $value < 1} {
        error "lodica: $name must be a whole number of units, got '$value'"
    }
    return $value
}

proc lodica::size::Cap {w l count} {
    return [dict create model cap_cmim w $w l $l m $count]
}

# Input parasitic of the specification's nominal sensor (pad and both ESD)
proc lodica::size::nominal_parasitic {params} {
    return [expr {[Param $params c_pad] + [Param $params c_esd_vdd] + [Param $params c_esd_vss]}]
}

# Capacitances of the network at a corner, in F, from the unit counts
proc lodica::size::Network {corner design amp_sizes net_sizes} {
    set w [get $design unit w]
    set l [get $design unit l]
    set unit [unit_value $corner $w $l]
    set values [dict create unit $unit]
    foreach {key name} {ci CIP ch CHP cc CCP ccomp CKP} {
        if {![dict exists $net_sizes $name]} {
            error "lodica: the network sizes have no $name"
        }
        set entry [dict get $net_sizes $name]
        if {[dict get $entry model] ne "cap_cmim" || [dict get $entry w] != $w || [dict get $entry l] != $l} {
            error "lodica: $name is not a count of the $w x $l um unit"
        }
        dict set values $key [expr {[Units "$name m" [dict get $entry m]] * $unit}]
    }
    foreach {key name} {c1 C1 c2 C3} {
        if {![dict exists $amp_sizes $name]} {
            error "lodica: the amplifier sizes have no $name"
        }
        dict set values $key [expr {[Units "$name m" [dict get $amp_sizes $name m]] * $unit}]
    }
    return $values
}

# Figures of one corner and input parasitic: loop, settling, the terms of
# the held output's gain error and the current. OPTIONS: -cp F, -va_cm V,
# -coupling F, -point DICT (an operating point already found).
proc lodica::size::corner_figures {corner design amp_sizes net_sizes args} {
    variable settle_time
    variable loop_bound
    set params [spec_params $corner]
    set options [dict merge [dict create -cp [nominal_parasitic $params] -va_cm 0.0 -coupling 0.0 -point ""] $args]
    foreach key [dict keys $options] {
        if {$key ni {-cp -va_cm -coupling -point}} {
            error "lodica: unknown option $key"
        }
    }
    set cp [lodica::ossa::Capacitance "input parasitic" [dict get $options -cp]]
    set va_cm [lodica::ossa::Number VA,cm [dict get $options -va_cm]]
    set coupling [lodica::ossa::Number "A-to-output coupling" [dict get $options -coupling]]
    if {$coupling < 0} {
        error "lodica: the A-to-output coupling must not be negative, got $coupling"
    }
    set point [dict get $options -point]
    if {$point eq ""} {
        set point [operating $corner $design $amp_sizes]
    }
    set caps [Network $corner $design $amp_sizes $net_sizes]
    dict with caps {}
    set vr [Param $params vref]
    set c_rest [Param $params c_rest]
    set a0 [dict get $point a0]
    set gm [dict get $point gm_in]
    set cin [dict get $point cin]

    # LOOP
    set net [dict create ci $ci ca [expr {$c_rest + $cp + $ccomp}] cc $cc cin $cin ch $ch]
    set loop [lodica::ossa::loop $net $a0]
    set beta [expr {[dict get $loop k] / [dict get $loop noise_gain]}]
    set c_a [expr {$c_rest + $cp + $ccomp + $cc * $cin / ($cc + $cin)}]
    set ci_series [expr {$ci * $c_a / ($ci + $c_a)}]

    # PHI2 SETTLING, C2 SHARED IN PHI1 (eq. 27)
    set load [expr {$ch + $c1 + $ci_series}]
    set tau [expr {$load / ($beta * $gm)}]
    set step [expr {[lodica::ossa::recovery_eq27 1.0 $ci_series $c1 $ch]}]
    set residue [expr {exp(-$settle_time / $tau)}]

    # HELD OUTPUT
    set holding [lodica::ossa::holding_error_eq22 1.0 $a0]
    set static [expr {1.0 - [lodica::ossa::settled $net $a0]}]
    set finite [expr {$static - $holding}]
    set recovery [expr {$step * $residue}]
    set common [expr {$va_cm / $vr}]
    set coupled [expr {$coupling / ($ci + $coupling)}]

    # VA,CM WITHOUT THE INPUT LOOP, K stepped for the nominal Ccomp
    set units [dict get $net_sizes CKP m]
    set k_step [expr {$vr * $c_rest / ($units * [unit_value tt [get $design unit w] [get $design unit l]])}]
    set va_open [expr {($c_rest * $vr - $ccomp * $k_step)
        / ($c_rest + $cp + $ccomp + $ci + $cc * $cin / ($cc + $cin))}]

    # CURRENT: the amplifier from the tables, VREF from the sensor, the rest
    # at the plan's figures until those cells exist
    set vref_current [expr {2.0 * $c_rest * $vr * [Param $params fclk]}]
    set planned 9e-6
    set holding_check [lodica::ossa::holding_condition $ch $cc $a0]
    set cc_check [lodica::ossa::cc_rule $cc $cin]
    return [dict create corner $corner point $point cp $cp a0 $a0 gm $gm cin $cin \
        ci $ci ch $ch cc $cc ccomp $ccomp c1 $c1 c2 $c2 unit $unit \
        noise_gain [dict get $loop noise_gain] k [dict get $loop k] beta $beta \
        load $load tau $tau step $step residue $residue \
        holding $holding finite_gain $finite recovery $recovery \
        va_cm $va_cm va_cm_term $common coupling $coupling coupling_term $coupled \
        total [expr {$holding + $finite + $recovery + $common + $coupled}] \
        va_open $va_open k_step $k_step loop_bound_term [expr {$loop_bound / $vr}] \
        amp_current [dict get $point current] vref_current $vref_current planned_current $planned \
        active_current [expr {[dict get $point current] + $vref_current + $planned}] \
        holding_ok [dict get $holding_check ok] holding_note [dict get $holding_check note] \
        cc_ok [dict get $cc_check ok] cc_note [dict get $cc_check note]]
}

# Ccomp units: K steps from VREF to VK2 = VREF - VR C_rest / Ccomp when VA,cm
# is held at VSS. The count whose VK2 over the cap corners sits nearest the
# middle of the design's range, with every corner inside it.
proc lodica::size::ccomp_units {design} {
    lassign [get $design loop vk2] low high
    set low [positive "least VK2" $low]
    set high [positive "greatest VK2" $high]
    if {$high <= $low} {
        error "lodica: the VK2 range must rise, got $low to $high"
    }
    set w [get $design unit w]
    set l [get $design unit l]
    set params [spec_params tt]
    set vr [Param $params vref]
    set c_rest [Param $params c_rest]
    set least [expr {int(ceil($c_rest / [unit_value tt $w $l]))}]
    set best ""
    for {set units $least} {$units <= 4 * $least} {incr units} {
        set levels [vk2_levels $design $units]
        set lowest [tcl::mathfunc::min {*}[dict values $levels]]
        set highest [tcl::mathfunc::max {*}[dict values $levels]]
        if {$lowest < $low || $highest > $high} continue
        set off [expr {abs(($lowest + $highest) / 2.0 - ($low + $high) / 2.0)}]
        if {$best eq "" || $off < [lindex $best 1]} {
            set best [list $units $off]
        }
    }
    if {$best eq ""} {
        error "lodica: no Ccomp count keeps VK2 inside $low to $high V at every corner"
    }
    return [lindex $best 0]
}

# VK2 at each corner for UNITS of Ccomp: corner -> V
proc lodica::size::vk2_levels {design units} {
    set levels [dict create]
    foreach corner [lodica::kit::corner_names] {
        set params [spec_params $corner]
        set vr [Param $params vref]
        set ccomp [expr {$units * [unit_value $corner [get $design unit w] [get $design unit l]]}]
        dict set levels $corner [expr {$vr - $vr * [Param $params c_rest] / $ccomp}]
    }
    return $levels
}

# CC units: the largest need of the corners, a dict corner -> units
proc lodica::size::cc_units {needs} {
    set most 0
    dict for {corner need} $needs {
        set most [expr {max($most, [Units "CC need at $corner" $need])}]
    }
    if {$most == 0} {
        error "lodica: no corner gives a CC need"
    }
    return $most
}

# CH count of a scan {units worst ok ...}. Among the counts that meet the
# holding condition, the largest whose worst recovery error stays within
# BUDGET, since a larger CH settles the hold loop faster; without BUDGET, or
# when no count meets it, the least worst recovery, the smaller count on a tie.
proc lodica::size::pick_ch {scan {budget ""}} {
    set within ""
    set best ""
    foreach {units worst ok} $scan {
        if {!$ok} continue
        if {$budget ne "" && $worst <= $budget && ($within eq "" || $units > $within)} {
            set within $units
        }
        if {$best eq "" || $worst < [lindex $best 1]
                || ($worst == [lindex $best 1] && $units < [lindex $best 0])} {
            set best [list $units $worst]
        }
    }
    if {$best eq ""} {
        error "lodica: no CH count of the scan meets the holding condition"
    }
    if {$within ne ""} {
        return $within
    }
    return [lindex $best 0]
}

# Unit counts of Ci, Ccomp, CC and CH. CC meets the CC rule at every corner,
# Ccomp keeps VK2 inside the design's range, and CH is picked by pick_ch from
# the worst recovery error of every corner and parasitic.
proc lodica::size::network {design amp_sizes} {
    set w [get $design unit w]
    set l [get $design unit l]
    set params [spec_params tt]
    set unit_tt [unit_value tt $w $l]
    set ci_units [expr {max(1, int(round([Param $params ci_nom] / $unit_tt)))}]
    set ccomp_units [ccomp_units $design]
    set ratio [positive cc_ratio [get $design network cc_ratio]]

    set points [dict create]
    set needs [dict create]
    foreach corner [lodica::kit::corner_names] {
        set point [operating $corner $design $amp_sizes]
        dict set points $corner $point
        dict set needs $corner [expr {int(ceil($ratio * [dict get $point cin] / [unit_value $corner $w $l] - 1e-9))}]
    }
    set cc_units [cc_units $needs]

    lassign [get $design network ch_units] least most
    Units "least CH" $least
    Units "most CH" $most
    set report {}
    for {set units $least} {$units <= $most} {incr units} {
        set sizes [dict create CIP [Cap $w $l $ci_units] CHP [Cap $w $l $units] \
            CCP [Cap $w $l $cc_units] CKP [Cap $w $l $ccomp_units]]
        set worst 0.0
        set ok 1
        dict for {corner point} $points {
            set cp_values [list [Param $params cp_low] [nominal_parasitic $params] [Param $params cp_high]]
            foreach cp $cp_values {
                set figures [corner_figures $corner $design $amp_sizes $sizes -cp $cp -point $point]
                set worst [expr {max($worst, [dict get $figures recovery])}]
                set ok [expr {$ok && [dict get $figures holding_ok]}]
            }
        }
        lappend report $units $worst $ok
    }
    set ch_units [pick_ch $report [positive "recovery budget" [get $design network recovery_budget]]]

    set sizes [dict create]
    foreach side {P N} {
        dict set sizes CI$side [Cap $w $l $ci_units]
        dict set sizes CH$side [Cap $w $l $ch_units]
        dict set sizes CC$side [Cap $w $l $cc_units]
        dict set sizes CK$side [Cap $w $l $ccomp_units]
    }
    return [list $sizes [dict create points $points ch_scan $report]]
}

# PREDICTION

# Gain error of the held output at a corner, from the design, both size
# dictionaries and the corner's tables. Returns the figures of corner_figures.
proc lodica::size::predict {design amp_path net_path corner args} {
    lodica::kit::root [get $design kit]
    lodica::kit::corner $corner
    set amp_sizes [read $amp_path]
    set net_sizes [read $net_path]
    return [corner_figures $corner $design $amp_sizes $net_sizes {*}$args]
}

# Lines that the front end prints for a prediction
proc lodica::size::prediction_lines {figures} {
    set lines {}
    foreach {key label scale unit} {
        a0 "A0 from the tables" 1 ""
        gm "input gm per side" 1e6 uS
        cin "input capacitance" 1e15 fF
        noise_gain "noise gain 1/beta" 1 ""
        tau "phi2 time constant" 1e9 ns
        holding "holding error, eq. 22" 100 %
        finite_gain "finite-gain term, eq. 25 with the noise gain" 100 %
        recovery "recovery step times residue" 100 %
        va_cm_term "VA,cm term" 100 %
        coupling_term "A-to-output coupling" 100 %
    } {
        lappend lines [format "%-46s %10.4g %s" $label [expr {[dict get $figures $key] * $scale}] $unit]
    }
    foreach key {holding_note} {
        if {[dict get $figures $key] ne ""} {
            lappend lines "note: [dict get $figures $key]"
        }
    }
    lappend lines [format "predicted_error_pct = %.4g" [expr {[dict get $figures total] * 100}]]
    return $lines
}

# Budget rows of the plan recomputed at every corner, as an RST table.
# Gain error total: held-output terms at the nominal parasitic with VA,cm at
# the input loop's bound; the parasitic shift is the change of the held
# output from cp_low to cp_high.
proc lodica::size::budget_lines {design amp_sizes net_sizes} {
    variable loop_bound
    set params [spec_params tt]
    set nominal [nominal_parasitic $params]
    set rows [dict create]
    set corners [lodica::kit::corner_names]
    foreach corner $corners {
        set point [operating $corner $design $amp_sizes]
        set vr [Param [spec_params $corner] vref]
        set low [corner_figures $corner $design $amp_sizes $net_sizes -cp [Param $params cp_low] -point $point]
        set mid [corner_figures $corner $design $amp_sizes $net_sizes -cp $nominal -point $point -va_cm $loop_bound]
        set high [corner_figures $corner $design $amp_sizes $net_sizes -cp [Param $params cp_high] -point $point]
        set shift [expr {[dict get $high total] - [dict get $low total]}]
        foreach {label value format} [list \
            "A0 (dB)" [expr {20 * log10([dict get $mid a0])}] %.1f \
            "input gm per side (uS)" [expr {[dict get $mid gm] * 1e6}] %.0f \
            "input capacitance (fF)" [expr {[dict get $mid cin] * 1e15}] %.0f \
            "CC over input capacitance" [expr {[dict get $mid cc] / [dict get $mid cin]}] %.2f \
            "feedback factor, nominal / 4 pF" [format "%.4f / %.4f" [dict get $mid beta] [dict get $high beta]] %s \
            "tau (ns), nominal / 4 pF" [format "%.0f / %.0f" [expr {[dict get $mid tau] * 1e9}] [expr {[dict get $high tau] * 1e9}]] %s \
            "recovery step (%)" [expr {[dict get $mid step] * 100}] %.1f \
            "settling residue (%), nominal / 4 pF" [format "%.3f / %.2f" [expr {[dict get $mid residue] * 100}] [expr {[dict get $high residue] * 100}]] %s \
            "recovery step times residue (%), nominal / 4 pF" [format "%.3f / %.3f" [expr {[dict get $mid recovery] * 100}] [expr {[dict get $high recovery] * 100}]] %s \
            "holding error, eq. 22 (%)" [expr {[dict get $mid holding] * 100}] %.3f \
            "finite-gain term (%)" [expr {[dict get $mid finite_gain] * 100}] %.3f \
            "VA,cm term at the loop's 2 mV (%)" [expr {[dict get $mid va_cm_term] * 100}] %.2f \
            "VA,cm without the input loop (mV)" [expr {[dict get $mid va_open] * 1e3}] %.1f \
            "gain error total, nominal (%)" [expr {[dict get $mid total] * 100}] %.2f \
            "gain error total, 4 pF (%)" [expr {([dict get $high total] + $loop_bound / $vr) * 100}] %.2f \
            "parasitic shift, 0.5 to 4 pF (%)" [expr {$shift * 100}] %.2f \
            "amplifier current (uA)" [expr {[dict get $mid amp_current] * 1e6}] %.1f \
            "active current with VREF and planned cells (uA)" [expr {[dict get $mid active_current] * 1e6}] %.1f] {
            dict lappend rows $label [format $format $value]
        }
    }
    set width [expr {max(5, [tcl::mathfunc::max {*}[lmap label [dict keys $rows] {string length $label}]])}]
    set cells {}
    set column 0
    foreach corner $corners {
        set widest [string length $corner]
        foreach values [dict values $rows] {
            set widest [expr {max($widest, [string length [lindex $values $column]])}]
        }
        lappend cells $widest
        incr column
    }
    set rule [join [concat [list [string repeat = $width]] [lmap w $cells {string repeat = $w}]] "  "]
    set lines [list $rule [string trimright [join [concat [list [format %-*s $width Figure]] [lmap w $cells c $corners {format %-*s $w $c}]] "  "]] $rule]
    dict for {label values} $rows {
        lappend lines [string trimright [join [concat [list [format %-*s $width $label]] [lmap w $cells v $values {format %-*s $w $v}]] "  "]]
    }
    lappend lines $rule
    return $lines
}

# Crossover of the phase-2 loop for a given A node capacitance CA (to ground,
# without CC) and output load LOAD besides CH, C1 and Ci in series with the A
# node, as amp_ac sets it up. C2 counts when WITH_C2 is true (amp_ac holds
# PH4 high).
proc lodica::size::convert_crossover {figures ca load {with_c2 1}} {
    set ci [dict get $figures ci]
    set cc [dict get $figures cc]
    set cin [dict get $figures cin]
    set ca [lodica::ossa::Capacitance "A node capacitance" $ca]
    set load [lodica::ossa::Number "output load" $load]
    set series [expr {$cc * $cin / ($cc + $cin)}]
    set k [expr {$cc / ($cc + $cin)}]
    set noise_gain [expr {($ci + $ca + $series) / $ci}]
    set c_a [expr {$ca + $series}]
    set total [expr {[dict get $figures ch] + [dict get $figures c1] + $load
        + $ci * $c_a / ($ci + $c_a) + ($with_c2 ? [dict get $figures c2] : 0.0)}]
    return [expr {$k / $noise_gain * [dict get $figures gm] / (2 * 3.14159265358979 * $total)}]
}
