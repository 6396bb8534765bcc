set here [file dirname [file normalize [info script]]]
source [file join $here .. .. .. layout cells.tcl]

layout::run {
    layout::begin layout_probe -netlist $here/layout_probe.spice -sizes $here/layout_probe.sizes

    layout::divide {XM1 XM2} 2
    layout::divide XR1 2
    layout::wide {VDD VSS} 0.8
    layout::row mirror {XM3 XM4}
    layout::row pair {XM1_1 XM2_1 XM2_2 XM1_2}
    layout::row tail {XM5}
    layout::row filter {XR1_1 XR1_2}
    layout::row load {XC1}

    layout::ring mirror psd VSS
    layout::ring pair nsd TAIL
    # input pair guard ring
    layout::ring pair psd VSS
    layout::ring tail nsd VDD

    layout::draw
}
