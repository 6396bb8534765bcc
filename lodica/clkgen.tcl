namespace eval lodica::clkgen {
    variable ports {VDD VSS CLK PD PH1 PH1B PH2 PH2B PH3 PH3B PH4 PH4B PM PMB WAKE WAKEB STROBE}

    # Output pairs: logic source, output of the source's polarity, inverted
    # output, and which of the two is the complement that stays high in
    # power-down
    variable pairs {
        PH1  {H1B PH1B PH1 same}
        PH2  {H2B PH2B PH2 same}
        PH3  {H3B PH3B PH3 same}
        PH4  {H4B PH4B PH4 same}
        PM   {HMB PMB PM same}
        WAKE {Q3N WAKE WAKEB inverted}
    }

    # Gates: name, type, output and inputs, size class. VDDC is the rail behind
    # the header; every gate but the header sits on it. At PD's release RST
    # follows VDDC up and falls once the slow stage RS3 has brought RDY up;
    # RS6 holds RDY at VSS in power-down, so every release makes that pulse.
    variable gates {
        HDR header {VDDC PD}          header
        DIS pulldown {VDDC PD}        clamp
        RS6 pulldown {RDY PD}         clamp
        DEC decap  {VDDC}             decap
        CKG nor2   {CG CLK PD}        logic
        CKI inv    {CK CG}            logic

        RS1 inv    {PDN PD}           logic
        RS2 inv    {RDA PDN}          logic
        RS3 srise  {RDY RDA}          slow
        RS4 inv    {RST RDY}          logic
        RS5 inv    {RSTN RST}         logic

        LNA rcline {NA CG}            line
        SNA schmitt {SA NA}           sense
        DNA inv    {DA SA}            logic
        LNB rcline {NB CK}            line
        SNB schmitt {SB NB}           sense
        DNB inv    {DB SB}            logic

        LT1 nor2   {P1 DA E2}         logic
        LT2 nor3   {P2 DB E1 RST}     logic
        GP1 dly    {E1 P1}            gap
        GP2 dly    {E2 P2}            gap

        DM1 dly    {E1M E1}           nest
        DM2 dly    {E1D E1M}          nest
        DM3 dly    {E2M E2}           nest
        DM4 dly    {E2D E2M}          nest
        LA1 late   {DAL DA}           late
        LB1 late   {DBL DB}           late

        OP1 nor2   {H1B E1 Q3N}       logic
        OP2 nand2  {H2B E2 Q3}        logic
        OP3 nand3  {H3B E1D DBL RSTN} logic
        OP4 nand3  {H4B E2D DAL RSTN} logic
        OPM1 nor2  {PMQ E1M PMQN}     logic
        OPM2 nor2  {PMQN E2 PMQ}      logic
        OPM3 nand2 {HMB PMQ Q3}       logic

        CT1 inv    {P3 H3B}           logic
        CT2 nor2   {K0 P3 VALID}      logic
        FF0 dff    {Q0 Q0N Q0N K0 RSTN}   logic
        FF1 dff    {Q1 Q1N Q1N Q0N RSTN}  logic
        FF2 dff    {Q2 Q2N Q2N Q1N RSTN}  logic
        FF3 dff    {Q3 Q3N Q3N Q2N RSTN}  logic
        CT4 nand2  {VN Q3 Q2}         logic
        CT5 inv    {VALID VN}         logic
        CT6 nand3  {HSB E1D DB VALID} logic
    }
}

# DEVICES

# One MOS record: name, n or p, drain gate source bulk, class, role
proc lodica::clkgen::Mos {name type pins class role} {
    return [list $name [dict create type $type pins $pins class $class role $role]]
}

# Devices of one gate, as name -> record
proc lodica::clkgen::Gate {name type nets class sizes} {
    set devices {}
    switch -- $type {
        header {
            lassign $nets out in
            lappend devices {*}[Mos MP$name p [list $out $in VDD VDD] $class p]
        }
        pulldown {
            lassign $nets out in
            lappend devices {*}[Mos MN$name n [list $out $in VSS VSS] $class n]
        }
        decap {
            lassign $nets node
            lappend devices {*}[Mos MN$name n [list VSS $node VSS VSS] $class cap]
        }
        inv {
            lassign $nets out in
            lappend devices {*}[Mos MN$name n [list $out $in VSS VSS] $class n]
            lappend devices {*}[Mos MP$name p [list $out $in VDDC VDD] $class p]
        }
        nand2 - nand3 {
            set out [lindex $nets 0]
            set inputs [lrange $nets 1 end]
            set drain $out
            set k 0
            foreach in $inputs {
                set letter [string index ABC $k]
                incr k
                set source [expr {$k == [llength $inputs] ? "VSS" : "${name}_$k"}]
                lappend devices {*}[Mos MN$name$letter n [list $drain $in $source VSS] $class n]
                lappend devices {*}[Mos MP$name$letter p [list $out $in VDDC VDD] $class p]
                set drain $source
            }
        }
        nor2 - nor3 {
            set out [lindex $nets 0]
            set inputs [lrange $nets 1 end]
            set top VDDC
            set k 0
            foreach in $inputs {
                set letter [string index ABC $k]
                incr k
                set below [expr {$k == [llength $inputs] ? $out : "${name}_$k"}]
                lappend devices {*}[Mos MN$name$letter n [list $out $in VSS VSS] $class n]
                lappend devices {*}[Mos MP$name$letter p [list $below $in $top VDD] $class p]
                set top $below
            }
        }
        schmitt {
            # Inverting Schmitt trigger: the line's slow ramp gives one fast
            # edge. Without the hysteresis the sense output sat at mid-rail
            # for tens of ns at slow_cold.
            lassign $nets out in
            set x ${name}_N
            set y ${name}_P
            lappend devices {*}[Mos MN${name}1 n [list $out $in $x VSS] $class n]
            lappend devices {*}[Mos MN${name}2 n [list $x $in VSS VSS] $class n]
            lappend devices {*}[Mos MN${name}3 n [list VDDC $out $x VSS] $class n]
            lappend devices {*}[Mos MP${name}1 p [list $out $in $y VDD] $class p]
            lappend devices {*}[Mos MP${name}2 p [list $y $in VDDC VDD] $class p]
            lappend devices {*}[Mos MP${name}3 p [list VSS $out $y VDD] $class p]
        }
        srise {
            # slow rising edge: long PMOS into an NMOS gate capacitor
            lassign $nets out in
            lappend devices {*}[Mos MN$name n [list $out $in VSS VSS] logic n]
            lappend devices {*}[Mos MP$name p [list $out $in VDDC VDD] $class p]
            lappend devices {*}[Mos MN${name}C n [list VSS $out VSS VSS] $class cap]
        }
        dly {
            # rising edge delayed
            lassign $nets out in
            lappend devices {*}[Gate ${name}I inv [list ${name}X $in] logic $sizes]
            lappend devices {*}[Gate ${name}S srise [list $out ${name}X] $class $sizes]
        }
        late {
            # falling edge delayed
            lassign $nets out in
            lappend devices {*}[Gate ${name}S srise [list ${name}X $in] $class $sizes]
            lappend devices {*}[Gate ${name}I inv [list $out ${name}X] logic $sizes]
        }
        rcline {
            # Rising edge through the resistor, falling edge at once. The
            # capacitor goes to VSS: one to VDDC let each droop of VDDC pull
            # the line back under the sense stage's trip point.
            lassign $nets out in
            lappend devices {*}[Mos MP$name p [list ${name}R $in VDDC VDD] $class p]
            lappend devices R$name [dict create type r pins [list ${name}R $out VSS] class $class role r]
            lappend devices {*}[Mos MN$name n [list $out $in VSS VSS] $class n]
            lappend devices {*}[Mos MN${name}C n [list VSS $out VSS VSS] $class cap]
        }
        dff {
            # Edge-triggered flip-flop of six NAND gates, rising edge, cleared
            # to Q = 0 by RB low. It has no transmission gates, whose clock
            # edges stalled ngspice's transient in a ripple counter.
            lassign $nets q qn d clock rb
            set n1 ${name}N1
            set n2 ${name}N2
            set n3 ${name}N3
            set n4 ${name}N4
            lappend devices {*}[Gate ${name}A nand2 [list $n1 $n4 $n2] $class $sizes]
            lappend devices {*}[Gate ${name}B nand3 [list $n2 $n1 $clock $rb] $class $sizes]
            lappend devices {*}[Gate ${name}C nand3 [list $n3 $n2 $clock $n4] $class $sizes]
            lappend devices {*}[Gate ${name}D nand3 [list $n4 $n3 $d $rb] $class $sizes]
            lappend devices {*}[Gate ${name}E nand2 [list $q $n2 $qn] $class $sizes]
            lappend devices {*}[Gate ${name}F nand3 [list $qn $q $n3 $rb] $class $sizes]
        }
        default {
            error "lodica: unknown gate type '$type' for $name"
        }
    }
    return $devices
}

# Device record into the cell's dict, once
proc lodica::clkgen::Add {name device record} {
    upvar 1 $name devices
    if {[dict exists $devices $device]} {
        error "lodica: clock generator device $device twice"
    }
    dict set devices $device $record
}

# Every device of the cell: the gates, the output drivers and the clamps
proc lodica::clkgen::devices {sizes} {
    variable gates
    variable pairs
    variable ports
    set devices [dict create]
    foreach {name type nets class} $gates {
        foreach {device record} [Gate $name $type $nets $class $sizes] {
            Add devices $device $record
        }
    }

    # DRIVERS
    # The complement of each pair has its last stage on VDD and a stacked
    # NMOS, so it stays high in power-down and every switch it drives is off.
    set outputs {}
    set clamps {}
    foreach {pair spec} $pairs {
        lassign $spec source same inverted complement
        set class drv_$pair
        foreach {gate out in role} [list ${pair}A ${pair}_1 $source pre ${pair}B ${pair}_2 ${pair}_1 pre \
                ${pair}X $same ${pair}_1 final ${pair}Y $inverted ${pair}_2 final] {
            if {$out eq [dict get [list same $same inverted $inverted] $complement]} {
                Add devices MN${gate}1 [dict create type n pins [list $out $in ${gate}_1 VSS] class $class role final_stack_n]
                Add devices MN${gate}2 [dict create type n pins [list ${gate}_1 $in VSS VSS] class $class role final_stack_n]
                Add devices MP$gate [dict create type p pins [list $out $in VDD VDD] class $class role ${role}_p]
                lappend clamps $in
            } else {
                Add devices MN$gate [dict create type n pins [list $out $in VSS VSS] class $class role ${role}_n]
                Add devices MP$gate [dict create type p pins [list $out $in VDDC VDD] class $class role ${role}_p]
                if {$role eq "final"} {lappend clamps $out}
            }
        }
        lappend outputs $same $inverted
    }
    foreach {gate out in role} {STA ST_1 HSB pre STB ST_2 ST_1 pre STC STROBE ST_2 final} {
        Add devices MN$gate [dict create type n pins [list $out $in VSS VSS] class drv_STROBE role ${role}_n]
        Add devices MP$gate [dict create type p pins [list $out $in VDDC VDD] class drv_STROBE role ${role}_p]
    }
    lappend outputs STROBE
    lappend clamps STROBE

    # CLAMPS, held at VSS in power-down
    foreach node $clamps {
        Add devices MNCL$node [dict create type n pins [list $node PD VSS VSS] class clamp role n]
    }
    foreach port [lrange $ports 4 end] {
        if {$port ni $outputs} {
            error "lodica: clock generator port $port has no driver"
        }
    }
    return $devices
}

# Size entry of one device from the class sizes
proc lodica::clkgen::Entry {name record classes} {
    set class [dict get $record class]
    set role [dict get $record role]
    if {![dict exists $classes $class $role]} {
        error "lodica: the clock generator sizes give no $class $role (for $name)"
    }
    set size [dict get $classes $class $role]
    if {[dict get $record type] eq "r"} {
        return [dict create model rppd w [dict get $size w] l [dict get $size l] b 0 m 1]
    }
    set model [expr {[dict get $record type] eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set ng [expr {[dict exists $size ng] ? [dict get $size ng] : 1}]
    return [dict create model $model w [dict get $size w] l [dict get $size l] ng $ng m 1]
}

# Size dictionary of the cell from the class sizes
proc lodica::clkgen::size_dictionary {classes} {
    set sizes [dict create]
    dict for {name record} [devices $classes] {
        dict set sizes $name [Entry $name $record $classes]
    }
    return $sizes
}

# Element lines of device records
proc lodica::clkgen::Lines {devices classes} {
    set lines {}
    dict for {name record} $devices {
        set entry [Entry $name $record $classes]
        set pins [join [dict get $record pins]]
        if {[dict get $entry model] eq "rppd"} {
            lappend lines [format "X%s %s rppd w=%gu l=%gu m=1 b=0" $name $pins \
                [dict get $entry w] [dict get $entry l]]
        } else {
            lappend lines [format "X%s %s %s w=%gu l=%gu ng=%d m=1" $name $pins \
                [dict get $entry model] [dict get $entry w] [dict get $entry l] [dict get $entry ng]]
        }
    }
    return $lines
}

# Subcircuit text of the cell, for LODICA's own runs
proc lodica::clkgen::subckt {classes} {
    variable ports
    return [join [list ".subckt ossa_clkgen $ports" {*}[Lines [devices $classes] $classes] \
        ".ends ossa_clkgen"] \n]
}

# SIZING

# Width in um, on the 10 nm grid, split into fingers of at most FINGER um
proc lodica::clkgen::Width {w least finger} {
    set w [expr {max($w, $least)}]
    set ng [expr {max(1, int(ceil($w / $finger - 1e-9)))}]
    set each [expr {ceil($w / $ng / 0.01 - 1e-6) * 0.01}]
    return [dict create w [expr {round($each * $ng * 100) / 100.0}] ng $ng]
}

# Load of each output in F: the planned switch gates of the design, the
# amplifier's switch gates on that phase, and wiring
proc lodica::clkgen::loads {design amp_sizes corner} {
    set plan [lodica::size::get $design clkgen]
    set vdd [dict get [lodica::kit::corner $corner] vdd]
    set cgg [dict create]
    foreach {type device} {n sg13_lv_nmos p sg13_lv_pmos} {
        dict set cgg $type [dict get [lodica::gmid::point $device $corner 0.13 0.05 $vdd] cgg_w]
    }
    set wiring [lodica::size::positive wiring [dict get $plan wiring]]
    set result [dict create]
    dict for {output gates} [dict get $plan loads] {
        set c $wiring
        foreach {type width} [dict get $gates switches] {
            if {$type ni {n p}} {
                error "lodica: the load of $output names '$type', not n or p"
            }
            set c [expr {$c + [lodica::size::positive "$output $type width" $width] * [dict get $cgg $type]}]
        }
        foreach name [dict get $gates amp] {
            if {![dict exists $amp_sizes $name]} {
                error "lodica: the load of $output names $name, which the amplifier's sizes do not hold"
            }
            set entry [dict get $amp_sizes $name]
            set type [expr {[dict get $entry model] eq "sg13_lv_nmos" ? "n" : "p"}]
            if {abs([dict get $entry l] - 0.13) > 1e-9} {
                error "lodica: the switch $name has L [dict get $entry l] um; the loads assume 0.13 um"
            }
            set c [expr {$c + [dict get $entry w] * [dict get $entry m] * [dict get $cgg $type]}]
        }
        dict set result $output $c
    }
    return $result
}

# Final and pre-driver sizes of each output pair. The final stage moves its
# load by 80 % of VDD within the edge time at the saturated current of the
# slowest corner; each pre-driver is the stages it drives over the taper.
proc lodica::clkgen::drivers {design loads corner} {
    variable pairs
    set plan [lodica::size::get $design clkgen]
    set edge [lodica::size::positive edge [dict get $plan edge]]
    set taper [lodica::size::positive taper [dict get $plan taper]]
    set vdd [dict get [lodica::kit::corner $corner] vdd]
    set drive [dict create]
    foreach {type device} {n sg13_lv_nmos p sg13_lv_pmos} {
        dict set drive $type [dict get [lodica::gmid::point $device $corner 0.13 0.6 $vdd] id_w]
    }
    set least [dict get $plan least]
    set classes [dict create]
    foreach pair [concat [dict keys $pairs] STROBE] {
        set names [expr {$pair eq "STROBE" ? {STROBE} : [lrange [dict get $pairs $pair] 1 2]}]
        set c 0.0
        foreach name $names {
            if {![dict exists $loads $name]} {
                error "lodica: the design gives no load for $name"
            }
            set c [expr {max($c, [dict get $loads $name])}]
        }
        set sizes [dict create]
        foreach type {n p} {
            set w [expr {$c * 0.8 * $vdd / ([dict get $drive $type] * $edge)}]
            set final [Width $w [dict get $least $type] 4.0]
            set pre [Width [expr {2.0 * $w / $taper}] [dict get $least $type] 4.0]
            dict set sizes final_$type [dict merge $final {l 0.13}]
            dict set sizes pre_$type [dict merge $pre {l 0.13}]
            if {$type eq "n"} {
                dict set sizes final_stack_n [dict merge [Width [expr {2.0 * $w}] [dict get $least n] 4.0] {l 0.13}]
            }
        }
        dict set classes drv_$pair $sizes
    }
    return $classes
}

# Delays of the RC line with its sense stage (falling edge of CG to DA), of
# one gap and one nest stage (rising edge) and of one late stage (falling
# edge), in s, and the line's levels 100, 200 and 300 ns into its ramp,
# from one transient run at a corner with WIRING on every node
proc lodica::clkgen::stage_delays {classes corner dir {wiring 150f}} {
    set c [lodica::kit::corner $corner]
    set devices [dict create]
    foreach {name type nets class} {
        LNA rcline {NA CG}     line
        SNA schmitt {SA NA}    sense
        DNA inv    {DA SA}     logic
        GP1 dly    {E1 CG}     gap
        DM1 dly    {E2 CG}     nest
        LA1 late   {DAL CG}    late
    } {
        set devices [dict merge $devices [Gate $name $type $nets $class $classes]]
    }
    set deck [join [list "clock generator delay stages at $corner" \
        [lodica::kit::libraries $corner] \
        ".param vdd=[dict get $c vdd]" \
        ".option rshunt=1e12" \
        "Vdd VDD 0 {vdd}" "Vddc VDDC VDD 0" "Vss VSS 0 0" \
        "Vin CG 0 pulse({vdd} 0 20n 2n 2n 700n 1.4u)" \
        {*}[Lines $devices $classes] \
        "CDA DA 0 $wiring" "CE1 E1 0 $wiring" "CE2 E2 0 $wiring" "CDAL DAL 0 $wiring" \
        "CGX GP1X 0 $wiring" "CNX DM1X 0 $wiring" "CLX LA1X 0 $wiring" "CNA NA 0 $wiring" \
        "CSA SA 0 $wiring" \
        ".control" "tran 0.2n 1.4u" \
        "let th = [dict get $c vdd] / 2" \
        "meas tran line trig v(cg) val=\$&th fall=1 targ v(da) val=\$&th rise=1" \
        "meas tran gap trig v(cg) val=\$&th rise=1 targ v(e1) val=\$&th rise=1" \
        "meas tran nest trig v(cg) val=\$&th rise=1 targ v(e2) val=\$&th rise=1" \
        "meas tran ramp1 find v(na) at=121n" "meas tran ramp2 find v(na) at=221n" \
        "meas tran ramp3 find v(na) at=321n" \
        "echo \"ramp \$&ramp1 \$&ramp2 \$&ramp3\"" \
        "meas tran late trig v(cg) val=\$&th fall=1 targ v(dal) val=\$&th fall=1" \
        "echo \"delays \$&line \$&gap \$&nest \$&late\"" \
        ".endc" ".end" ""] \n]
    lodica::kit::run_folder $dir
    set out [lodica::kit::run_deck $dir delays.sp $deck]
    if {![regexp -line {^delays (\S+) (\S+) (\S+) (\S+)$} $out -> line gap nest late]} {
        error "lodica: the delay run at $corner printed no delays (see $dir)"
    }
    foreach value [list $line $gap $nest $late] {
        if {![string is double -strict $value] || $value <= 0} {
            error "lodica: the delay run at $corner printed '$line $gap $nest $late' (see $dir)"
        }
    }
    if {![regexp -line {^ramp (\S+) (\S+) (\S+)$} $out -> ramp1 ramp2 ramp3]} {
        error "lodica: the delay run at $corner printed no line levels (see $dir)"
    }
    return [dict create line $line gap $gap nest $nest late $late ramp [list $ramp1 $ramp2 $ramp3]]
}

# Resistor length of the RC lines. Phi1 ends Td after a CLK edge and Phi3
# a late stage after it, so the window Td - late must hold WINDOW hold-loop
# time constants; Phi3, half a period less Td, the gap and two nest stages
# plus the late stage, must last PHI3_WIDTH of them. Td is near linear in
# the length: two runs a corner fit it, the length is the least that keeps
# the window at every corner, rounded up to 10 um, and a third run a corner
# confirms both bounds and that the gap, nest and late stages each give at
# least twice the margin that the nesting rows ask.
proc lodica::clkgen::line_length {design classes corners dir} {
    set plan [lodica::size::get $design clkgen]
    set window [lodica::size::positive window [dict get $plan window]]
    set width [lodica::size::positive phi3_width [dict get $plan phi3_width]]
    set margin [lodica::size::positive margin [dict get $plan margin]]
    set half [expr {0.5 / [lodica::size::positive fclk [dict get $plan fclk]]}]
    set trial [dict get $plan line_trial]
    set low 0.0
    set high 1e9
    foreach corner $corners {
        set tau [lodica::size::positive "hold tau at $corner" [dict get $plan hold_tau $corner]]
        set points {}
        foreach l $trial {
            dict set classes line r l $l
            set delays [stage_delays $classes $corner [file join $dir ${corner}_$l]]
            lappend points $l [dict get $delays line]
        }
        lassign $points l1 t1 l2 t2
        set slope [expr {($t2 - $t1) / ($l2 - $l1)}]
        if {$slope <= 0} {
            error "lodica: the line delay at $corner does not grow with the length ($t1 s at $l1 um, $t2 s at $l2 um)"
        }
        dict with delays {
            set least [expr {$window * $tau + $late}]
            set most [expr {$half - $gap - 2.0 * $nest + $late - $width * $tau}]
        }
        set low [expr {max($low, $l1 + ($least - $t1) / $slope)}]
        set high [expr {min($high, $l1 + ($most - $t1) / $slope)}]
    }
    set length [expr {ceil($low / 10.0) * 10.0}]
    if {$length > $high} {
        error "lodica: no line length meets both bounds: at least [format %.0f $low] um for the window, at most [format %.0f $high] um for the width of Phi3"
    }
    dict set classes line r l $length
    set report [dict create length $length low $low high $high]
    foreach corner $corners {
        set tau [dict get $plan hold_tau $corner]
        set delays [stage_delays $classes $corner [file join $dir ${corner}_final]]
        dict with delays {
            set phi3 [expr {$half - $line - $gap - 2.0 * $nest + $late}]
            set open [expr {$line - $late}]
        }
        if {$open < $window * $tau || $phi3 < $width * $tau} {
            error "lodica: at $corner the $length um line leaves [format %.0f [expr {$open * 1e9}]] ns after Phi3 and Phi3 of [format %.0f [expr {$phi3 * 1e9}]] ns against [format %.0f [expr {$window * $tau * 1e9}]] and [format %.0f [expr {$width * $tau * 1e9}]] ns"
        }
        foreach stage {gap nest late} {
            if {[dict get $delays $stage] < 2.0 * $margin} {
                error "lodica: at $corner the $stage stage gives [format %.1f [expr {[dict get $delays $stage] * 1e9}]] ns, under twice the [format %.0f [expr {$margin * 1e9}]] ns margin"
            }
        }
        dict set report $corner [dict merge $delays [dict create tau $tau phi3 $phi3 window $open]]
    }
    return [list $classes $report]
}

# Size classes of the cell: the fixed stages of the design, the drivers for
# the loads at the slowest corner and the line length from the runs
proc lodica::clkgen::size {design amp_sizes dir} {
    variable pairs
    set plan [lodica::size::get $design clkgen]
    set classes [dict get $plan stages]
    set corners [lodica::kit::corner_names]
    set loads [loads $design $amp_sizes slow_cold]
    set classes [dict merge $classes [drivers $design $loads slow_cold]]

    # HEADER: RATIO times the driver PMOS behind it, which carry the peak
    # current of the output edges
    set total 0.0
    foreach {name record} [devices $classes] {
        if {[dict get $record type] eq "p" && [lindex [dict get $record pins] 2] eq "VDDC"
                && [string match drv_* [dict get $record class]]} {
            set entry [Entry $name $record $classes]
            set total [expr {$total + [dict get $entry w]}]
        }
    }
    set header [dict get $plan header]
    dict set classes header p [dict merge [Width [expr {[dict get $header ratio] * $total}] 1.0 [dict get $header finger]] \
        [dict create l [dict get $header l]]]

    # DECAP: the true outputs' loads, which VDDC charges, over the droop
    set charged 0.0
    dict for {pair spec} $pairs {
        set true [expr {[lindex $spec 3] eq "same" ? [lindex $spec 2] : [lindex $spec 1]}]
        set charged [expr {$charged + [dict get $loads $true]}]
    }
    set charged [expr {$charged + [dict get $loads STROBE]}]
    set decap [dict get $plan decap]
    set need [expr {$charged / [lodica::size::positive droop [dict get $decap droop]]}]
    set vdd [dict get [lodica::kit::corner slow_cold] vdd]
    set l [dict get $decap l]
    set per_um [dict get [lodica::gmid::point sg13_lv_nmos slow_cold $l 0.05 $vdd] cgg_w]
    dict set classes decap cap [dict merge [Width [expr {$need / $per_um}] 1.0 [dict get $decap finger]] [dict create l $l]]

    lassign [line_length $design $classes $corners $dir] classes report
    dict set report decap [expr {[dict get $classes decap cap w] * $per_um}]
    dict set report loads $loads
    return [list [size_dictionary $classes] $classes $report]
}

# DRAWING

# Flat xschem schematic of the cell from the gate list. Sizes come from the
# size dictionary; lodica schematic writes later sizes into a copy.
proc lodica::clkgen::drawing {sizes} {
    set models {n sg13_lv_nmos p sg13_lv_pmos r rppd}
    set records [dict create]
    dict for {name record} [Records $sizes] {
        dict set records $name [dict create model [dict get $models [dict get $record type]] pins [dict get $record pins]]
    }
    return [lodica::schematic::draw ossa_clkgen [port_directions] $records $sizes \
        "ossa_clkgen: written by lodica clkgen draw (make draw-clkgen) from the gate list of lodica/clkgen.tcl"]
}

# Ports of the cell with their directions
proc lodica::clkgen::port_directions {} {
    variable ports
    return [lmap port $ports {
        list $port [expr {$port in {VDD VSS} ? "inout" : ($port in {CLK PD} ? "in" : "out")}]
    }]
}

# Device records of the size dictionary's classes, checked against it
proc lodica::clkgen::Records {sizes} {
    set records [devices_of_sizes $sizes]
    foreach name [dict keys $sizes] {
        if {![dict exists $records $name]} {
            error "lodica: $name of the size dictionary is no device of the clock generator"
        }
    }
    return $records
}

# The gate list's devices, each checked against the size dictionary
proc lodica::clkgen::devices_of_sizes {sizes} {
    set records [devices {}]
    foreach name [dict keys $records] {
        if {![dict exists $sizes $name]} {
            error "lodica: the size dictionary has no $name"
        }
    }
    return $records
}

# Lines that lodica clkgen size prints
proc lodica::clkgen::report_lines {report classes} {
    set lines {}
    lappend lines [format "%-16s %s" "line length" "[dict get $report length] um (bounds [format %.0f [dict get $report low]] to [format %.0f [dict get $report high]] um)"]
    lappend lines [format "%-16s %8s %8s %8s %8s %8s %8s %8s" corner "Td ns" "window" "Phi3 ns" "tau ns" "gap ns" "nest ns" "late ns"]
    foreach corner [lodica::kit::corner_names] {
        set r [dict get $report $corner]
        lappend lines [format "%-16s %8.1f %8.1f %8.1f %8.1f %8.1f %8.1f %8.1f" $corner \
            [expr {[dict get $r line] * 1e9}] [expr {[dict get $r window] * 1e9}] [expr {[dict get $r phi3] * 1e9}] \
            [expr {[dict get $r tau] * 1e9}] [expr {[dict get $r gap] * 1e9}] [expr {[dict get $r nest] * 1e9}] \
            [expr {[dict get $r late] * 1e9}]]
    }
    lappend lines [format "%-16s %s" "line node" "V at 100, 200 and 300 ns after the CLK edge"]
    foreach corner [lodica::kit::corner_names] {
        lappend lines [format "%-16s %s" $corner [join [lmap v [dict get $report $corner ramp] {format %.3f $v}] " "]]
    }
    lappend lines [format "%-16s %8s %8s %8s" output "load fF" "final n" "final p"]
    variable pairs
    dict for {output c} [dict get $report loads] {
        set pair $output
        foreach {name spec} $pairs {
            if {$output in [lrange $spec 1 2]} {set pair $name}
        }
        set sizes [dict get $classes drv_$pair]
        lappend lines [format "%-16s %8.1f %8.2f %8.2f" $output [expr {$c * 1e15}] \
            [dict get $sizes final_n w] [dict get $sizes final_p w]]
    }
    lappend lines [format "%-16s %s" header "[dict get $classes header p w] / [dict get $classes header p l] um"]
    lappend lines [format "%-16s %.2f pF" "VDDC decap" [expr {[dict get $report decap] * 1e12}]]
    lappend lines [format "%-16s %8s %8s %10s %10s" "off at fast_hot" "w um" "l um" "nA/um" "nA"]
    set sum 0.0
    foreach item [leakage [size_dictionary $classes] fast_hot] {
        dict with item {
            lappend lines [format "%-16s %8.2f %8.2f %10.3f %10.3f" $name $w $l [expr {$per_um * 1e9}] [expr {$current * 1e9}]]
            set sum [expr {$sum + $current}]
        }
    }
    lappend lines [format "%-16s %.1f nA" "leakage sum" [expr {$sum * 1e9}]]
    return $lines
}

# POWER-DOWN LEAKAGE

# Devices that stand off between VDD and VSS in power-down, with their
# width and the table's off current per um (VGS 0, highest VDS of the
# table) at the corner. The header carries every path of the gates behind
# it; each complement output stays high through its PMOS, so its stacked
# NMOS stands off. A stack is taken as its lower device alone, which
# leaks more than the stack does.
proc lodica::clkgen::leakage {sizes corner} {
    variable pairs
    set records [devices_of_sizes $sizes]
    set items {}
    foreach name [dict keys $records] {
        set record [dict get $records $name]
        set entry [dict get $sizes $name]
        set pins [dict get $record pins]
        set off 0
        if {$name eq "MPHDR"} {
            set off 1
        } elseif {[dict get $record role] eq "final_stack_n" && [lindex $pins 2] eq "VSS"} {
            set off 1
        }
        if {!$off} continue
        set device [dict get $entry model]
        set row [lodica::gmid::point $device $corner [dict get $entry l] 0.9 0.0]
        set per_um [dict get $row id_w]
        set width [expr {[dict get $entry w] * [dict get $entry m]}]
        lappend items [dict create name $name model $device w $width l [dict get $entry l] \
            per_um $per_um current [expr {$width * $per_um}]]
    }
    if {[llength $items] == 0} {
        error "lodica: no device of the size dictionary stands off in power-down"
    }
    return $items
}

# Power-down rule: a PMOS on VDD is the header (gate PD, L at least
# LEAST um) or the last stage of a complement, whose NMOS pull-down is a
# stack and whose input a PD clamp holds at VSS, so the output stays high.
# NMOS are minimum length unless stacked or wired as capacitors. Returns
# the problems found, one line each.
proc lodica::clkgen::pd_rule {records sizes {least 0.5} {minimum 0.13}} {
    set problems {}
    set pulldowns [dict create]
    set clamped {}
    dict for {name record} $records {
        lassign [dict get $record pins] drain gate source body
        if {[dict get $record type] ne "n"} continue
        dict lappend pulldowns $drain [list $name $source]
        if {$gate eq "PD" && $source eq "VSS"} {
            lappend clamped $drain
        }
    }
    dict for {name record} $records {
        if {![dict exists $sizes $name]} {
            lappend problems "$name has no size"
            continue
        }
        set l [dict get $sizes $name l]
        lassign [dict get $record pins] drain gate source body
        switch -- [dict get $record type] {
            p {
                if {$source ne "VDD"} continue
                if {$gate eq "PD"} {
                    if {$l < $least - 1e-9} {
                        lappend problems "header $name has L $l um, under $least um"
                    }
                    continue
                }
                if {$gate ni $clamped} {
                    lappend problems "$name on VDD has its gate $gate free in power-down"
                }
                if {![dict exists $pulldowns $drain]} {
                    lappend problems "$name on VDD drives $drain, which has no NMOS pull-down"
                    continue
                }
                foreach pulldown [dict get $pulldowns $drain] {
                    lassign $pulldown nmos nsource
                    if {$nsource eq "VSS" && [dict get $records $nmos pins] ne [list $drain PD VSS VSS]} {
                        lappend problems "$name on VDD drives $drain, whose pull-down $nmos is not stacked"
                    }
                }
            }
            n {
                set capacitor [expr {$drain eq "VSS" && $source eq "VSS"}]
                set stacked [expr {$source ne "VSS" || [Below $records $drain]}]
                if {!$capacitor && !$stacked && abs($l - $minimum) > 1e-9} {
                    lappend problems "$name has L $l um, neither minimum nor stacked"
                }
            }
        }
    }
    return $problems
}

# 1 when NODE is the source of another NMOS, so a device below it is stacked
proc lodica::clkgen::Below {records node} {
    dict for {name record} $records {
        if {[dict get $record type] eq "n" && [lindex [dict get $record pins] 2] eq $node} {
            return 1
        }
    }
    return 0
}

# WAVEFORM READING

# Points of a file that ngspice's wrdata wrote for the vectors NAMES (time
# and value pairs per line): a list of {time {value ...}}
proc lodica::clkgen::Wave {path names} {
    if {![file readable $path]} {
        error "lodica: no waveform file $path"
    }
    set fh [open $path]
    set points {}
    set number 0
    while {[gets $fh line] >= 0} {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * [llength $names]} {
            close $fh
            error "lodica: $path line $number has [llength $fields] fields, not [expr {2 * [llength $names]}]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $fh
                error "lodica: $path line $number has '$field', not a number"
            }
        }
        set values {}
        foreach {- value} $fields {
            lappend values $value
        }
        lappend points [list [lindex $fields 0] $values]
    }
    close $fh
    if {[llength $points] < 2} {
        error "lodica: $path holds fewer than two points"
    }
    return $points
}

# Crossings of THRESHOLD, linear between points: a dict name -> list of
# {rise|fall seconds}
proc lodica::clkgen::crossings {path names threshold} {
    set edges [dict create]
    foreach name $names {
        dict set edges $name {}
    }
    set previous {}
    foreach point [Wave $path $names] {
        lassign $point time values
        if {$previous ne ""} {
            lassign $previous before old
            foreach name $names a $old b $values {
                if {($a - $threshold) * ($b - $threshold) < 0 || ($b == $threshold && $a != $threshold)} {
                    set at [expr {$before + ($time - $before) * ($threshold - $a) / ($b - $a)}]
                    dict lappend edges $name [list [expr {$b > $a ? "rise" : "fall"}] $at]
                }
            }
        }
        set previous $point
    }
    return $edges
}

# Value of vector NAME at each of TIMES, linear between points
proc lodica::clkgen::levels {path names name times} {
    set index [lsearch -exact $names $name]
    if {$index < 0} {
        error "lodica: $name is not among the vectors of $path"
    }
    set levels {}
    set previous {}
    foreach point [Wave $path $names] {
        lassign $point time values
        while {[llength $times] > 0 && $previous ne "" && $time >= [lindex $times 0]} {
            lassign $previous before old
            set a [lindex $old $index]
            set b [lindex $values $index]
            set at [lindex $times 0]
            lappend levels [expr {$a + ($b - $a) * ($at - $before) / ($time - $before)}]
            set times [lrange $times 1 end]
        }
        set previous $point
    }
    if {[llength $times] > 0} {
        error "lodica: $path ends before [lindex $times 0] s"
    }
    return $levels
}
