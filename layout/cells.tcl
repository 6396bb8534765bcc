namespace eval layout {
    variable grid 0.005

    # ROUTING GRID (um)
    variable strap_width 0.28       ;# metal2 vertical straps
    variable track_width 0.30       ;# metal3 horizontal tracks
    variable track_space 0.30       ;# between tracks, and between spine columns
    variable item_gap 0.60          ;# between footprints in a row
    variable row_gap 0.80           ;# row top to first track
    variable channel_gap 0.80       ;# last track to next row
    variable ring_gap 0.60          ;# footprint to first ring
    variable ring_pitch 1.30
    variable well_margin 0.40       ;# nwell beyond an n-tap ring
    variable min_track 1.20

    variable cell {}
}

# SPICE NUMBERS

proc layout::spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|mil|[tgkmunpf])?$} \
              $text -> mantissa suffix]} {
        error "not a number: '$text'"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale [string tolower $suffix]]}]
    }
    return $value
}

# NETLIST

# Reads one .subckt of an xschem netlist: ports and the X lines of kit devices.
proc layout::read_netlist {path {cell ""}} {
    if {![file isfile $path]} {
        error "netlist $path not found"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # Continuation lines joined; each line keeps the number it started on
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    set found 0
    set inside 0
    set devices [dict create]
    foreach entry $lines {
        lassign $entry number line
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside} {
                error "$path: nested .subckt at line $number"
            }
            if {[llength $words] < 2} {
                error "$path: .subckt without a name at line $number"
            }
            if {$found || ($cell ne "" && [lindex $words 1] ne $cell)} {
                set inside skip
                continue
            }
            set inside 1
            set found 1
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {$first eq ".end"} break
        if {$inside ne "1"} continue
        if {[string index $first 0] ne "x"} {
            error "$path: unsupported line $number: $line"
        }

        set nodes {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $word -> key value]} {
                    error "$path: unparsed parameter '$word' at line $number"
                }
                if {[catch {spice_number $value} number_value]} {
                    error "$path: $number_value at line $number"
                }
                dict set params [string tolower $key] $number_value
            } elseif {[dict size $params] > 0} {
                error "$path: node after parameters at line $number"
            } else {
                lappend nodes $word
            }
        }
        if {[llength $nodes] < 2} {
            error "$path: instance without nodes or model at line $number"
        }
        set instance [lindex $words 0]
        if {[dict exists $devices $instance]} {
            error "$path: instance $instance appears twice"
        }
        dict set devices $instance [dict create model [lindex $nodes end] \
            pins [lrange $nodes 0 end-1] params $params]
    }
    if {!$found} {
        if {$cell eq ""} {
            error "$path: no .subckt found"
        }
        error "$path: no .subckt $cell found"
    }
    if {$inside eq "1"} {
        error "$path: .subckt $name has no .ends"
    }
    return [dict create name $name ports $ports devices $devices]
}

# SIZE DICTIONARY

proc layout::device_kind {model} {
    switch -glob -- $model {
        sg13_lv_nmos - sg13_hv_nmos {return nmos}
        sg13_lv_pmos - sg13_hv_pmos {return pmos}
        rppd                        {return res}
        cap_cmim                    {return cap}
    }
    error "unsupported model '$model'"
}

proc layout::size_keys {kind} {
    return [dict get {nmos {w l ng m} pmos {w l ng m} res {w l b m} cap {w l m}} $kind]
}

proc layout::read_sizes {path} {
    if {![file isfile $path]} {
        error "size dictionary $path not found"
    }
    set handle [open $path]
    set sizes [read $handle]
    close $handle
    if {[catch {dict size $sizes} count]} {
        error "$path: not a Tcl dict"
    }
    if {2 * $count != [llength $sizes]} {
        error "$path: an instance appears twice"
    }
    dict for {instance entry} $sizes {
        if {[catch {dict size $entry}] || ![dict exists $entry model]} {
            error "$path: entry $instance is not a dict with a model"
        }
        if {[catch {device_kind [dict get $entry model]} message]} {
            error "$path: $instance: $message"
        }
        set wanted [size_keys [device_kind [dict get $entry model]]]
        foreach key $wanted {
            if {![dict exists $entry $key]} {
                error "$path: $instance has no $key"
            }
            set value [dict get $entry $key]
            if {![string is double -strict $value]} {
                error "$path: $instance $key is not a number: '$value'"
            }
            set least [dict get {w 0 l 0 ng 1 m 1 b 0} $key]
            if {$value < $least || ($key in {ng m b} && $value != round($value))
                    || ($key in {w l} && $value <= 0)} {
                error "$path: $instance $key = $value is out of range"
            }
        }
        foreach key [dict keys $entry] {
            if {$key ne "model" && $key ni $wanted} {
                error "$path: $instance has an unknown key '$key'"
            }
        }
    }
    return $sizes
}

# Joins netlist and sizes, in um, and fails on any drift between them.
proc layout::check_sizes {netlist sizes} {
    set problems {}
    set devices [dict create]
    set used {}
    dict for {instance device} [dict get $netlist devices] {
        set key $instance
        if {![dict exists $sizes $key]} {
            set key [string range $instance 1 end]
        }
        if {![dict exists $sizes $key]} {
            lappend problems "$instance is missing from the size dictionary"
            continue
        }
        lappend used $key
        set entry [dict get $sizes $key]
        set model [dict get $device model]
        if {[dict get $entry model] ne $model} {
            lappend problems "$instance is $model in the netlist but [dict get $entry model] in the sizes"
            continue
        }
        set kind [device_kind $model]
        set merged [dict create model $model kind $kind pins [dict get $device pins]]
        set pins [llength [dict get $device pins]]
        set expected [dict get {nmos 4 pmos 4 res 3 cap 2} $kind]
        if {$pins != $expected} {
            lappend problems "$instance has $pins nodes, $model needs $expected"
            continue
        }
        foreach name [size_keys $kind] {
            set wanted [dict get $entry $name]
            if {![dict exists $device params $name]} {
                lappend problems "$instance has no $name in the netlist"
                continue
            }
            set value [dict get $device params $name]
            if {$name in {w l}} {
                set value [expr {$value * 1e6}]
            }
            if {abs($value - $wanted) > 1e-6 * max(abs($value), abs($wanted)) + 1e-9} {
                lappend problems \
                    "$instance $name is [format %.7g $value] in the netlist but $wanted in the sizes"
            }
            dict set merged $name [expr {double($wanted)}]
        }
        dict set devices $instance $merged
    }
    foreach key [dict keys $sizes] {
        if {$key ni $used} {
            lappend problems "$key is in the size dictionary but not in the netlist"
        }
    }
    if {[llength $problems] > 0} {
        error "netlist and sizes differ:\n  [join $problems "\n  "]"
    }
    return $devices
}

# GDS LABELS

# Text labels of one structure in a GDS file: a list of {layer texttype string}.
proc layout::gds_labels {path structure} {
    if {![file isfile $path]} {
        error "GDS $path not found"
    }
    set handle [open $path rb]
    set data [read $handle]
    close $handle

    set labels {}
    set position 0
    set size [string length $data]
    set current ""
    set layer -1
    set texttype -1
    set found 0
    set ended 0
    while {$position + 4 <= $size} {
        binary scan $data @${position}Sucuc length type datatype
        if {$length < 4 || $position + $length > $size} {
            error "$path: broken record at byte $position"
        }
        set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        switch -- $type {
            6 {
                set current [string trimright $body \0]
                if {$current eq $structure} {set found 1}
            }
            7 {set current ""}
            12 {set layer -1; set texttype -1}
            13 {binary scan $body S layer}
            22 {binary scan $body S texttype}
            25 {
                if {$current eq $structure} {
                    lappend labels [list $layer $texttype [string trimright $body \0]]
                }
            }
            4 {set ended 1; break}
        }
        incr position $length
    }
    # a file cut inside a record header ends the loop without ENDLIB
    if {!$ended} {
        error "$path: broken record at byte $position"
    }
    if {!$found} {
        error "$path: no structure $structure"
    }
    return $labels
}

# Ports of a cell with no label on a metal layer of its top structure.
proc layout::unlabelled_ports {path structure ports} {
    # Metal1 to TopMetal2
    set metals {8 10 30 50 67 126 134}
    set named {}
    foreach label [gds_labels $path $structure] {
        lassign $label layer texttype text
        if {$layer in $metals} {
            lappend named $text
        }
    }
    set missing {}
    foreach port $ports {
        if {$port ni $named} {
            lappend missing $port
        }
    }
    return $missing
}

# PAINT HELPERS

proc layout::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc layout::rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

# Box of half sizes hx, hy around a point
proc layout::patch {layer x y hx {hy {}}} {
    if {$hy eq ""} {set hy $hx}
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# Bounding box of one layer in a generated cell, optionally inside an area
proc layout::measure {cellname layer {area {-1000 -1000 1000 1000}}} {
    variable cell
    load $cellname
    select clear
    lassign $area x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    select area $layer
    set bbox [select bbox]
    select clear
    load [dict get $cell name]
    if {[llength $bbox] != 4 || [lindex $bbox 0] == [lindex $bbox 2]} {
        error "generated cell $cellname has no $layer where it was expected"
    }
    return $bbox
}

proc layout::cell_bbox {cellname} {
    variable cell
    load $cellname
    select top cell
    set bbox [box values]
    select clear
    load [dict get $cell name]
    return $bbox
}

# DEVICE CELLS

# Generator cells are shared by pieces of equal size. They are named after
# the top cell, because the toolkit's names come from a hash of the parameter
# values that two sizes can share (w 5 nf 4 and w 9 nf 5 did), and a second
# device would then be drawn into the first one's cell.
proc layout::generate {model params} {
    variable cell
    set key [list $model $params]
    if {[dict exists $cell generated $key]} {
        return [dict get $cell generated $key]
    }
    set params [magic::gencell_defaults $model sg13g2 $params]
    set params [sg13g2::${model}_check $params]
    set name [dict get $cell name]_${model}_[expr {[dict size [dict get $cell generated]] + 1}]
    cellname create $name
    pushstack $name
    set failed [catch {sg13g2::${model}_draw $params} message]
    property library sg13g2
    property gencell $model
    property parameters $params
    popstack
    load [dict get $cell name]
    if {$failed} {
        error "the kit's $model generator failed: $message"
    }
    dict set cell generated $key $name
    return $name
}

# One MOS piece, measured in its own coordinates: contact stripe centers,
# their middle height, the top gate bar and the bounding box.
proc layout::mos_cell {model finger_width length fingers} {
    set params [list w $finger_width l $length nf $fingers m 1 guard 0 \
        topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0]
    # Under 0.16 um, and with no poly dogbone (l 0.30 um and up), the kit's
    # generator puts the gate contact metal 0.145 um from the diffusion
    # contacts' metal. Its gate contact is moved out to clear M1.b.
    if {$finger_width < 0.16 && $length >= 0.30} {
        lappend params gate_to_polycont 0.27
    }
    set name [generate $model $params]
    set contact [expr {[device_kind $model] eq "nmos" ? "ndc" : "pdc"}]
    if {[string match sg13_hv_* $model]} {set contact hv$contact}

    lassign [measure $name $contact] cx1 cy1 cx2 cy2
    lassign [measure $name pc] px1 py1 px2 py2
    set half [expr {[dict get $sg13g2::ruleset contact_size] / 2.0}]
    set first [expr {$cx1 + $half}]
    set pitch [expr {($cx2 - $half - $first) / $fingers}]
    set stripes {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend stripes [expr {$first + $k * $pitch}]
    }
    set middle [expr {($cy1 + $cy2) / 2.0}]
    set bar [expr {$py2 - $half}]
    return [dict create name $name stripes $stripes pitch $pitch middle $middle \
        bar $bar bbox [cell_bbox $name]]
}

proc layout::res_cell {model width length} {
    set name [generate $model [list w $width l $length m 1 nx 1 guard 0 bar 0]]
    lassign [measure $name via1 [list -1000 0 1000 1000]] vx1 vy1 vx2 vy2
    lassign [measure $name m2 [list -1000 0 1000 1000]] mx1 my1 mx2 my2
    return [dict create name $name end [expr {($vy1 + $vy2) / 2.0}] \
        pad [expr {($mx2 - $mx1) / 2.0}] bbox [cell_bbox $name]]
}

proc layout::cap_cell {width length} {
    set name [generate cap_cmim [list w $width l $length]]
    return [dict create name $name bbox [cell_bbox $name]]
}

# PIECES

# Pieces of a MOS get ng*m/count fingers unless FINGERS (per piece) is given;
# then the total width is kept and the finger width changes, which LVS allows
# because parallel devices are merged. A MIM capacitor is divided into its m
# units, drawn in parallel.
proc layout::divide {instances count {fingers {}}} {
    variable cell
    if {![string is integer -strict $count] || $count < 1} {
        error "divide: bad piece count '$count'"
    }
    if {$fingers ne "" && (![string is integer -strict $fingers] || $fingers < 1)} {
        error "divide: bad finger count '$fingers'"
    }
    foreach instance $instances {
        if {![dict exists $cell devices $instance]} {
            error "divide: no instance $instance in the netlist"
        }
        if {$fingers ne "" && [dict get $cell devices $instance kind] ni {nmos pmos}} {
            error "divide: $instance is no MOS, so it has no fingers"
        }
        set device [dict get $cell devices $instance]
        if {[dict get $device kind] eq "cap"} {
            cap_split $instance $device $count
        }
        dict set cell pieces $instance $count
        dict set cell fingers $instance $fingers
    }
}

# Piece name -> {instance index count}
proc layout::pieces {} {
    variable cell
    set result [dict create]
    dict for {instance device} [dict get $cell devices] {
        set count 1
        if {[dict exists $cell pieces $instance]} {
            set count [dict get $cell pieces $instance]
        }
        if {$count == 1} {
            dict set result $instance [list $instance 1 1]
            continue
        }
        for {set k 1} {$k <= $count} {incr k} {
            if {[dict exists $cell devices ${instance}_$k]} {
                error "piece ${instance}_$k has the name of a netlist instance"
            }
            dict set result ${instance}_$k [list $instance $k $count]
        }
    }
    return $result
}

# CELL DESCRIPTION

proc layout::begin {name args} {
    variable cell
    set options [dict merge [dict create \
        -netlist build/xschem/$name.spice \
        -sizes build/lodica/$name.sizes \
        -gds build/layout/$name.gds] $args]
    foreach {option variable} {-netlist LAYOUT_NETLIST -sizes LAYOUT_SIZES -gds LAYOUT_GDS} {
        if {[info exists ::env($variable)] && $::env($variable) ne ""} {
            dict set options $option $::env($variable)
        }
    }
    set netlist [read_netlist [dict get $options -netlist] $name]
    set sizes [read_sizes [dict get $options -sizes]]
    set devices [check_sizes $netlist $sizes]
    set cell [dict create name $name ports [dict get $netlist ports] \
        devices $devices gds [dict get $options -gds] \
        pieces {} fingers {} rows {} rings {} widths {} matched {} generated {}]
    return $name
}

# Wider tracks and spine columns, for supplies
proc layout::wide {nets width} {
    variable cell
    if {![string is double -strict $width] || $width < 0.30} {
        error "wide: width must be at least 0.30 um, not '$width'"
    }
    foreach net $nets {
        dict set cell widths $net $width
    }
}

proc layout::net_width {net} {
    variable cell
    variable track_width
    if {[dict exists $cell widths $net]} {
        return [dict get $cell widths $net]
    }
    return $track_width
}

# Nets whose tracks and spine columns are drawn to equal extents
proc layout::match {nets} {
    variable cell
    dict lappend cell matched $nets
}

# Extents {low high} per net, widened to the union of each matched group
proc layout::matched_extents {extents} {
    variable cell
    foreach group [dict get $cell matched] {
        set members {}
        foreach net $group {
            if {[dict exists $extents $net]} {lappend members $net}
        }
        if {[llength $members] < 2} continue
        set lows {}
        set highs {}
        foreach net $members {
            lassign [dict get $extents $net] low high
            lappend lows $low
            lappend highs $high
        }
        foreach net $members {
            dict set extents $net [list [tcl::mathfunc::min {*}$lows] [tcl::mathfunc::max {*}$highs]]
        }
    }
    return $extents
}

proc layout::row {name items} {
    variable cell
    if {[dict exists $cell rows $name]} {
        error "row $name defined twice"
    }
    dict set cell rows $name $items
}

# Rings go from the inside out in the order they are given.
proc layout::ring {rows type net} {
    variable cell
    if {$type ni {nsd psd}} {
        error "ring: type must be nsd or psd, not '$type'"
    }
    set names [dict keys [dict get $cell rows]]
    set indices {}
    foreach row $rows {
        set index [lsearch -exact $names $row]
        if {$index < 0} {
            error "ring: no row $row"
        }
        lappend indices $index
    }
    set indices [lsort -integer $indices]
    set first [lindex $indices 0]
    set last [lindex $indices end]
    if {$last - $first + 1 != [llength $indices]} {
        error "ring: rows $rows are not adjacent"
    }
    foreach inner [dict get $cell rings] {
        set inside [expr {[dict get $inner first] >= $first && [dict get $inner last] <= $last}]
        set apart [expr {[dict get $inner last] < $first || [dict get $inner first] > $last}]
        if {!$inside && !$apart} {
            error "ring: rings must be given from the inside out, around nested or separate rows"
        }
    }
    dict lappend cell rings [dict create first $first last $last type $type net $net]
}

# PLACEMENT

# Draws one item with its lower left footprint corner at x, y. Returns
# {footprint {x1 y1 x2 y2} terminals {{net x y via} ...} kind KIND}.
proc layout::draw_item {piece x y} {
    variable cell
    lassign [dict get [pieces] $piece] instance index count
    set device [dict get $cell devices $instance]
    switch -- [dict get $device kind] {
        nmos - pmos {return [draw_mos $piece $device $count $x $y]}
        res {return [draw_res $piece $device $count $x $y]}
        cap {return [draw_cap $piece $device $count $x $y]}
    }
}

# Drawn sizes are on a 10 nm grid and may differ from the netlist by 0.5 %
# at most; LVS allows 1 %.
proc layout::on_grid {instance what value} {
    set drawn [expr {round($value / 0.01) * 0.01}]
    if {abs($drawn - $value) > 0.005 * $value} {
        error "$instance: $what $value um is off the 10 nm grid by more than 0.5%"
    }
    return $drawn
}

# Fingers per piece, finger width and length of a MOS in COUNT pieces
proc layout::mos_split {instance device count} {
    variable cell
    set total [expr {int(round([dict get $device ng] * [dict get $device m]))}]
    set fingers {}
    if {[dict exists $cell fingers $instance]} {
        set fingers [dict get $cell fingers $instance]
    }
    if {$fingers eq ""} {
        if {$total % $count != 0} {
            error "$instance: $total fingers do not split into $count pieces (give divide a finger count)"
        }
        set fingers [expr {$total / $count}]
    }
    set width [expr {[dict get $device w] * [dict get $device m] / ($count * $fingers)}]
    return [list $fingers [on_grid $instance "finger width" $width] \
        [on_grid $instance length [dict get $device l]]]
}

# Length of each of COUNT resistor pieces in series
proc layout::res_split {instance device count} {
    if {[dict get $device m] != 1} {
        error "$instance: only m=1 resistors are drawn"
    }
    if {[dict get $device b] != 0} {
        error "$instance: bent resistors (b > 0) are not drawn"
    }
    return [on_grid $instance "piece length" [expr {[dict get $device l] / $count}]]
}

# Width and length of each of COUNT capacitor pieces in parallel
proc layout::cap_split {instance device count} {
    set units [expr {int(round([dict get $device m]))}]
    if {$count != $units} {
        error "$instance: piece count $count differs from m=$units (a MIM capacitor is drawn as one piece per unit)"
    }
    return [list [dict get $device w] [dict get $device l]]
}

# Upright resistor. The strap of the lower end runs up beside the body, so
# it is offset from the upper end's pad by a short metal2 jog.
proc layout::draw_res {piece device count x y} {
    variable strap_width
    set length [res_split [lindex [dict get [pieces] $piece] 0] $device $count]
    set geometry [res_cell [dict get $device model] [dict get $device w] $length]
    lassign [dict get $geometry bbox] bx1 by1 bx2 by2
    set end [dict get $geometry end]
    set jog [expr {[dict get $geometry pad] + 0.21 + $strap_width / 2.0 + 0.05}]
    set ox [expr {$x - $bx1}]
    set oy [expr {$y - $by1}]
    getcell [dict get $geometry name] child 0 0 parent [snap $ox]um [snap $oy]um
    identify $piece
    lassign [piece_pins $piece] upper lower

    set half [expr {$strap_width / 2.0}]
    rect m2 $ox [expr {$oy - $end - $half}] [expr {$ox + $jog + $half}] [expr {$oy - $end + $half}]
    return [dict create kind res \
        footprint [list $x $y [expr {$ox + $jog + $half}] [expr {$oy + $by2}]] \
        terminals [list \
            [list $upper $ox [expr {$oy + $end}] none] \
            [list $lower [expr {$ox + $jog}] [expr {$oy - $end}] none]]]
}

proc layout::draw_mos {piece device count x y} {
    set model [dict get $device model]
    lassign [dict get $device pins] drain gate source
    lassign [mos_split [lindex [dict get [pieces] $piece] 0] $device $count] fingers finger_width length
    set geometry [mos_cell $model $finger_width $length $fingers]
    set stripes [dict get $geometry stripes]
    set middle [dict get $geometry middle]
    set bar [dict get $geometry bar]
    lassign [dict get $geometry bbox] bx1 by1 bx2 by2

    # Gate pad left of the first stripe
    set gate_offset [expr {[lindex $stripes 0] - 0.55}]
    set ox [expr {$x - ($gate_offset - 0.15)}]
    set oy [expr {$y - $by1}]
    getcell [dict get $geometry name] child 0 0 parent [snap $ox]um [snap $oy]um
    identify $piece

    # Via pads on stripes, as tall as the gate bar clearance allows. Where
    # that is under 0.30 um the pad is kept 0.30 um square for M1.d and hung
    # down from the clearance line, as long as it still meets the contacts.
    set ceiling [expr {$bar - 0.08 - 0.18}]
    set height [expr {min(0.30, 2.0 * ($ceiling - $middle))}]
    set center $middle
    if {$height < 0.30} {
        set height 0.30
        set center [expr {$ceiling - $height / 2.0}]
        set contact_top [expr {$middle + [dict get $sg13g2::ruleset contact_size] / 2.0}]
        if {$ceiling - $height > $contact_top - 0.05} {
            error "$piece: finger width $finger_width um leaves no room for via1 pads"
        }
    }
    set terminals {}
    set k 0
    foreach stripe $stripes {
        set sx [expr {$ox + $stripe}]
        set sy [expr {$oy + $center}]
        patch m1 $sx $sy 0.15 [expr {$height / 2.0}]
        lappend terminals [list [expr {$k % 2 == 0 ? $drain : $source}] $sx $sy via1]
        incr k
    }

    # Gate pad and bridge to the gate bar
    set gx [expr {$ox + $gate_offset}]
    set gy [expr {$oy + $bar}]
    patch m1 $gx $gy 0.15
    set first_gate [expr {$ox + [lindex $stripes 0] + [dict get $geometry pitch] / 2.0}]
    rect m1 $gx [expr {$gy - 0.08}] $first_gate [expr {$gy + 0.08}]
    lappend terminals [list $gate $gx $gy via1]

    return [dict create kind [dict get $device kind] \
        footprint [list $x $y [expr {$ox + $bx2}] [expr {$oy + $by2}]] \
        terminals $terminals]
}

# MIM with both plates brought down to metal2 above the cap: the bottom plate
# through a Metal5 tab, the top plate through TopMetal1 and TopVia1.
proc layout::draw_cap {piece device count x y} {
    lassign [cap_split [lindex [dict get [pieces] $piece] 0] $device $count] width length
    set geometry [cap_cell $width $length]
    lassign [dict get $geometry bbox] bx1 by1 bx2 by2
    set ox [expr {$x - $bx1}]
    set oy [expr {$y - $by1}]
    getcell [dict get $geometry name] child 0 0 parent [snap $ox]um [snap $oy]um
    identify $piece
    lassign [dict get $device pins] top bottom

    set plate_top [expr {$oy + $by2}]

    # Bottom plate tab
    set tx [expr {$ox + $bx1 + 0.7}]
    set ty [expr {$plate_top + 0.9}]
    rect m5 [expr {$tx - 0.4}] [expr {$plate_top - 0.5}] [expr {$tx + 0.4}] [expr {$ty + 0.25}]
    stack $tx $ty 5

    # Top plate strap, TopVia1 beyond the plate
    set ux [expr {$ox + $bx2 - 1.6}]
    set uy [expr {$plate_top + 1.8}]
    rect m6 [expr {$ux - 0.82}] [expr {$oy + ($by1 + $by2) / 2.0}] [expr {$ux + 0.82}] [expr {$uy + 0.82}]
    patch m5 $ux $uy 0.41
    patch via5 $ux $uy 0.31
    stack $ux $uy 5

    return [dict create kind cap \
        footprint [list $x $y [expr {$ox + $bx2}] [expr {$uy + 0.82}]] \
        terminals [list [list $top $ux $uy none] [list $bottom $tx $ty none]]]
}

# Via stack from metal TOP down to metal2 at one point
proc layout::stack {x y top} {
    for {set level $top} {$level > 2} {incr level -1} {
        set below [expr {$level - 1}]
        patch m$level $x $y 0.25
        patch m$below $x $y 0.25
        patch via$below $x $y 0.15
    }
}

# ROUTING

# Nodes of a piece. Resistor pieces are in series, joined by nodes of their
# own, and the pieces of a MOS or capacitor are in parallel.
proc layout::piece_pins {piece} {
    variable cell
    lassign [dict get [pieces] $piece] instance index count
    set device [dict get $cell devices $instance]
    set pins [dict get $device pins]
    if {[dict get $device kind] ne "res" || $count == 1} {
        return $pins
    }
    set upper [expr {$index == 1 ? [lindex $pins 0] : "${instance}_node[expr {$index - 1}]"}]
    set lower [expr {$index == $count ? [lindex $pins 1] : "${instance}_node$index"}]
    return [list $upper $lower]
}

# Nets that an item brings to its channel
proc layout::item_nets {piece} {
    variable cell
    set instance [lindex [dict get [pieces] $piece] 0]
    set pins [piece_pins $piece]
    if {[dict get $cell devices $instance kind] in {nmos pmos}} {
        return [lrange $pins 0 2]
    }
    return [lrange $pins 0 1]
}

proc layout::check_rows {} {
    variable cell
    set pieces [pieces]
    set placed {}
    dict for {row items} [dict get $cell rows] {
        set kinds {}
        foreach item $items {
            if {![dict exists $pieces $item]} {
                error "row $row: no device or piece $item (pieces: [dict keys $pieces])"
            }
            if {$item in $placed} {
                error "row $row: $item placed twice"
            }
            lappend placed $item
            set instance [lindex [dict get $pieces $item] 0]
            set kind [dict get $cell devices $instance kind]
            if {$kind in {res cap}} {set kind passive}
            if {$kind ni $kinds} {lappend kinds $kind}
        }
        if {[llength $kinds] > 1} {
            error "row $row mixes [join $kinds { and }]"
        }
        dict set cell row_kinds $row [lindex $kinds 0]
    }
    foreach piece [dict keys $pieces] {
        if {$piece ni $placed} {
            error "$piece is in no row"
        }
    }

    # PMOS rows need an n-tap ring of their body net, and p+ rings stay out
    # of wells. NMOS bodies and p+ rings share the substrate.
    set rows [dict keys [dict get $cell rows]]
    set substrate {}
    foreach ring [dict get $cell rings] {
        if {[dict get $ring type] eq "psd"} {lappend substrate [dict get $ring net]}
    }
    set index 0
    foreach row $rows {
        set well {}
        foreach ring [dict get $cell rings] {
            if {[dict get $ring first] <= $index && $index <= [dict get $ring last]
                    && [dict get $ring type] eq "nsd" && $well eq ""} {
                set well [dict get $ring net]
            }
        }
        set kind [dict get $cell row_kinds $row]
        if {$kind eq "pmos" && $well eq ""} {
            error "row $row holds PMOS but no nsd ring"
        }
        if {$kind ne "pmos" && $well ne ""} {
            error "row $row is inside an nsd ring but holds no PMOS"
        }
        foreach item [dict get $cell rows $row] {
            set body [lindex [piece_pins $item] 3]
            if {$kind eq "pmos" && $body ne $well} {
                error "$item has its body on $body but sits in the n-well of $well"
            }
            if {$kind eq "nmos"} {lappend substrate $body}
        }
        incr index
    }
    if {[llength [lsort -unique $substrate]] > 1} {
        set nets [join [lsort -unique $substrate] { and }]
        error "NMOS bodies and p+ rings are on $nets, but share one substrate"
    }
    set rings [dict get $cell rings]
    foreach well $rings {
        if {[dict get $well type] ne "nsd"} continue
        foreach ring $rings {
            if {[dict get $ring type] ne "psd"} continue
            set inside [expr {[dict get $ring first] >= [dict get $well first] \
                && [dict get $ring last] <= [dict get $well last]}]
            set same [expr {[dict get $ring first] == [dict get $well first] \
                && [dict get $ring last] == [dict get $well last]}]
            if {$inside && (!$same || [lsearch -exact $rings $ring] < [lsearch -exact $rings $well])} {
                error "a psd ring for [dict get $ring net] would sit in the n-well of [dict get $well net]"
            }
        }
    }
}

proc layout::draw {} {
    variable cell
    variable strap_width
    variable track_space
    variable item_gap
    variable row_gap
    variable channel_gap
    variable ring_gap
    variable ring_pitch
    variable well_margin
    variable min_track

    cellname create [dict get $cell name]
    load [dict get $cell name]
    check_rows
    set rows [dict keys [dict get $cell rows]]

    # Ring levels: the rings inside each one, and the room they take
    set rings {}
    foreach ring [dict get $cell rings] {
        set level 0
        foreach inner $rings {
            if {[dict get $inner first] >= [dict get $ring first] \
                    && [dict get $inner last] <= [dict get $ring last]} {
                set level [expr {max($level, [dict get $inner level] + 1)}]
            }
        }
        dict set ring level $level
        lappend rings $ring
    }
    foreach row $rows {
        dict set below $row 0.0
        dict set above $row 0.0
    }
    set depth 0.0
    foreach ring $rings {
        set extent [expr {$ring_gap + [dict get $ring level] * $ring_pitch + 0.30}]
        if {[dict get $ring type] eq "nsd"} {
            set extent [expr {$extent + $well_margin}]
        }
        set first [lindex $rows [dict get $ring first]]
        set last [lindex $rows [dict get $ring last]]
        dict set below $first [expr {max([dict get $below $first], $extent)}]
        dict set above $last [expr {max([dict get $above $last], $extent)}]
        set depth [expr {max($depth, $extent)}]
    }

    # Nets per channel; a net in two or more channels gets a spine column
    set channel_nets [dict create]
    foreach row $rows {
        set nets {}
        foreach item [dict get $cell rows $row] {
            foreach net [item_nets $item] {
                if {$net ni $nets} {lappend nets $net}
            }
        }
        foreach ring $rings {
            if {[lindex $rows [dict get $ring last]] eq $row && [dict get $ring net] ni $nets} {
                lappend nets [dict get $ring net]
            }
        }
        dict set channel_nets $row [lsort -dictionary $nets]
    }
    set uses [dict create]
    dict for {row nets} $channel_nets {
        foreach net $nets {dict incr uses $net}
    }
    foreach port [dict get $cell ports] {
        if {![dict exists $uses $port]} {
            error "port $port reaches no device"
        }
    }
    set spine [dict create]
    set x 0.5
    foreach net [lsort -dictionary [dict keys $uses]] {
        if {[dict get $uses $net] > 1} {
            set width [net_width $net]
            dict set spine $net [expr {$x + $width / 2.0}]
            set x [expr {$x + $width + $track_space}]
        }
    }
    set left [expr {$x + 0.5 + $depth}]

    # ROWS AND CHANNELS (bottom up)
    set cursor 0.0
    set row_boxes [dict create]
    set tracks [dict create]
    set terminals [dict create]
    foreach row $rows {
        set bottom [expr {$cursor + [dict get $below $row]}]
        set x $left
        set top $bottom
        set right $left
        set found {}
        foreach item [dict get $cell rows $row] {
            set drawn [draw_item $item $x $bottom]
            lassign [dict get $drawn footprint] fx1 fy1 fx2 fy2
            set right $fx2
            set x [expr {$fx2 + $item_gap}]
            set top [expr {max($top, $fy2)}]
            lappend found {*}[dict get $drawn terminals]
        }
        dict set terminals $row $found
        dict set row_boxes $row [list $left $bottom $right $top]
        set y [expr {$top + [dict get $above $row] + $row_gap - $track_space}]
        foreach net [dict get $channel_nets $row] {
            set width [net_width $net]
            dict set tracks $row $net [expr {$y + $track_space + $width / 2.0}]
            set y [expr {$y + $track_space + $width}]
        }
        set cursor [expr {$y + $channel_gap}]
    }

    # RINGS
    foreach ring $rings {
        set rowlist [lrange $rows [dict get $ring first] [dict get $ring last]]
        lassign [dict get $row_boxes [lindex $rowlist 0]] x1 y1 x2 y2
        foreach row $rowlist {
            lassign [dict get $row_boxes $row] bx1 by1 bx2 by2
            set x2 [expr {max($x2, $bx2)}]
            set y2 [expr {max($y2, $by2)}]
        }
        set offset [expr {$ring_gap + [dict get $ring level] * $ring_pitch}]
        set tap [draw_ring [dict get $ring type] [dict get $ring net] \
            [expr {$x1 - $offset}] [expr {$y1 - $offset}] \
            [expr {$x2 + $offset}] [expr {$y2 + $offset}]]
        dict lappend terminals [lindex $rowlist end] $tap
    }

    # STRAPS AND TRACKS
    set half [expr {$strap_width / 2.0}]
    set lowest [dict create]
    foreach row $rows {
        set spans [dict create]
        foreach terminal [dict get $terminals $row] {
            lassign $terminal net tx ty via
            set track [dict get $tracks $row $net]
            if {$via ne "none"} {
                patch $via $tx $ty 0.10
            }
            rect m2 [expr {$tx - $half}] [expr {$ty - 0.15}] [expr {$tx + $half}] [expr {$track + 0.15}]
            patch via2 $tx $track 0.10
            dict lappend spans $net $tx
        }
        set extents [dict create]
        dict for {net xs} $spans {
            if {[dict exists $spine $net]} {lappend xs [dict get $spine $net]}
            set x2 [tcl::mathfunc::max {*}$xs]
            set x1 [expr {min([tcl::mathfunc::min {*}$xs], $x2 - $min_track)}]
            dict set extents $net [list $x1 $x2]
        }
        set extents [matched_extents $extents]
        dict for {net extent} $extents {
            lassign $extent x1 x2
            set y [dict get $tracks $row $net]
            set width [expr {[net_width $net] / 2.0}]
            rect m3 [expr {$x1 - 0.15}] [expr {$y - $width}] [expr {$x2 + 0.15}] [expr {$y + $width}]
            if {![dict exists $lowest $net]} {
                dict set lowest $net [list [expr {$x1 - 0.15}] $y]
            }
        }
    }

    # SPINE
    set extents [dict create]
    dict for {net sx} $spine {
        set ys {}
        foreach row $rows {
            if {[dict exists $tracks $row $net]} {
                lappend ys [dict get $tracks $row $net]
            }
        }
        dict set extents $net [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }
    set extents [matched_extents $extents]
    dict for {net sx} $spine {
        lassign [dict get $extents $net] y1 y2
        set width [expr {[net_width $net] / 2.0}]
        rect m2 [expr {$sx - $width}] [expr {$y1 - $width}] [expr {$sx + $width}] [expr {$y2 + $width}]
        foreach row $rows {
            if {[dict exists $tracks $row $net]} {
                patch via2 $sx [dict get $tracks $row $net] 0.10
            }
        }
    }

    # PORT LABELS
    foreach port [dict get $cell ports] {
        lassign [dict get $lowest $port] x y
        box values [snap [expr {$x + 0.05}]]um [snap [expr {$y - 0.10}]]um \
            [snap [expr {$x + 0.25}]]um [snap [expr {$y + 0.10}]]um
        label $port c m3
        select area label
        port make
        select clear
    }

    write_gds
}

# Ring of tap diffusion, contacts and metal1 just outside x1 y1 x2 y2.
# Returns the terminal of its tap: the left side, near the top.
proc layout::draw_ring {type net x1 y1 x2 y2} {
    variable well_margin
    set contact [expr {$type eq "nsd" ? "nsc" : "psc"}]
    if {$type eq "nsd"} {
        rect nwell [expr {$x1 - 0.30 - $well_margin}] [expr {$y1 - 0.30 - $well_margin}] \
            [expr {$x2 + 0.30 + $well_margin}] [expr {$y2 + 0.30 + $well_margin}]
    }
    foreach {layer inset} [list $type 0.0 $contact 0.07 m1 0.02] {
        set outer [expr {0.30 - $inset}]
        rect $layer [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y1 - $inset}]
        rect $layer [expr {$x1 - $outer}] [expr {$y2 + $inset}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]
        rect $layer [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x1 - $inset}] [expr {$y2 + $outer}]
        rect $layer [expr {$x2 + $inset}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]
    }
    return [list $net [expr {$x1 - 0.15}] [expr {$y2 - 0.5}] via1]
}

# GDS OUTPUT

proc layout::write_gds {} {
    variable cell
    set path [dict get $cell gds]
    file mkdir [file dirname $path]
    file delete -force $path
    select top cell
    gds write $path

    # A GDS that fails here is removed, so make does not take it as built.
    if {[catch {
        add_extblock $path
        set missing [unlabelled_ports $path [dict get $cell name] [dict get $cell ports]]
        if {[llength $missing] > 0} {
            error "$path: no label in the top cell for [join $missing {, }]"
        }
    } message]} {
        file delete -force $path
        error $message
    }
}

# Magic leaves EXTBlock (111/0) out of rppd cells, so it is added over their
# pSD with KLayout's Python ($PYTHON_EXE, else python3) after the GDS is written.
proc layout::add_extblock {path} {
    set python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
polyres = layout.layer(128, 0)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if not cell.shapes(polyres).is_empty():
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).merged())
layout.write(sys.argv[1])
}
    if {[catch {exec $python -c $script $path} message]} {
        error "EXTBlock not added to $path with $python: $message"
    }
}

# Runs a cell script body; any error ends Magic with exit code 1.
proc layout::run {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "layout: $message"
        exit 1
    }
    exit 0
}
