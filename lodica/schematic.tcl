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
