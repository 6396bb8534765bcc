package require Tcl 8.6
package provide lodica 0.1

namespace eval lodica {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname $home]
}

# Build folder, which LODICA_BUILD moves for tests
proc lodica::build {args} {
    variable root
    if {[info exists ::env(LODICA_BUILD)]} {
        set base $::env(LODICA_BUILD)
    } else {
        set base [file join $root build]
    }
    return [file join $base {*}$args]
}

# VALUE if it is one of KNOWN, else an error naming WHAT
proc lodica::one_of {what value known} {
    if {$value ni $known} {
        error "$what '$value' (known: $known)"
    }
    return $value
}

# reStructuredText simple table, one list of cells a row
proc lodica::table {header rows} {
    set widths [lmap column $header {string length $column}]
    foreach cells $rows {
        if {[llength $cells] != [llength $header]} {
            error "lodica::table: row '$cells' has [llength $cells] cells, the header [llength $header]"
        }
        set i 0
        foreach cell $cells {
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    set rule [lmap width $widths {string repeat = $width}]
    set lines {}
    foreach cells [list $rule $header $rule {*}$rows $rule] {
        set line ""
        foreach cell $cells width $widths {
            append line [format "%-*s  " $width $cell]
        }
        lappend lines [string trimright $line]
    }
    return [join $lines \n]\n
}

foreach part {kit gmid size schematic ossa network simulate clkgen switches top} {
    source [file join $lodica::home $part.tcl]
}
