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

foreach part {kit gmid size schematic ossa network simulate clkgen} {
    source [file join $lodica::home $part.tcl]
}
