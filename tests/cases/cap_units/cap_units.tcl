set here [file dirname [file normalize [info script]]]
source [file join $here .. .. .. layout cells.tcl]

layout::run {
    layout::begin cap_units -netlist $here/cap_units.spice -sizes $here/cap_units.sizes

    layout::divide XC1 2
    layout::row caps {XC1_1 XC2 XC1_2}

    layout::draw
}
