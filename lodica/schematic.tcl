namespace eval lodica::schematic {
    variable keys {
        sg13_lv_nmos {w l ng m}
        sg13_lv_pmos {w l ng m}
        sg13_hv_nmos {w l ng m}
        sg13_hv_pmos {w l ng m}
        rppd         {w l b m}
        cap_cmim     {w l m}
    }
}

# Size value as xschem writes it (um in, SPICE text out)
proc lodica::schematic::value {key number} {
    if {$key in {ng m b}} {
        if {$number != int($number) || $number < 1 && $key ne "b"} {
            error "lodica: $key must be a whole count, got $number"
        }
        return [expr {int($number)}]
    }
    if {![string is double -strict $number] || $number <= 0} {
        error "lodica: $key must be a positive size in um, got '$number'"
    }
    return "[format %.4g $number]u"
}

# Attribute block of one instance with new sizes
proc lodica::schematic::resize {block model sizes name} {
    variable keys
    foreach key [dict get $keys $model] {
        if {![dict exists $sizes $key]} {
            error "lodica: size dictionary has no $key for $name"
        }
        set text [value $key [dict get $sizes $key]]
        if {![regsub -line "^$key=\[^\n\]*$" $block "$key=$text" block]} {
            error "lodica: instance $name in the schematic has no $key attribute"
        }
    }
    return $block
}

# Write the sizes of a size dictionary into a schematic, by instance name
proc lodica::schematic::write_sizes {source sizes target} {
    variable keys
    set fh [open $source]
    set text [read $fh]
    close $fh

    set seen {}
    set out ""
    set rest $text
    set pattern {C \{([^\}]*)\} (-?[0-9.]+ -?[0-9.]+ [0-9] [0-9]) \{([^\}]*)\}}
    while {[regexp -indices $pattern $rest all symbol place block]} {
        append out [string range $rest 0 [expr {[lindex $all 0] - 1}]]
        set symbol [string range $rest {*}$symbol]
        set attributes [string range $rest {*}$block]
        set model [file rootname [file tail $symbol]]
        if {[dict exists $keys $model] && [regexp -line {^\{?name=(\S+)} $attributes -> name]} {
            if {![dict exists $sizes $name]} {
                error "lodica: $name ($model) is in $source but not in the size dictionary"
            }
            set entry [dict get $sizes $name]
            if {[dict get $entry model] ne $model} {
                error "lodica: $name is $model in $source but [dict get $entry model] in the size dictionary"
            }
            set attributes [resize $attributes $model $entry $name]
            lappend seen $name
        }
        append out "C \{$symbol\} [string range $rest {*}$place] \{$attributes\}"
        set rest [string range $rest [expr {[lindex $all 1] + 1}] end]
    }
    append out $rest

    foreach name [dict keys $sizes] {
        if {$name ni $seen} {
            error "lodica: $name of the size dictionary is not in $source"
        }
    }
    file mkdir [file dirname $target]
    set fh [open $target w]
    puts -nonewline $fh $out
    close $fh
    return $target
}

# DRAWING

namespace eval lodica::schematic {
    variable port_symbols {in ipin out opin inout iopin}
    variable pin_counts {mos 4 rppd 3 cap_cmim 2}
}

# Name of a cell, device, port or net, fit for a schematic attribute
proc lodica::schematic::Name {what name} {
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        error "lodica: $what '$name' is not a plain name of letters, digits and underscores"
    }
    return $name
}

# Device kind of a model: mos, rppd, cap_cmim, or cell for a sub-cell
proc lodica::schematic::Kind {model} {
    variable keys
    if {$model in {rppd cap_cmim}} {
        return $model
    }
    if {[dict exists $keys $model]} {
        return mos
    }
    return cell
}

# Place of pin INDEX of a sub-cell symbol with COUNT pins: the first half
# down the left side, the rest down the right, 20 apart from the origin
proc lodica::schematic::Pin {count index} {
    set left [expr {($count + 1) / 2}]
    if {$index < $left} {
        return [list -100 [expr {$index * 20}] left]
    }
    return [list 100 [expr {($index - $left) * 20}] right]
}

# Ports as {name direction}, checked
proc lodica::schematic::Ports {cell ports} {
    variable port_symbols
    set names {}
    foreach port $ports {
        if {[llength $port] != 2} {
            error "lodica: $cell: port '$port' is not a name and a direction"
        }
        lassign $port name direction
        Name "port of $cell" $name
        if {![dict exists $port_symbols $direction]} {
            error "lodica: $cell: port $name has direction '$direction', not in, out or inout"
        }
        if {$name in $names} {
            error "lodica: $cell: port $name is given twice"
        }
        lappend names $name
    }
    return $names
}

# Size attribute of a device as xschem writes it
proc lodica::schematic::Size {cell name entry key} {
    if {![dict exists $entry $key]} {
        error "lodica: $cell: the size entry of $name has no $key"
    }
    return [value $key [dict get $entry $key]]
}

# Xschem schematic of a cell: every device and sub-cell instance with a
# label on each pin, in record order, and the ports at the left
proc lodica::schematic::draw {cell ports records sizes note} {
    variable port_symbols
    variable pin_counts
    Name cell $cell
    if {[regexp {[{}\\]} $note]} {
        error "lodica: $cell: the note holds a brace or backslash, which xschem would misread"
    }
    set port_names [Ports $cell $ports]

    # RECORDS AGAINST SIZES
    set nets {}
    dict for {name record} $records {
        Name "device of $cell" $name
        foreach key {model pins} {
            if {![dict exists $record $key]} {
                error "lodica: $cell: the record of $name has no $key"
            }
        }
        set model [dict get $record model]
        set kind [Kind $model]
        set pins [dict get $record pins]
        foreach net $pins {
            lappend nets [Name "net of $name" $net]
        }
        if {$kind eq "cell"} {
            Name "sub-cell of $name" $model
            if {[dict exists $sizes $name]} {
                error "lodica: $cell: $name is an instance of $model, which takes no size entry"
            }
            if {[llength $pins] == 0} {
                error "lodica: $cell: instance $name of $model connects no net"
            }
            continue
        }
        if {[llength $pins] != [dict get $pin_counts $kind]} {
            error "lodica: $cell: $name ($model) has [llength $pins] pins, not [dict get $pin_counts $kind]"
        }
        if {![dict exists $sizes $name]} {
            error "lodica: $cell: $name ($model) has no size entry"
        }
        if {![dict exists $sizes $name model] || [dict get $sizes $name model] ne $model} {
            error "lodica: $cell: $name is $model in the records but not in the size dictionary"
        }
    }
    foreach name [dict keys $sizes] {
        if {![dict exists $records $name]} {
            error "lodica: $cell: size entry $name has no device"
        }
    }
    foreach port $port_names {
        if {$port ni $nets} {
            error "lodica: $cell: port $port connects to no device"
        }
    }

    set lines [list "v \{xschem version=3.4.8RC file_version=1.3\}" "G \{\}" "K \{\}" "V \{\}" "S \{\}" "E \{\}" \
        "T \{$note\} -300 -200 0 0 0.4 0.4 \{\}"]

    # DEVICES
    # Ten rows of 160 to a column. A sub-cell takes the rows its pins, box
    # and texts span, and a column twice as wide; it sits 160 in, so that the
    # labels on its left side clear the column before.
    set column 0
    set width 260
    set row 0
    dict for {name record} $records {
        set model [dict get $record model]
        set kind [Kind $model]
        set pins [dict get $record pins]
        set rows 1
        if {$kind eq "cell"} {
            set span [expr {20 * (([llength $pins] + 1) / 2) + 100}]
            set rows [expr {($span + 159) / 160}]
        }
        if {$row > 0 && $row + $rows > 10} {
            set column [expr {$column + $width}]
            set width 260
            set row 0
        }
        set x $column
        set y [expr {$row * 160}]
        incr row $rows

        switch -- $kind {
            mos {
                set entry [dict get $sizes $name]
                lassign $pins d g s b
                lappend lines "C \{sg13g2_pr/$model.sym\} $x $y 0 0 \{name=$name\nl=[Size $cell $name $entry l]\nw=[Size $cell $name $entry w]\nng=[Size $cell $name $entry ng]\nm=[Size $cell $name $entry m]\nmodel=$model\nspiceprefix=X\n\}"
                if {[string match *nmos $model]} {
                    set order [list D $d S $s]
                } else {
                    set order [list S $s D $d]
                }
                lassign $order top_pin top bottom_pin bottom
                lappend lines "C \{lab_pin.sym\} [expr {$x + 20}] [expr {$y - 30}] 2 0 \{name=l_${name}_$top_pin sig_type=std_logic lab=$top\}"
                lappend lines "C \{lab_pin.sym\} [expr {$x - 20}] $y 0 0 \{name=l_${name}_G sig_type=std_logic lab=$g\}"
                lappend lines "C \{lab_pin.sym\} [expr {$x + 20}] [expr {$y + 30}] 2 0 \{name=l_${name}_$bottom_pin sig_type=std_logic lab=$bottom\}"
                lappend lines "C \{lab_pin.sym\} [expr {$x + 20}] $y 2 0 \{name=l_${name}_B sig_type=std_logic lab=$b\}"
            }
            rppd {
                set entry [dict get $sizes $name]
                lassign $pins p m body
                lappend lines "C \{sg13g2_pr/rppd.sym\} $x $y 0 0 \{name=$name\nw=[Size $cell $name $entry w]\nl=[Size $cell $name $entry l]\nmodel=rppd\nbody=$body\nspiceprefix=X\nb=[Size $cell $name $entry b]\nm=[Size $cell $name $entry m]\n\}"
                lappend lines "C \{lab_pin.sym\} $x [expr {$y - 30}] 2 0 \{name=l_${name}_P sig_type=std_logic lab=$p\}"
                lappend lines "C \{lab_pin.sym\} $x [expr {$y + 30}] 2 0 \{name=l_${name}_M sig_type=std_logic lab=$m\}"
            }
            cap_cmim {
                set entry [dict get $sizes $name]
                lassign $pins plus minus
                lappend lines "C \{sg13g2_pr/cap_cmim.sym\} $x $y 0 0 \{name=$name\nmodel=cap_cmim\nw=[Size $cell $name $entry w]\nl=[Size $cell $name $entry l]\nm=[Size $cell $name $entry m]\nspiceprefix=X\n\}"
                lappend lines "C \{lab_pin.sym\} $x [expr {$y - 30}] 2 0 \{name=l_${name}_C0 sig_type=std_logic lab=$plus\}"
                lappend lines "C \{lab_pin.sym\} $x [expr {$y + 30}] 2 0 \{name=l_${name}_C1 sig_type=std_logic lab=$minus\}"
            }
            cell {
                set width 520
                set x [expr {$x + 160}]
                lappend lines "C \{$model.sym\} $x $y 0 0 \{name=$name\}"
                set count [llength $pins]
                for {set i 0} {$i < $count} {incr i} {
                    lassign [Pin $count $i] px py side
                    set rotation [expr {$side eq "left" ? 0 : 2}]
                    lappend lines "C \{lab_pin.sym\} [expr {$x + $px}] [expr {$y + $py}] $rotation 0 \{name=l_${name}_$i sig_type=std_logic lab=[lindex $pins $i]\}"
                }
            }
        }
    }

    # PORTS
    set k 0
    foreach port $ports {
        lassign $port name direction
        lappend lines "C \{[dict get $port_symbols $direction].sym\} -300 [expr {$k * 30}] 0 0 \{name=p[expr {$k + 1}] lab=$name\}"
        incr k
    }
    return [join $lines \n]\n
}

# Xschem symbol of a sub-cell: a box with one pin per port, in port order,
# so that an instance's netlist line lists its nets in that order
proc lodica::schematic::symbol {cell ports} {
    Name cell $cell
    set names [Ports $cell $ports]
    set count [llength $names]
    if {$count == 0} {
        error "lodica: $cell: a symbol needs at least one port"
    }
    set bottom [expr {20 * (($count + 1) / 2)}]
    set lines [list "v \{xschem version=3.4.8RC file_version=1.3\}" "G \{\}" \
        "K \{type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n\}" "V \{\}" "S \{\}" "E \{\}"]

    # BOX
    lappend lines "L 4 -80 -20 80 -20 \{\}" "L 4 80 -20 80 $bottom \{\}" \
        "L 4 80 $bottom -80 $bottom \{\}" "L 4 -80 $bottom -80 -20 \{\}"

    # PINS
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $ports $i] name direction
        lassign [Pin $count $i] x y side
        if {$side eq "left"} {
            lappend lines "L 7 -100 $y -80 $y \{\}" "T \{$name\} -75 [expr {$y - 6}] 0 0 0.2 0.2 \{\}"
        } else {
            lappend lines "L 7 80 $y 100 $y \{\}" "T \{$name\} 75 [expr {$y - 6}] 0 1 0.2 0.2 \{\}"
        }
        lappend lines "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] \{name=$name dir=$direction\}"
    }

    # LABELS
    lappend lines "T \{@symname\} -80 -50 0 0 0.3 0.3 \{\}" "T \{@name\} -80 [expr {$bottom + 5}] 0 0 0.2 0.2 \{\}"
    return [join $lines \n]\n
}
