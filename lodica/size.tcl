namespace eval lodica::size {
    variable rppd_sheet 260.0     ;# ohm per square, kit symbol's formula
    variable rppd_contact 70e-6   ;# ohm m, over the width
}

proc lodica::size::read_design {path} {
    if {![file readable $path]} {
        error "lodica: no design file $path"
    }
    set design [dict create]
    if {[catch {source $path} message]} {
        error "lodica: $path does not read: $message"
    }
    foreach key {kit corner bias amp fixed unit network cmfb} {
        if {![dict exists $design $key]} {
            error "lodica: $path has no '$key'"
        }
    }
    return $design
}

proc lodica::size::get {design args} {
    if {![dict exists $design {*}$args]} {
        error "lodica: the design has no [join $args .]"
    }
    set value [dict get $design {*}$args]
    return $value
}

proc lodica::size::positive {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "lodica: $name must be a positive number, got '$value'"
    }
    return $value
}

# Table point where FIELD (id_w or vgs, both falling with gm/ID) has VALUE,
# by bisection on gm/ID
proc lodica::size::Bisect {device corner field value l vds} {
    set low 3.0
    set at_low [lodica::gmid::lookup $device $corner $low $l $vds]

    # weak inversion in the cold reaches past 28; take the highest gm/ID the table has
    for {set high 40.0} {$high > 20.0} {set high [expr {$high - 1.0}]} {
        if {![catch {lodica::gmid::lookup $device $corner $high $l $vds} at_high]} break
    }
    if {$high <= 20.0} {
        error "lodica: the $device table at $corner reaches no gm/ID of 20 at L $l um"
    }
    if {$value > [dict get $at_low $field] || $value < [dict get $at_high $field]} {
        error "lodica: $field $value at L $l um lies outside gm/ID $low to $high"
    }
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        set at [lodica::gmid::lookup $device $corner $middle $l $vds]
        if {[dict get $at $field] > $value} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [dict set at gm_id $middle]
}

proc lodica::size::at_density {device corner id_w l vds} {
    return [Bisect $device $corner id_w $id_w $l $vds]
}

proc lodica::size::at_vgs {device corner vgs l vds} {
    return [Bisect $device $corner vgs $vgs $l $vds]
}

# Diode-connected device carrying a current density: VDS equals VGS
proc lodica::size::diode_vgs {device corner id_w l} {
    set vgs 0.4
    for {set i 0} {$i < 20} {incr i} {
        set next [vgs_at $device $corner $id_w $l [expr {min(0.9, max(0.05, $vgs))}]]
        if {abs($next - $vgs) < 1e-5} {
            return $next
        }
        set vgs $next
    }
    error "lodica: the diode's VGS at $corner did not settle in 20 steps"
}

proc lodica::size::vgs_at {device corner id_w l vds} {
    return [dict get [at_density $device $corner $id_w $l $vds] vgs]
}

# rppd length in um for a resistance, from the kit symbol's formula
proc lodica::size::rppd_length {ohms width} {
    variable rppd_sheet
    variable rppd_contact
    set w [expr {$width * 1e-6}]
    set body [expr {$ohms - $rppd_contact / $w}]
    if {$body <= 0} {
        error "lodica: $ohms ohm is below the contact resistance of a $width um rppd"
    }
    return [expr {round($body * ($w + 6e-9) / $rppd_sheet * 1e6 * 2) / 2.0}]
}

proc lodica::size::rppd_ohms {length width} {
    variable rppd_sheet
    variable rppd_contact
    set w [expr {$width * 1e-6}]
    return [expr {$rppd_contact / $w + $rppd_sheet * $length * 1e-6 / ($w + 6e-9)}]
}

# Element lines of the constant-gm core with the supply meter Vm; R1's
# length is SPICE text. Istart (1 nA, 0.06 % of the unit) stands in for the
# start-up circuit.
proc lodica::size::bias_core {vdd pw pl nw nl ratio rw r1_length} {
    return [list "Vdd vdd 0 $vdd" "Vm vdd top 0" \
        "XMP7 vbp vbp top vdd sg13_lv_pmos w=${pw}u l=${pl}u ng=1 m=1" \
        "XMP8 nb1 vbp vdd vdd sg13_lv_pmos w=${pw}u l=${pl}u ng=1 m=1" \
        "XMN5 nb1 nb1 0 0 sg13_lv_nmos w=${nw}u l=${nl}u ng=1 m=1" \
        "XMN6 vbp nb1 rs 0 sg13_lv_nmos w=[expr {$ratio * $nw}]u l=${nl}u ng=$ratio m=1" \
        "XR1 rs 0 0 rppd w=${rw}u l=$r1_length m=1 b=0" \
        "Istart vbp nb1 1n"]
}

# R1 length that gives the unit current, from an ngspice run of the bias core.
# The table estimate misses the core's drain levels and the rppd model's own
# sheet value by about 30 %, so the core is simulated over a range of lengths.
proc lodica::size::bias_length {corner unit ratio finger length pfinger plength width} {
    set lengths {}
    for {set l 20} {$l <= 400} {incr l 5} {
        lappend lengths $l
    }
    set dir [lodica::kit::run_folder [lodica::build lodica bias_$corner]]
    set c [lodica::kit::corner $corner]
    set deck [join [list "bias core" [lodica::kit::libraries $corner] \
        ".param len=100" \
        {*}[bias_core [dict get $c vdd] $pfinger $plength $finger $length $ratio $width {{len*1e-6}}] \
        ".control" \
        "foreach len $lengths" \
        "  alterparam len = \$len" \
        "  reset" \
        "  op" \
        "  let current = i(vm)" \
        "  echo \"bias \$len \$&current\"" \
        "end" \
        ".endc" ".end" ""] \n]
    set out [lodica::kit::run_deck $dir bias.sp $deck]

    set points {}
    foreach {-> l current} [regexp -all -inline -line {^bias (\S+) (\S+)$} $out] {
        if {![string is double -strict $current]} {
            error "lodica: bias core run gave '$current' at R1 length $l"
        }
        lappend points $l $current
    }
    if {[llength $points] != 2 * [llength $lengths]} {
        error "lodica: bias core run gave [expr {[llength $points] / 2}] of [llength $lengths] points (see $dir)"
    }

    # current falls with length; take the first pair that brackets the unit
    foreach {l1 i1} [lrange $points 0 end-2] {l2 i2} [lrange $points 2 end] {
        if {$i1 >= $unit && $i2 <= $unit} {
            set l [expr {$l1 + ($i1 - $unit) / ($i1 - $i2) * ($l2 - $l1)}]
            return [expr {round($l * 2) / 2.0}]
        }
    }
    error "lodica: no R1 length from 20 to 400 um gives [format %.3g $unit] A at $corner"
}

proc lodica::size::mos {model w l ng} {
    return [dict create model $model w [expr {double($w)}] l $l ng $ng m 1]
}

# Fingers of a fixed width that carry a current at a gm/ID
proc lodica::size::fingers {device corner point id} {
    set w [lodica::gmid::width $device $corner [dict get $point gm_id] \
        [dict get $point l] [dict get $point vds] $id]
    set finger [dict get $point finger]
    if {[dict exists $point even] && [dict get $point even]} {
        return [expr {max(2, 2 * int(round($w / $finger / 2.0)))}]
    }
    return [expr {max(1, int(round($w / $finger)))}]
}

# Amplifier cell: size dictionary and the figures it was sized for
proc lodica::size::amp {design} {
    set corner [get $design corner]
    lodica::kit::corner $corner
    set nmos sg13_lv_nmos
    set pmos sg13_lv_pmos

    # BIAS UNIT
    set unit [positive unit_current [get $design bias unit_current]]
    set ratio [positive ratio [get $design bias ratio]]
    set nf [get $design bias nmos_finger]
    set nl [get $design bias nmos_length]
    set pf [get $design bias pmos_finger]
    set pl [get $design bias pmos_length]
    set rw [get $design bias resistor_width]
    set v5 [vgs_at $nmos $corner [expr {$unit / $nf}] $nl 0.3]
    set v6 [vgs_at $nmos $corner [expr {$unit / ($nf * $ratio)}] $nl 0.5]
    set r1_table [expr {($v5 - $v6) / $unit}]
    if {$r1_table <= 0} {
        error "lodica: the constant-gm core gives no resistance (VGS $v5 against $v6 V)"
    }
    set r1_length [bias_length $corner $unit $ratio $nf $nl $pf $pl $rw]
    set r1 [expr {[rppd_ohms $r1_length $rw]}]
    set r2 [expr {[positive fold_voltage [get $design bias fold_voltage]] / $unit}]

    # CORE CURRENTS
    set tail_units [get $design amp tail_units]
    set sink_units [get $design amp sink_units]
    set input [expr {$tail_units * $unit / 2.0}]
    set cascode [expr {$sink_units * $unit - $input}]
    if {$cascode <= 0} {
        error "lodica: sinks of $sink_units units carry less than one input device"
    }

    # DEVICES FROM THE TABLES
    set in [get $design amp input]
    set nc [get $design amp ncascode]
    set pc [get $design amp pcascode]
    set in_ng [fingers $pmos $corner $in $input]
    set nc_ng [fingers $nmos $corner $nc $cascode]
    set pc_ng [fingers $pmos $corner $pc $cascode]
    set nc_w [expr {$nc_ng * [dict get $nc finger]}]
    set replica_w [expr {max(0.5, round(2 * $nc_w * $unit / $cascode) / 2.0)}]

    # LOADS AGAINST THE VBREF DIODE
    set load [get $design amp load]
    set reference [expr {$unit / 2.0}]
    set load_ng [expr {max(1, int(round($cascode / $reference)))}]
    set load_w [expr {$load_ng * [dict get $load finger]}]

    set sizes [dict create]
    set in_w [expr {$in_ng * [dict get $in finger]}]
    dict set sizes MP0 [mos $pmos [expr {$tail_units * $pf}] $pl $tail_units]
    dict set sizes MP1 [mos $pmos $in_w [dict get $in l] $in_ng]
    dict set sizes MP2 [mos $pmos $in_w [dict get $in l] $in_ng]
    dict set sizes MN1 [mos $nmos [expr {$sink_units * $nf}] $nl $sink_units]
    dict set sizes MN2 [mos $nmos [expr {$sink_units * $nf}] $nl $sink_units]
    dict set sizes MN3 [mos $nmos $nc_w [dict get $nc l] $nc_ng]
    dict set sizes MN4 [mos $nmos $nc_w [dict get $nc l] $nc_ng]
    set pc_w [expr {$pc_ng * [dict get $pc finger]}]
    dict set sizes MP3 [mos $pmos $pc_w [dict get $pc l] $pc_ng]
    dict set sizes MP4 [mos $pmos $pc_w [dict get $pc l] $pc_ng]
    dict set sizes MP5 [mos $pmos $load_w [dict get $load l] $load_ng]
    dict set sizes MP6 [mos $pmos $load_w [dict get $load l] $load_ng]
    dict set sizes MP7 [mos $pmos $pf $pl 1]
    dict set sizes MP8 [mos $pmos $pf $pl 1]
    dict set sizes MP10 [mos $pmos $pf $pl 1]
    dict set sizes MN5 [mos $nmos $nf $nl 1]
    dict set sizes MN6 [mos $nmos [expr {$ratio * $nf}] $nl $ratio]
    dict set sizes MN7 [mos $nmos $replica_w [dict get $nc l] 1]
    dict set sizes MN9 [mos $nmos [expr {$nf / 2.0}] $nl 1]
    dict set sizes MN10 [mos $nmos [expr {$nf / 2.0}] $nl 1]
    dict set sizes MP12 [mos $pmos [dict get $load finger] [dict get $load l] 1]
    set vcp [get $design amp vcp_diode]
    dict set sizes MP11 [mos $pmos [dict get $vcp w] [dict get $vcp l] 1]
    dict set sizes R1 [dict create model rppd w $rw l $r1_length b 0 m 1]
    dict set sizes R2 [dict create model rppd w $rw l [rppd_length $r2 $rw] b 0 m 1]
    dict for {name entry} [get $design fixed] {
        dict set sizes $name $entry
    }

    # CMFB
    set unit_w [positive "unit w" [get $design unit w]]
    set unit_l [positive "unit l" [get $design unit l]]
    foreach {name cap} {C1 c1 C2 c1 C3 c2 C4 c2} {
        set count [get $design cmfb $cap]
        if {![string is integer -strict $count] || $count < 1} {
            error "lodica: cmfb $cap must be a whole number of units, got '$count'"
        }
        dict set sizes $name [dict create model cap_cmim w $unit_w l $unit_l m $count]
    }
    set switch [get $design cmfb switch]
    foreach k {20 21 22 23 24 25 26 27} {
        dict set sizes MN$k [mos $nmos [dict get $switch nmos] [dict get $switch l] 1]
        dict set sizes MP$k [mos $pmos [dict get $switch pmos] [dict get $switch l] 1]
    }

    set figures [dict create input_current $input cascode_current $cascode \
        r1_ohm $r1 r1_table_ohm $r1_table r2_ohm $r2 \
        input_gm [expr {[dict get $in gm_id] * $input}] \
        cascode_gm [expr {[dict get $nc gm_id] * $cascode}]]
    return [list $sizes $figures]
}

# Size dictionary file, one instance a line in name order
proc lodica::size::write {sizes path} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    foreach name [lsort -dictionary [dict keys $sizes]] {
        puts $fh [list $name [dict get $sizes $name]]
    }
    close $fh
    return $path
}

proc lodica::size::read {path} {
    if {![file readable $path]} {
        error "lodica: no size dictionary $path"
    }
    set fh [open $path]
    set text [::read $fh]
    close $fh
    set sizes [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} count] || $count != 2 || [catch {dict size [lindex $line 1]}]} {
            error "lodica: $path line $number is not 'NAME {key value ...}'"
        }
        set entry [lindex $line 1]
        if {![dict exists $entry model]} {
            error "lodica: $path line $number has no model"
        }
        dict set sizes [lindex $line 0] $entry
    }
    if {[dict size $sizes] == 0} {
        error "lodica: $path holds no instance"
    }
    return $sizes
}
