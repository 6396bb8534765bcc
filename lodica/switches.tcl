namespace eval lodica::switches {
    variable types {n tg}
    variable keys {type level caps fixed tau}
    variable length 0.13
    variable finger 5.0
    variable jobs 4
    variable widenings 3

    # The on-resistance per um falls with width (n at 0 V, slow_cold: 934 ohm um
    # at 0.3 um, 715 at 5 um), so the per-um figures are taken at 1 um
    # of NMOS, inside the range the switches come out at.
    variable reference 1.0

    variable measured
    array set measured {}
}

# DECKS

proc lodica::switches::Type {type} {
    variable types
    return [lodica::one_of "lodica: unknown switch type" $type $types]
}

# Switch with its gates fully on between terminals A and B: the NMOS gate at
# VDD, a TG's PMOS gate at VSS, bulks at VSS and VDD. SIZE holds w and ng of
# the NMOS and p_w and p_ng of the PMOS, by default 1 um in one finger and
# a PMOS twice the NMOS.
proc lodica::switches::Devices {corner type size} {
    variable length
    Type $type
    set size [dict merge {w 1 ng 1} $size]
    set size [dict merge [dict create p_w [expr {2.0 * [dict get $size w]}] p_ng [dict get $size ng]] $size]
    dict with size {}
    foreach {name value} [list "switch width" $w "PMOS width" $p_w] {
        lodica::size::positive $name $value
    }
    foreach {name value} [list fingers $ng "PMOS fingers" $p_ng] {
        if {![string is integer -strict $value] || $value < 1} {
            error "lodica: switch $name must be a positive whole number, got '$value'"
        }
    }
    set lines [list "Vdd vdd 0 [dict get [lodica::kit::corner $corner] vdd]" \
        "Xn a vdd b 0 sg13_lv_nmos w=${w}u l=${length}u ng=$ng m=1"]
    if {$type eq "tg"} {
        lappend lines "Xp a 0 b vdd sg13_lv_pmos w=${p_w}u l=${length}u ng=$p_ng m=1"
    }
    return $lines
}

# On-resistance at LEVEL, 1 mV across; prints 'ron OHMS'
proc lodica::switches::ron_deck {corner type level {size {}}} {
    set lines [list "* lodica switch $type at $level V, on-resistance at $corner" \
        [lodica::kit::libraries $corner] {*}[Devices $corner $type $size] \
        "Va a 0 $level" "Vb b 0 [expr {$level + 1e-3}]" \
        .control op "let ron = -1m / i(vb)" {echo "ron $&ron"} .endc .end]
    return [join $lines \n]\n
}

# Threshold and PSP's oxide capacitance of each device with both terminals
# at LEVEL; prints 'channel n|p VTH COX_F'
proc lodica::switches::channel_deck {corner type level {size {}}} {
    set lines [list "* lodica switch $type at $level V, channel at $corner" \
        [lodica::kit::libraries $corner] {*}[Devices $corner $type $size] \
        "Va a 0 $level" "Vb b 0 $level" .control op]
    set devices [list n sg13_lv_nmos]
    if {$type eq "tg"} {
        lappend devices p sg13_lv_pmos
    }
    foreach {side model} $devices {
        set instance @n.x$side.n$model
        lappend lines "let vth_$side = abs($instance\[vth\])" "let cox_$side = $instance\[lp_cox\]" \
            "echo \"channel $side \$&vth_$side \$&cox_$side\""
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# MEASUREMENT

proc lodica::switches::Key {corner type level} {
    return [list $corner $type [expr {double($level)}]]
}

proc lodica::switches::Write {dir deck text} {
    set fh [open [file join $dir $deck] w]
    puts -nonewline $fh $text
    close $fh
}

proc lodica::switches::Figure {log pattern what dir} {
    if {![regexp -line $pattern $log -> value] || ![lodica::gmid::Number $value] || $value <= 0} {
        error "lodica: the switch run in $dir printed no $what"
    }
    return $value
}

# Figures of each {type level} of PAIRS at a corner, keyed by the pair as
# given, from the reference width: ohm_um, and for each device (n, and p
# for a TG) its threshold vth in V and cox in F per um2 of the drawn area.
# Runs once per corner, type and level and keeps the figures.
proc lodica::switches::measure {corner pairs} {
    variable reference
    variable length
    variable jobs
    variable measured
    lodica::kit::root
    set vdd [dict get [lodica::kit::corner $corner] vdd]

    set todo [dict create]
    foreach pair $pairs {
        lassign $pair type level
        Type $type
        if {![lodica::gmid::Number $level] || $level < 0 || $level > $vdd} {
            error "lodica: a switch level must be a voltage from 0 to $vdd V at $corner, got '$level'"
        }
        set key [Key $corner $type $level]
        if {![info exists measured($key)]} {
            dict set todo $key 1
        }
    }

    # RUNS
    set runs {}
    set logs {}
    foreach key [dict keys $todo] {
        lassign $key -> type level
        set dir [lodica::kit::run_folder [lodica::build switches $corner ${type}_[string map {. p} $level]]]
        Write $dir ron.sp [ron_deck $corner $type $level [list w $reference]]
        Write $dir channel.sp [channel_deck $corner $type $level [list w $reference]]
        lappend runs [list $dir ron.sp] [list $dir channel.sp]
    }
    if {[llength $runs]} {
        set logs [lodica::kit::batch $jobs $runs]
    }

    # FIGURES
    # PSP's COX is the oxide capacitance over the channel of its charge model,
    # after that model's length and width offsets, so over the drawn area it
    # reads well under eps/tox; W L Cox with the drawn W and L is that
    # channel's capacitance.
    foreach key [dict keys $todo] {ron_run channel_run} $runs {ron_log channel_log} $logs {
        set type [lindex $key 1]
        set dir [lindex $ron_run 0]
        set ron [Figure $ron_log {^ron (\S+)$} "on-resistance" $dir]
        set figures [dict create ohm_um [expr {$ron * $reference}]]
        foreach {side width} [list n $reference p [expr {2.0 * $reference}]] {
            if {$side eq "p" && $type ne "tg"} continue
            if {![regexp -line "^channel $side (\\S+) (\\S+)$" $channel_log -> vth cox]
                    || ![lodica::gmid::Number $vth] || ![lodica::gmid::Number $cox] || $cox <= 0} {
                error "lodica: the switch run in $dir printed no threshold and oxide capacitance of $side"
            }
            dict set figures $side [dict create vth $vth cox [expr {$cox / ($width * $length)}]]
        }
        set measured($key) $figures
    }

    set result [dict create]
    foreach pair $pairs {
        lassign $pair type level
        dict set result $pair $measured([Key $corner $type $level])
    }
    return $result
}

# WIDTHS

# A TG's PMOS at exactly twice the NMOS of W um in NG fingers, in the fewest
# fingers of at most FINGER um on the 10 nm grid; at least LEAST um
proc lodica::switches::Twice {w ng least finger} {
    set hundredths [expr {2 * int(round($w * 100))}]
    if {$hundredths < $least * 100 - 1e-6} {
        return [lodica::clkgen::Width $least $least $finger]
    }
    set most [expr {int(round($finger * 100))}]
    for {set count [expr {max(1, ($hundredths + $most - 1) / $most)}]} {$count < 2 * $ng} {incr count} {
        if {$hundredths % $count == 0} break
    }
    return [dict create w [expr {$hundredths / 100.0}] ng $count]
}

# ENTRIES

proc lodica::switches::Least {plan} {
    if {![dict exists $plan least]} {
        error "lodica: the design has no switches.least"
    }
    set least [dict get $plan least]
    foreach side {n p} {
        if {[catch {dict exists $least $side} found] || !$found} {
            error "lodica: switches.least has no $side width"
        }
        lodica::size::positive "least $side width" [dict get $least $side]
    }
    return $least
}

# One switch of the design's list, checked, with the capacitance it drives
# at the corner
proc lodica::switches::Entry {name entry net_sizes unit_w unit_l unit vdd} {
    variable keys
    variable types
    if {[catch {dict size $entry}]} {
        error "lodica: switch $name is not a dictionary of $keys"
    }
    foreach key $keys {
        if {![dict exists $entry $key]} {
            error "lodica: switch $name has no $key"
        }
    }
    foreach key [dict keys $entry] {
        if {$key ni $keys} {
            error "lodica: switch $name has the unknown key '$key' (known: $keys)"
        }
    }
    dict with entry {}
    if {$type ni $types} {
        error "lodica: switch $name has the unknown type '$type' (known: $types)"
    }
    if {![lodica::gmid::Number $level] || $level < 0 || $level > $vdd} {
        error "lodica: switch $name: level must be a voltage from 0 to $vdd V, got '$level'"
    }
    if {![lodica::gmid::Number $tau] || $tau <= 0} {
        error "lodica: switch $name: tau must be a positive time in s, got '$tau'"
    }
    if {![lodica::gmid::Number $fixed] || $fixed < 0} {
        error "lodica: switch $name: fixed must be a capacitance of 0 F or more, got '$fixed'"
    }

    set c [expr {double($fixed)}]
    foreach cap $caps {
        if {![dict exists $net_sizes $cap]} {
            error "lodica: switch $name drives $cap, which the network's sizes do not hold"
        }
        set size [dict get $net_sizes $cap]
        foreach key {w l m} {
            if {![dict exists $size $key]} {
                error "lodica: switch $name drives $cap, whose size has no $key"
            }
        }
        if {[dict get $size model] ne "cap_cmim" || [dict get $size w] != $unit_w || [dict get $size l] != $unit_l} {
            error "lodica: switch $name drives $cap, which is not a count of the $unit_w x $unit_l um unit"
        }
        set c [expr {$c + [lodica::size::Units "$cap m" [dict get $size m]] * $unit}]
    }
    if {$c <= 0} {
        error "lodica: switch $name drives no capacitance"
    }
    return [dict create type $type level [expr {double($level)}] caps $caps c $c tau [expr {double($tau)}]]
}

# SIZING

# Half the channel charge of one device in C, which goes to the driven node
# when it opens. Below threshold the channel holds too little to count.
proc lodica::switches::Charge {device w vgs} {
    variable length
    set overdrive [expr {max(0.0, $vgs - [dict get $device vth])}]
    return [expr {$w * $length * [dict get $device cox] * $overdrive / 2.0}]
}

# Each switch of the design sized at a corner for its time constant, with
# the step its channel charge leaves on the driven node. Returns a dict
# name -> {type level c tau r ohm_um w ng ?p_w p_ng? charge step budget
# over achieved slow}, in F, s, ohm, um, C and mV; a TG's w is its NMOS.
proc lodica::switches::size {design net_sizes corner} {
    variable widenings
    set plan [lodica::size::get $design switches]
    set vdd [dict get [lodica::kit::corner $corner] vdd]
    set least [Least $plan]
    set budget [lodica::size::positive injection_mv [lodica::size::get $design switches injection_mv]]
    set list [lodica::size::get $design switches list]
    if {[catch {dict size $list}]} {
        error "lodica: switches.list is not a dictionary of switches"
    }
    set unit_w [lodica::size::get $design unit w]
    set unit_l [lodica::size::get $design unit l]
    set unit [lodica::size::unit_value $corner $unit_w $unit_l]

    set entries [dict create]
    dict for {name entry} $list {
        dict set entries $name [Entry $name $entry $net_sizes $unit_w $unit_l $unit $vdd]
    }
    set pairs [lmap entry [dict values $entries] {list [dict get $entry type] [dict get $entry level]}]
    set measured [measure $corner $pairs]

    # A switch slower than its tau at the sized width is widened by the ratio
    # and run again, at most WIDENINGS times
    set scale [dict create]
    foreach name [dict keys $entries] {
        dict set scale $name 1.0
    }
    for {set round 0} {1} {incr round} {
        set sized [dict create]
        dict for {name entry} $entries {
            dict set sized $name [Sized $entry [dict get $measured [list [dict get $entry type] [dict get $entry level]]] \
                [dict get $scale $name] $least $vdd $budget]
        }
        set sized [Achieved $corner $sized]
        set slow [dict keys [dict filter $sized script {name entry} {dict get $entry slow}]]
        if {![llength $slow] || $round == $widenings} {
            return $sized
        }
        foreach name $slow {
            set entry [dict get $sized $name]
            dict set scale $name [expr {[dict get $scale $name] * [dict get $entry achieved] / [dict get $entry tau] * 1.02}]
        }
    }
}

# One switch at SCALE times the width its per-um figure asks for, with its
# injection step
proc lodica::switches::Sized {entry figures scale least vdd budget} {
    variable finger
    dict with entry {}
    set ohm_um [dict get $figures ohm_um]

    # WIDTH
    set r [expr {$tau / $c}]
    set n [lodica::clkgen::Width [expr {$scale * $ohm_um / $r}] [dict get $least n] $finger]
    set result [dict create type $type level $level c $c tau $tau r $r ohm_um $ohm_um \
        w [dict get $n w] ng [dict get $n ng]]
    if {$type eq "tg"} {
        set p [Twice [dict get $n w] [dict get $n ng] [dict get $least p] $finger]
        dict set result p_w [dict get $p w]
        dict set result p_ng [dict get $p ng]
    }

    # INJECTION
    # The NMOS gives electrons and the PMOS holes, so a TG's step is the
    # difference of its halves.
    set charge [expr {-[Charge [dict get $figures n] [dict get $n w] [expr {$vdd - $level}]]}]
    if {$type eq "tg"} {
        set charge [expr {$charge + [Charge [dict get $figures p] [dict get $p w] $level]}]
    }
    set step [expr {$charge / $c * 1e3}]
    dict set result charge $charge
    dict set result step $step
    dict set result budget $budget
    dict set result over [expr {abs($step) > $budget}]
    return $result
}

# Time constant of each sized switch from a run at its own widths and
# fingers, which the per-um figure of the reference width does not give
# for narrow switches; adds achieved (s) and slow (achieved over tau)
proc lodica::switches::Achieved {corner sized} {
    variable jobs
    set runs {}
    dict for {name entry} $sized {
        set dir [lodica::kit::run_folder [lodica::build switches $corner sized_$name]]
        Write $dir ron.sp [ron_deck $corner [dict get $entry type] [dict get $entry level] \
            [dict filter $entry key w ng p_w p_ng]]
        lappend runs [list $dir ron.sp]
    }
    set logs [lodica::kit::batch $jobs $runs]
    foreach name [dict keys $sized] run $runs log $logs {
        set ron [Figure $log {^ron (\S+)$} "on-resistance" [lindex $run 0]]
        set achieved [expr {$ron * [dict get $sized $name c]}]
        dict set sized $name achieved $achieved
        dict set sized $name slow [expr {$achieved > [dict get $sized $name tau]}]
    }
    return $sized
}

# REPORT

# Lines that report the sized switches: a table, then the switches whose
# step exceeds the injection budget and those slower than their tau
proc lodica::switches::report {sized} {
    set header {switch type {level (V)} {C (pF)} {tau (ns)} {R (kohm)} {Ron W (ohm um)}
        {NMOS W (um) / ng} {PMOS W (um) / ng} {achieved (ns)} {step (mV)}}
    set rows {}
    set flagged {}
    set slow {}
    set budget ""
    dict for {name entry} $sized {
        set pmos -
        if {[dict get $entry type] eq "tg"} {
            set pmos [format "%.2f / %d" [dict get $entry p_w] [dict get $entry p_ng]]
        }
        set step [dict get $entry step]
        lappend rows [list $name [dict get $entry type] [format %.2f [dict get $entry level]] \
            [format %.3f [expr {[dict get $entry c] * 1e12}]] [format %.1f [expr {[dict get $entry tau] * 1e9}]] \
            [format %.2f [expr {[dict get $entry r] * 1e-3}]] [format %.0f [dict get $entry ohm_um]] \
            [format "%.2f / %d" [dict get $entry w] [dict get $entry ng]] $pmos \
            [format %.2f [expr {[dict get $entry achieved] * 1e9}]] [format %.3f $step]]
        if {[dict get $entry over]} {
            lappend flagged "$name [format %.3f $step] mV"
        }
        if {[dict get $entry slow]} {
            lappend slow "$name [format %.2f [expr {[dict get $entry achieved] * 1e9}]] ns"
        }
        set budget [dict get $entry budget]
    }
    set lines [split [string trimright [lodica::table $header $rows] \n] \n]
    if {[llength $flagged]} {
        lappend lines "over the $budget mV injection budget: [join $flagged {, }]"
    } else {
        lappend lines "no switch over the $budget mV injection budget"
    }
    if {[llength $slow]} {
        lappend lines "slower than their tau at the sized width: [join $slow {, }]"
    }
    return $lines
}
