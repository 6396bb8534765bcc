set here [file dirname [file normalize [info script]]]
source [file join $here .. .. .. layout cells.tcl]

layout::run {
    layout::begin layout_narrow -netlist $here/layout_narrow.spice -sizes $here/layout_narrow.sizes
    layout::row n {XM2 XM4}
    layout::row p {XM1 XM3}
    layout::ring n psd VSS
    layout::ring p nsd VDD
    layout::draw
}
