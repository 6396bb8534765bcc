namespace eval lodica::top {
    variable ports {
        ossa_references {{VDD inout} {VSS inout} {PD in} {VOCM out} {VCMI out}}
        ossa_switches {
            {VDD inout} {VSS inout} {PD in} {PH1 in} {PH1B in} {PH2 in} {PH2B in}
            {WAKE in} {WAKEB in} {AP inout} {AN inout} {BP inout} {BN inout}
            {HP inout} {HN inout} {IP inout} {IN inout} {OUTP inout} {OUTN inout}
            {VOCM in} {VCMI in}
        }
        ossa_loop {
            {VDD inout} {VSS inout} {VREF in} {PD in} {PMT in} {PMTB in} {PH3 in}
            {PH4 in} {WAKE in} {WAKEB in} {AP inout} {AN inout} {VCMI in} {PM out}
            {K out}
        }
        ossa {
            {VDD inout} {VSS inout} {VREF in} {CLK in} {PD in} {INP inout}
            {INN inout} {PM out} {OUTP out} {OUTN out} {STROBE out}
        }
    }

    # Switch devices of each sized switch: name, then drain gate source for
    # the NMOS and, for a TG, the PMOS gate
    variable switches {
        ossa_switches {
            a_reset   {MAP {AP PH1 VSS} MAN {AN PH1 VSS}}
            b_hold    {MBHP {HP PH1 BP} MBHN {HN PH1 BN}}
            b_convert {MBCP {HP PH2 VCMI} MBCN {HN PH2 VCMI}}
            ci_out    {MCOP {IP PH2 OUTN PH2B} MCON {IN PH2 OUTP PH2B}}
            ci_reset  {MCRP {IP PH1 VOCM PH1B} MCRN {IN PH1 VOCM PH1B}}
            out_wake  {MWP {OUTP WAKE VOCM WAKEB} MWN {OUTN WAKE VOCM WAKEB}}
            pd_clamp  {
                MDAP {AP PD VSS} MDAN {AN PD VSS} MDBP {BP PD VSS} MDBN {BN PD VSS}
                MDHP {HP PD VSS} MDHN {HN PD VSS} MDIP {IP PD VSS} MDIN {IN PD VSS}
                MDOP {OUTP PD VSS} MDON {OUTN PD VSS}
            }
        }
        ossa_loop {
            pm_high {MPMH {PM PMT VREF PMTB}}
            pm_low  {MPML {PM PMTB VSS}}
            k_high  {MKH {K KH VREF KHB}}
            k_low   {MKL {K PMT VK2}}
        }
    }
}

# DEVICE RECORDS

proc lodica::top::Record {model args} {
    return [dict create model $model pins $args]
}

# Devices of the sized switches of CELL, name -> record, with the size
# entries taken from SIZED (lodica::switches::size)
proc lodica::top::Switches {cell sized} {
    variable switches
    set records [dict create]
    set sizes [dict create]
    dict for {switch devices} [dict get $switches $cell] {
        if {![dict exists $sized $switch]} {
            error "lodica: no size for switch $switch"
        }
        set entry [dict get $sized $switch]
        foreach {name pins} $devices {
            lassign $pins drain gate source pgate
            dict set records ${name}N [Record sg13_lv_nmos $drain $gate $source VSS]
            dict set sizes ${name}N [dict create model sg13_lv_nmos w [dict get $entry w] l 0.13 \
                ng [dict get $entry ng] m 1]
            if {$pgate ne ""} {
                if {![dict exists $entry p_w]} {
                    error "lodica: switch $switch is drawn as a TG but sized as [dict get $entry type]"
                }
                dict set records ${name}P [Record sg13_lv_pmos $drain $pgate $source VDD]
                dict set sizes ${name}P [dict create model sg13_lv_pmos w [dict get $entry p_w] l 0.13 \
                    ng [dict get $entry p_ng] m 1]
            }
        }
    }
    return [list $records $sizes]
}

# Fixed devices of the design: name -> {model pins w l ng} or {model pins w l m}
proc lodica::top::Fixed {devices} {
    set records [dict create]
    set sizes [dict create]
    dict for {name spec} $devices {
        set model [dict get $spec model]
        dict set records $name [Record $model {*}[dict get $spec pins]]
        dict set sizes $name [dict remove $spec pins]
    }
    return [list $records $sizes]
}

# REFERENCES

# Divider from a header to VSS with taps at VOCM and VCMI, as fractions of VDD,
# and a decap on each tap that holds the settling time constant
proc lodica::top::references {design} {
    set plan [lodica::size::get $design references]
    set unit [lodica::size::get $design unit]
    set c [lodica::kit::corner tt]
    set vdd [dict get $c vdd]
    set vocm [lodica::size::positive vocm [dict get $plan vocm]]
    set vcmi [lodica::size::positive vcmi [dict get $plan vcmi]]
    if {$vcmi >= $vocm || $vocm >= $vdd} {
        error "lodica: references need 0 < VCMI < VOCM < VDD, got $vcmi and $vocm at $vdd V"
    }
    set total [expr {$vdd / [lodica::size::positive current [dict get $plan current]]}]
    set width [dict get $plan width]
    set top [expr {$total * ($vdd - $vocm) / $vdd}]
    set middle [expr {$total * ($vocm - $vcmi) / $vdd}]
    set bottom [expr {$total * $vcmi / $vdd}]
    set unit_value [lodica::size::unit_value tt [dict get $unit w] [dict get $unit l]]
    set tau [lodica::size::positive tau [dict get $plan tau]]

    set records [dict create]
    set sizes [dict create]
    set header [dict get $plan header]
    dict set records MPHDR [Record sg13_lv_pmos VDDR PD VDD VDD]
    dict set sizes MPHDR [dict create model sg13_lv_pmos w [dict get $header w] l [dict get $header l] ng 1 m 1]
    foreach {name pins ohms} [list RT {VDDR VOCM VSS} $top RM {VOCM VCMI VSS} $middle RB {VCMI VSS VSS} $bottom] {
        dict set records $name [Record rppd {*}$pins]
        dict set sizes $name [dict create model rppd w $width \
            l [lodica::size::rppd_length $ohms $width] b 0 m 1]
    }
    set report [dict create total_ohm $total]
    foreach {name node above below} [list CVOCM VOCM $top [expr {$middle + $bottom}] CVCMI VCMI [expr {$top + $middle}] $bottom] {
        set thevenin [expr {$above * $below / ($above + $below)}]
        set units [expr {max(1, int(ceil($tau / $thevenin / $unit_value - 1e-9)))}]
        dict set records $name [Record cap_cmim $node VSS]
        dict set sizes $name [dict create model cap_cmim w [dict get $unit w] l [dict get $unit l] m $units]
        dict set report ${node}_ohm $thevenin
        dict set report ${node}_units $units
    }
    return [list $records $sizes $report]
}

# INPUT COMMON-MODE LOOP, PM AND K DRIVERS

proc lodica::top::loop {design sized} {
    set plan [lodica::size::get $design loop]
    set unit [lodica::size::get $design unit]
    lassign [Fixed [dict get $plan devices]] records sizes
    lassign [Switches ossa_loop $sized] switch_records switch_sizes
    set records [dict merge $records $switch_records]
    set sizes [dict merge $sizes $switch_sizes]
    foreach {name pins key} {CSP {SP SXP} sample CSN {SN SXN} sample CF {X FR} feedback CC {VK2 D2} miller} {
        set units [dict get $plan $key]
        lodica::size::Units "loop $key" $units
        dict set records $name [Record cap_cmim {*}$pins]
        dict set sizes $name [dict create model cap_cmim w [dict get $unit w] l [dict get $unit l] m $units]
    }
    return [list $records $sizes]
}

# SWITCH NETWORK

proc lodica::top::switch_network {sized} {
    return [Switches ossa_switches $sized]
}

# TOP CELL

# Sub-cells, the capacitor network of the size dictionary and the wiring of
# the phases. The amplifier's C2 shares charge in Phi3 and is refreshed in
# Phi4, so its PH4 pair takes Phi3 and its PH3 pair Phi4.
proc lodica::top::top {net_sizes} {
    set records [dict create]
    dict set records XCLK [Record ossa_clkgen VDD VSS CLK PD PH1 PH1B PH2 PH2B PH3 PH3B PH4 PH4B \
        PMT PMTB WAKE WAKEB STROBE]
    dict set records XREF [Record ossa_references VDD VSS PD VOCM VCMI]
    dict set records XAMP [Record ossa_amp VDD VSS BP BN OUTP OUTN VOCM VCMFB PD PH4 PH4B PH3 PH3B]
    dict set records XSW [Record ossa_switches VDD VSS PD PH1 PH1B PH2 PH2B WAKE WAKEB INP INN \
        BP BN HP HN IP IN OUTP OUTN VOCM VCMI]
    dict set records XLP [Record ossa_loop VDD VSS VREF PD PMT PMTB PH3 PH4 WAKE WAKEB INP INN VCMI PM K]

    # INP's side: CC onto the amplifier's INP, CH and Ci onto OUTN. The MIM's
    # second pin is its bottom plate, on the node that is loaded already.
    set sizes [dict create]
    foreach {name pins} {
        CCP {BP INP} CCN {BN INN} CHP {HP OUTN} CHN {HN OUTP}
        CIP {INP IP} CIN {INN IN} CKP {INP K} CKN {INN K}
    } {
        if {![dict exists $net_sizes $name]} {
            error "lodica: the network's size dictionary has no $name"
        }
        dict set records $name [Record cap_cmim {*}$pins]
        dict set sizes $name [dict get $net_sizes $name]
    }
    return [list $records $sizes]
}

# Every new cell: name -> {records sizes}
proc lodica::top::cells {design net_sizes sized} {
    set cells [dict create]
    lassign [references $design] records sizes
    dict set cells ossa_references [list $records $sizes]
    dict set cells ossa_switches [switch_network $sized]
    dict set cells ossa_loop [loop $design $sized]
    dict set cells ossa [top $net_sizes]
    return $cells
}

# Subcircuit text of a cell, for LODICA's own runs
proc lodica::top::subckt {cell records sizes} {
    variable ports
    set lines [list ".subckt $cell [lmap port [dict get $ports $cell] {lindex $port 0}]"]
    dict for {name record} $records {
        set pins [join [dict get $record pins]]
        set model [dict get $record model]
        if {![dict exists $sizes $name]} {
            lappend lines "$name $pins $model"
            continue
        }
        set entry [dict get $sizes $name]
        switch -- $model {
            rppd {lappend lines [format "X%s %s rppd w=%gu l=%gu m=1 b=0" $name $pins [dict get $entry w] [dict get $entry l]]}
            cap_cmim {lappend lines [format "X%s %s cap_cmim w=%gu l=%gu m=%d" $name $pins [dict get $entry w] [dict get $entry l] [dict get $entry m]]}
            default {lappend lines [format "X%s %s %s w=%gu l=%gu ng=%d m=1" $name $pins $model [dict get $entry w] [dict get $entry l] [dict get $entry ng]]}
        }
    }
    lappend lines ".ends $cell"
    return [join $lines \n]
}

# DRAWING

# Ports of the amplifier and the clock generator, for their symbols
proc lodica::top::ports_of {cell} {
    variable ports
    switch -- $cell {
        ossa_amp {
            return [lmap port {VDD VSS INP INN OUTP OUTN VOCM VCMFB PD PH3 PH3B PH4 PH4B} {
                list $port [expr {$port in {VDD VSS INP INN OUTP OUTN VCMFB} ? "inout" : "in"}]
            }]
        }
        ossa_clkgen {
            return [lodica::clkgen::port_directions]
        }
        default {
            if {![dict exists $ports $cell]} {
                error "lodica: no cell $cell"
            }
            return [dict get $ports $cell]
        }
    }
}

# Committed schematics of the new cells and the symbols of every sub-cell:
# file name -> text
proc lodica::top::drawings {cells} {
    set texts [dict create]
    dict for {cell pair} $cells {
        lassign $pair records sizes
        dict set texts $cell.sch [lodica::schematic::draw $cell [ports_of $cell] $records $sizes \
            "$cell: written by lodica top draw (make draw-top) from lodica/top.tcl and designs/ossa.tcl"]
    }
    foreach cell {ossa_amp ossa_clkgen ossa_references ossa_switches ossa_loop} {
        dict set texts $cell.sym [lodica::schematic::symbol $cell [ports_of $cell]]
    }
    return $texts
}

# SIZING

# Size dictionaries of the new cells from the design and the network's sizes;
# returns cell -> {records sizes}, the sized switches and the references' report
proc lodica::top::size {design net_sizes} {
    set sized [lodica::switches::size $design $net_sizes slow_cold]
    set cells [cells $design $net_sizes $sized]
    lassign [references $design] - - report
    return [list $cells $sized $report]
}

# INPUT COMMON-MODE LOOP MODEL

# Table figures of the loop device NAME at gm/ID 20 and VDS
proc lodica::top::LoopDevice {devices name corner vds} {
    set device [dict get $devices $name]
    return [lodica::gmid::lookup [dict get $device model] $corner 20 [dict get $device l] $vds]
}

# Gain of a stage whose two devices carry one current at one gm/ID
proc lodica::top::Stage {gm_gds load_gm_gds} {
    return [expr {1.0 / (1.0 / $gm_gds + 1.0 / $load_gm_gds)}]
}

# The integrator holds VA,cm at the end of Phi4 at its amplifier's input
# offset. K moves to VK2 = VREF - VR C_rest / Ccomp in Phi2. MN3 mirrors MN1,
# so the two stages balance with VK2 at the diode's level VD1; holding VK2
# anywhere else takes an input offset of (VD1 - VK2) over the DC gain (a
# lower X raises the output). Each stage's gain is gm over the sum of its two
# devices' gds, all at gm/ID 20 from the tables, where a stage's devices carry
# one current. Returns {vk2 vd1 gain va_cm}.
proc lodica::top::loop_model {design net_sizes corner} {
    set devices [dict get [lodica::size::get $design loop] devices]
    set units [dict get $net_sizes CKP m]
    set vk2 [dict get [lodica::size::vk2_levels $design $units] $corner]
    set diode [LoopDevice $devices MN1 $corner 0.3]
    set vd1 [dict get $diode vgs]
    set first [Stage [dict get [LoopDevice $devices MP1 $corner 0.2] gm_gds] [dict get $diode gm_gds]]
    set second [Stage [dict get [LoopDevice $devices MN3 $corner $vk2] gm_gds] \
        [dict get [LoopDevice $devices MP3 $corner 0.5] gm_gds]]
    set gain [expr {$first * $second}]
    return [dict create vk2 $vk2 vd1 $vd1 gain $gain va_cm [expr {($vd1 - $vk2) / $gain}]]
}
