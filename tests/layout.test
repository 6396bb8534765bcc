package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::layouttest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable probe [file join $root tests cases layout_probe]
    variable units [file join $root tests cases cap_units]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        lodica_layout_[pid]]
    file delete -force $scratch
    file mkdir $scratch
}
source [file join $::layouttest::root layout cells.tcl]

proc ::layouttest::scratch_file {name text} {
    variable scratch
    set path [file join $scratch $name]
    set handle [open $path wb]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc ::layouttest::probe_text {name} {
    variable probe
    set handle [open [file join $probe $name]]
    set text [read $handle]
    close $handle
    return $text
}

# Probe netlist with one line replaced
proc ::layouttest::probe_netlist {name old new} {
    set text [probe_text layout_probe.spice]
    if {[string first $old $text] < 0} {error "no '$old' in the probe netlist"}
    return [scratch_file $name [string map [list $old $new] $text]]
}

proc ::layouttest::probe_sizes {name old new} {
    set text [probe_text layout_probe.sizes]
    if {[string first $old $text] < 0} {error "no '$old' in the probe sizes"}
    return [scratch_file $name [string map [list $old $new] $text]]
}

proc ::layouttest::probe_devices {{netlist {}} {sizes {}}} {
    variable probe
    if {$netlist eq ""} {set netlist [file join $probe layout_probe.spice]}
    if {$sizes eq ""} {set sizes [file join $probe layout_probe.sizes]}
    layout::check_sizes [layout::read_netlist $netlist layout_probe] [layout::read_sizes $sizes]
}

proc ::layouttest::probe_cell {} {
    variable probe
    variable scratch
    layout::begin layout_probe -netlist [file join $probe layout_probe.spice] \
        -sizes [file join $probe layout_probe.sizes] -gds [file join $scratch unused.gds]
}

# Magic on a script in the scratch folder. LAYOUT_* variables are cleared and
# SETTINGS set for the run only.
proc ::layouttest::magic {script {settings {}}} {
    variable scratch
    set saved [array get ::env LAYOUT_*]
    foreach {name value} $settings {
        if {[info exists ::env($name)]} {lappend saved $name $::env($name)}
    }
    foreach name [array names ::env LAYOUT_*] {unset ::env($name)}
    array set ::env $settings
    set here [pwd]
    cd $scratch
    set code [catch {exec magic -dnull -noconsole \
        -rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] \
        $script < /dev/null 2>@1} output]
    cd $here
    foreach name [list {*}[array names ::env LAYOUT_*] {*}[dict keys $settings]] {
        unset -nocomplain ::env($name)
    }
    array set ::env $saved
    return [list $code $output]
}

proc ::layouttest::units_cell {} {
    variable units
    variable scratch
    layout::begin cap_units -netlist [file join $units cap_units.spice] \
        -sizes [file join $units cap_units.sizes] -gds [file join $scratch unused.gds]
}

# Capacitor case script with some lines replaced, run from the scratch folder
proc ::layouttest::units_script {name changes} {
    variable units
    set handle [open [file join $units cap_units.tcl]]
    set text [read $handle]
    close $handle
    lappend changes {set here [file dirname [file normalize [info script]]]} [list set here $units]
    foreach {old new} $changes {
        if {[string first $old $text] < 0} {error "no '$old' in the capacitor case script"}
        set text [string map [list $old $new] $text]
    }
    return [scratch_file $name $text]
}

proc ::layouttest::draw_probe {settings} {
    variable probe
    magic [file join $probe layout_probe.tcl] $settings
}

namespace eval ::layouttest {

variable other ".subckt other A B\nXR9 A B sub! rppd w=1u l=2u m=1 b=0\n.ends"

# SPICE NUMBERS

test layout-spice-number-1 {suffixes and exponents} -body {
    lmap text {10u 0.5e-6 7.0E-6 1meg 2K 3 .5n 1.5f} {
        format %.4g [layout::spice_number $text]
    }
} -result {1e-05 5e-07 7e-06 1e+06 2000 3 5e-10 1.5e-15}

test layout-spice-number-2 {garbled number fails} -body {
    layout::spice_number 10uu
} -returnCodes error -result {not a number: '10uu'}

test layout-spice-number-3 {empty value fails} -body {
    layout::spice_number ""
} -returnCodes error -match glob -result {not a number*}

# NETLIST

test layout-netlist-1 {probe netlist} -body {
    set netlist [layout::read_netlist [file join $probe layout_probe.spice]]
    list [dict get $netlist name] [dict get $netlist ports] \
        [dict size [dict get $netlist devices]] \
        [dict get $netlist devices XR1 pins] [dict get $netlist devices XR1 model] \
        [format %.3g [dict get $netlist devices XM1 params w]]
} -result {layout_probe {VDD VSS INP INN VB OUT OUTF} 7 {OUT OUTF sub!} rppd 8e-06}

test layout-netlist-2 {continuation line} -body {
    set path [probe_netlist cont.spice "l=1u ng=4 m=1" "l=1u\n+ ng=4 m=1"]
    lmap value [dict values [dict get [layout::read_netlist $path] devices XM5 params]] {
        format %.3g $value
    }
} -result {8e-06 1e-06 4 1}

test layout-netlist-3 {missing netlist fails} -body {
    layout::read_netlist [file join $scratch none.spice]
} -returnCodes error -match glob -result {netlist * not found}

test layout-netlist-4 {garbled parameter fails} -body {
    layout::read_netlist [probe_netlist garbled.spice "w=4u l=1u ng=2" "w=four l=1u ng=2"]
} -returnCodes error -match glob -result {*not a number: 'four' at line 12}

test layout-netlist-5 {unsupported device line fails} -body {
    layout::read_netlist [probe_netlist mline.spice "XM3 N1" "M3 N1"]
} -returnCodes error -match glob -result {*unsupported line 12: M3 N1*}

test layout-netlist-6 {cell not in the netlist fails} -body {
    layout::read_netlist [file join $probe layout_probe.spice] ossa_amp
} -returnCodes error -match glob -result {*no .subckt ossa_amp found}

test layout-netlist-7 {missing .ends fails} -body {
    layout::read_netlist [probe_netlist noends.spice ".ends\n" ""]
} -returnCodes error -match glob -result {*has no .ends}

test layout-netlist-8 {parameter before a node fails} -body {
    layout::read_netlist [probe_netlist order.spice "XM5 TAIL VB" "XM5 w=1u TAIL VB"]
} -returnCodes error -match glob -result {*node after parameters at line 14}

test layout-netlist-9 {a later .subckt leaves the one read alone} -body {
    set text [string map [list ".ends\n.end" ".ends\n$other\n.end"] [probe_text layout_probe.spice]]
    set netlist [layout::read_netlist [scratch_file two.spice $text]]
    list [dict get $netlist name] [dict size [dict get $netlist devices]]
} -result {layout_probe 7}

test layout-netlist-10 {second .subckt by name} -body {
    set text [string map [list ".ends\n.end" ".ends\n$other\n.end"] [probe_text layout_probe.spice]]
    set netlist [layout::read_netlist [scratch_file two.spice $text] other]
    list [dict get $netlist name] [dict get $netlist ports] [dict keys [dict get $netlist devices]]
} -result {other {A B} XR9}

test layout-netlist-11 {line numbers count continuation lines} -body {
    set text [string map [list \
        "XM3 N1 N1 VSS VSS sg13_lv_nmos w=4u l=1u" "XM3 N1 N1 VSS VSS sg13_lv_nmos w=4u\n+ l=1u" \
        "XM5 TAIL VB" "XM5 w=1u TAIL VB"] [probe_text layout_probe.spice]]
    layout::read_netlist [scratch_file late.spice $text]
} -returnCodes error -match glob -result {*node after parameters at line 15}

# SIZE DICTIONARY

test layout-sizes-1 {probe sizes} -body {
    set sizes [layout::read_sizes [file join $probe layout_probe.sizes]]
    list [dict size $sizes] [dict get $sizes XR1]
} -result {7 {model rppd w 0.5 l 38.5 b 0 m 1}}

test layout-sizes-2 {missing size dictionary fails} -body {
    layout::read_sizes [file join $scratch none.sizes]
} -returnCodes error -match glob -result {size dictionary * not found}

test layout-sizes-3 {not a dict fails} -body {
    layout::read_sizes [scratch_file odd.sizes "XM1 \{model sg13_lv_pmos w 8 l 0.5 ng 4 m 1\} XM2"]
} -returnCodes error -match glob -result {*not a Tcl dict}

test layout-sizes-4 {non-numeric width fails} -body {
    layout::read_sizes [probe_sizes word.sizes "XM3 \{model sg13_lv_nmos w 4" "XM3 \{model sg13_lv_nmos w four"]
} -returnCodes error -match glob -result {*XM3 w is not a number: 'four'}

test layout-sizes-5 {missing key fails} -body {
    layout::read_sizes [probe_sizes nong.sizes "w 4 l 1 ng 2 m 1\}\nXM4" "w 4 l 1 m 1\}\nXM4"]
} -returnCodes error -match glob -result {*XM3 has no ng}

test layout-sizes-6 {unknown key fails} -body {
    layout::read_sizes [probe_sizes key.sizes "XC1 \{model cap_cmim w 7 l 7 m 1\}" "XC1 \{model cap_cmim w 7 l 7 m 1 nf 2\}"]
} -returnCodes error -match glob -result {*XC1 has an unknown key 'nf'}

test layout-sizes-7 {unknown model fails} -body {
    layout::read_sizes [probe_sizes model.sizes "XC1 \{model cap_cmim" "XC1 \{model nokit_cap"]
} -returnCodes error -match glob -result {*XC1: unsupported model 'nokit_cap'}

test layout-sizes-8 {entry without a model fails} -body {
    layout::read_sizes [probe_sizes nomodel.sizes "XC1 \{model cap_cmim w 7" "XC1 \{w 7"]
} -returnCodes error -match glob -result {*entry XC1 is not a dict with a model}

test layout-sizes-9 {fractional finger count fails} -body {
    layout::read_sizes [probe_sizes half.sizes "w 4 l 1 ng 2 m 1\}\nXM4" "w 4 l 1 ng 2.5 m 1\}\nXM4"]
} -returnCodes error -match glob -result {*XM3 ng = 2.5 is out of range}

test layout-sizes-10 {zero width fails} -body {
    layout::read_sizes [probe_sizes zero.sizes "XC1 \{model cap_cmim w 7" "XC1 \{model cap_cmim w 0"]
} -returnCodes error -match glob -result {*XC1 w = 0 is out of range}

test layout-sizes-11 {instance given twice fails} -body {
    layout::read_sizes [probe_sizes twice.sizes "XC1 \{" "XM1 \{model sg13_lv_pmos w 8 l 0.5 ng 4 m 1\}\nXC1 \{"]
} -returnCodes error -match glob -result {*an instance appears twice}

# NETLIST AGAINST SIZES

test layout-check-sizes-1 {probe netlist and sizes agree} -body {
    set devices [probe_devices]
    list [dict size $devices] [dict get $devices XM1 w] [dict get $devices XM1 kind] \
        [dict get $devices XC1 pins]
} -result {7 8.0 pmos {OUTF VSS}}

test layout-check-sizes-2 {instance missing from the sizes fails} -body {
    probe_devices {} [probe_sizes miss.sizes "XM5 \{model sg13_lv_pmos w 8 l 1 ng 4 m 1\}\n" ""]
} -returnCodes error -match glob -result {*XM5 is missing from the size dictionary*}

test layout-check-sizes-3 {entry not in the netlist fails} -body {
    probe_devices {} [probe_sizes extra.sizes "XC1 \{" "XC9 \{model cap_cmim w 7 l 7 m 1\}\nXC1 \{"]
} -returnCodes error -match glob -result {*XC9 is in the size dictionary but not in the netlist*}

test layout-check-sizes-4 {netlist width just past the limit above the sizes fails} -body {
    probe_devices [probe_netlist wide.spice "w=8u l=0.5u ng=4 m=1\nXM2" "w=8.00002u l=0.5u ng=4 m=1\nXM2"]
} -returnCodes error -match glob -result {*XM1 w is 8.00002* in the netlist but 8 in the sizes*}

test layout-check-sizes-5 {sizes width just past the limit above the netlist fails} -body {
    probe_devices {} [probe_sizes wide.sizes "XM1 \{model sg13_lv_pmos w 8 " "XM1 \{model sg13_lv_pmos w 8.00002 "]
} -returnCodes error -match glob -result {*XM1 w is 8 in the netlist but 8.00002 in the sizes*}

test layout-check-sizes-6 {difference just inside the limit passes} -body {
    set sizes [probe_sizes near.sizes "XM1 \{model sg13_lv_pmos w 8 " "XM1 \{model sg13_lv_pmos w 8.000004 "]
    dict get [probe_devices {} $sizes] XM1 w
} -result 8.000004

test layout-check-sizes-7 {model differs fails} -body {
    probe_devices {} [probe_sizes kind.sizes "XM5 \{model sg13_lv_pmos" "XM5 \{model sg13_hv_pmos"]
} -returnCodes error -match glob -result {*XM5 is sg13_lv_pmos in the netlist but sg13_hv_pmos in the sizes*}

test layout-check-sizes-8 {keys without the X prefix} -body {
    set text [probe_text layout_probe.sizes]
    regsub -all -line {^X} $text "" text
    dict keys [probe_devices {} [scratch_file plain.sizes $text]]
} -result {XM1 XM2 XM3 XM4 XM5 XR1 XC1}

test layout-check-sizes-9 {parameter missing from the netlist fails} -body {
    probe_devices [probe_netlist nob.spice " m=1 b=0" " m=1"]
} -returnCodes error -match glob -result {*XR1 has no b in the netlist*}

test layout-check-sizes-10 {resistor length differs fails} -body {
    probe_devices {} [probe_sizes long.sizes "l 38.5" "l 40"]
} -returnCodes error -match glob -result {*XR1 l is 38.5 in the netlist but 40 in the sizes*}

# GDS LABELS

test layout-gds-1 {missing GDS fails} -body {
    layout::gds_labels [file join $scratch none.gds] layout_probe
} -returnCodes error -match glob -result {GDS * not found}

test layout-gds-2 {garbled GDS fails} -body {
    layout::gds_labels [scratch_file garbled.gds "\x00\x06\x00\x02\x02\x58\x7f\xff\x01"] layout_probe
} -returnCodes error -match glob -result {*broken record at byte 6}

test layout-gds-3 {structure missing from the GDS fails} -body {
    # HEADER, BGNLIB, LIBNAME, BGNSTR, STRNAME other, ENDSTR, ENDLIB
    set data [binary format SccS 6 0 2 600]
    append data [binary format Scc 28 1 2] [string repeat \x00 24]
    append data [binary format Scca4 8 2 6 LIB1]
    append data [binary format Scc 28 5 2] [string repeat \x00 24]
    append data [binary format Scca6 10 6 6 other1]
    append data [binary format Scc 4 7 0] [binary format Scc 4 4 0]
    layout::gds_labels [scratch_file other.gds $data] layout_probe
} -returnCodes error -match glob -result {*no structure layout_probe}

# ROWS, PIECES AND RINGS

test layout-rows-1 {piece in no row fails} -body {
    probe_cell
    layout::divide {XM1 XM2} 2
    layout::row mirror {XM3 XM4}
    layout::row pair {XM1_1 XM2_1 XM2_2}
    layout::check_rows
} -returnCodes error -match glob -result {* is in no row}

test layout-rows-2 {piece placed twice fails} -body {
    probe_cell
    layout::row mirror {XM3 XM4 XM3}
    layout::check_rows
} -returnCodes error -result {row mirror: XM3 placed twice}

test layout-rows-3 {PMOS row without an n-tap ring fails} -body {
    probe_cell
    layout::row mirror {XM3 XM4}
    layout::row pmos {XM1 XM2 XM5}
    layout::row passive {XR1 XC1}
    layout::check_rows
} -returnCodes error -result {row pmos holds PMOS but no nsd ring}

test layout-rows-4 {p+ ring inside an n-tap ring fails} -body {
    probe_cell
    layout::row mirror {XM3 XM4}
    layout::row pair {XM1 XM2}
    layout::row tail {XM5}
    layout::row passive {XR1 XC1}
    layout::ring pair psd VSS
    layout::ring pair nsd TAIL
    layout::ring tail nsd VDD
    layout::check_rows
} -returnCodes error -result {a psd ring for VSS would sit in the n-well of TAIL}

test layout-rows-5 {p+ ring outside an n-tap ring passes} -body {
    probe_cell
    layout::row mirror {XM3 XM4}
    layout::row pair {XM1 XM2}
    layout::row tail {XM5}
    layout::row passive {XR1 XC1}
    layout::ring pair nsd TAIL
    layout::ring pair psd VSS
    layout::ring tail nsd VDD
    layout::check_rows
} -result {}

test layout-rows-12 {PMOS in a well of another net fails} -body {
    probe_cell
    layout::row mirror {XM3 XM4}
    layout::row pmos {XM1 XM2 XM5}
    layout::row passive {XR1 XC1}
    layout::ring pmos nsd VDD
    layout::check_rows
} -returnCodes error -result {XM1 has its body on TAIL but sits in the n-well of VDD}

test layout-rows-13 {p+ ring on a net other than the NMOS bodies fails} -body {
    probe_cell
    layout::row mirror {XM3 XM4}
    layout::row pair {XM1 XM2}
    layout::row tail {XM5}
    layout::row passive {XR1 XC1}
    layout::ring pair nsd TAIL
    layout::ring tail nsd VDD
    layout::ring mirror psd VDD
    layout::check_rows
} -returnCodes error -result {NMOS bodies and p+ rings are on VDD and VSS, but share one substrate}

test layout-rows-6 {NMOS and PMOS in one row fail} -body {
    probe_cell
    layout::row mixed {XM1 XM2 XM3 XM4 XM5}
    layout::row passive {XR1 XC1}
    layout::check_rows
} -returnCodes error -result {row mixed mixes pmos and nmos}

test layout-rows-7 {series resistor pieces} -body {
    probe_cell
    layout::divide XR1 3
    lmap piece {XR1_1 XR1_2 XR1_3} {layout::piece_pins $piece}
} -result {{OUT XR1_node1} {XR1_node1 XR1_node2} {XR1_node2 OUTF}}

test layout-rows-8 {dividing an unknown instance fails} -body {
    probe_cell
    layout::divide XM9 2
} -returnCodes error -result {divide: no instance XM9 in the netlist}

test layout-rows-9 {ring around rows that are not adjacent fails} -body {
    probe_cell
    layout::row mirror {XM3 XM4}
    layout::row pmos {XM1 XM2 XM5}
    layout::row passive {XR1 XC1}
    layout::ring {mirror passive} psd VSS
} -returnCodes error -result {ring: rows mirror passive are not adjacent}

test layout-rows-10 {outer ring given before an inner one fails} -body {
    probe_cell
    layout::row mirror {XM3 XM4}
    layout::row pmos {XM1 XM2 XM5}
    layout::row passive {XR1 XC1}
    layout::ring {mirror pmos} psd VSS
    layout::ring pmos nsd VDD
} -returnCodes error -result {ring: rings must be given from the inside out, around nested or separate rows}

test layout-rows-11 {rings around overlapping rows fail} -body {
    probe_cell
    layout::row mirror {XM3 XM4}
    layout::row pmos {XM1 XM2 XM5}
    layout::row passive {XR1 XC1}
    layout::ring {mirror pmos} psd VSS
    layout::ring {pmos passive} psd VSS
} -returnCodes error -result {ring: rings must be given from the inside out, around nested or separate rows}

test layout-split-1 {pair pieces with the fingers given} -body {
    probe_cell
    layout::divide {XM1 XM2} 2 1
    layout::mos_split XM1 [dict get $layout::cell devices XM1] 2
} -result {1 4.0 0.5}

test layout-split-2 {fingers that do not split evenly fail} -body {
    probe_cell
    layout::mos_split XM5 [dict get $layout::cell devices XM5] 3
} -returnCodes error -result {XM5: 4 fingers do not split into 3 pieces (give divide a finger count)}

test layout-split-3 {finger width just inside the grid limit} -body {
    probe_cell
    set device [dict replace [dict get $layout::cell devices XM3] w 0.9045 ng 1]
    layout::mos_split XM3 $device 1
} -result {1 0.9 1.0}

test layout-split-4 {finger width just past the grid limit fails} -body {
    probe_cell
    set device [dict replace [dict get $layout::cell devices XM3] w 0.8945 ng 1]
    layout::mos_split XM3 $device 1
} -returnCodes error -result {XM3: finger width 0.8945 um is off the 10 nm grid by more than 0.5%}

test layout-split-5 {length past the grid limit fails} -body {
    probe_cell
    set device [dict replace [dict get $layout::cell devices XM3] l 0.135]
    layout::mos_split XM3 $device 1
} -returnCodes error -result {XM3: length 0.135 um is off the 10 nm grid by more than 0.5%}

test layout-split-6 {resistor pieces in series} -body {
    probe_cell
    layout::res_split XR1 [dict get $layout::cell devices XR1] 2
} -result 19.25

test layout-split-7 {bent resistor fails} -body {
    probe_cell
    layout::res_split XR1 [dict replace [dict get $layout::cell devices XR1] b 1] 1
} -returnCodes error -result {XR1: bent resistors (b > 0) are not drawn}

test layout-cap-1 {capacitor in as many pieces as units, in parallel} -body {
    units_cell
    layout::divide XC1 2
    set device [dict get $layout::cell devices XC1]
    list [layout::pieces] [lmap piece {XC1_1 XC1_2 XC2} {layout::piece_pins $piece}] \
        [layout::cap_split XC1 $device 2]
} -result {{XC1_1 {XC1 1 2} XC1_2 {XC1 2 2} XC2 {XC2 1 1}} {{A B} {A B} {B C}} {5.72 5.72}}

test layout-cap-2 {capacitor divided into more pieces than units fails} -body {
    units_cell
    layout::divide XC1 3
} -returnCodes error -result {XC1: piece count 3 differs from m=2 (a MIM capacitor is drawn as one piece per unit)}

test layout-cap-3 {single-unit capacitor divided fails} -body {
    units_cell
    layout::divide XC2 2
} -returnCodes error -result {XC2: piece count 2 differs from m=1 (a MIM capacitor is drawn as one piece per unit)}

test layout-cap-4 {undivided capacitor of two units fails} -body {
    units_cell
    layout::cap_split XC1 [dict get $layout::cell devices XC1] 1
} -returnCodes error -result {XC1: piece count 1 differs from m=2 (a MIM capacitor is drawn as one piece per unit)}

test layout-wide-1 {supply width at the limit} -body {
    probe_cell
    layout::wide VDD 0.30
    layout::net_width VDD
} -result 0.30

test layout-wide-2 {supply width just under the limit fails} -body {
    probe_cell
    layout::wide VDD 0.29
} -returnCodes error -result {wide: width must be at least 0.30 um, not '0.29'}

# MAGIC ON THE PROBE

test layout-magic-1 {probe drawn with a label for every port} -body {
    set gds [file join $scratch build probe.gds]
    lassign [draw_probe [list LAYOUT_GDS $gds]] code output
    list $code [file isfile $gds] \
        [layout::unlabelled_ports $gds layout_probe {VDD VSS INP INN VB OUT OUTF}]
} -result {0 1 {}}

test layout-magic-2 {sizes that differ from the netlist stop the drawing} -body {
    set gds [file join $scratch build drift.gds]
    set sizes [probe_sizes drift.sizes "XM4 \{model sg13_lv_nmos w 4 " "XM4 \{model sg13_lv_nmos w 5 "]
    lassign [draw_probe [list LAYOUT_GDS $gds LAYOUT_SIZES $sizes]] code output
    list $code [file exists $gds] \
        [regexp {layout: netlist and sizes differ:\s+XM4 w is 4 in the netlist but 5 in the sizes} $output]
} -result {1 0 1}

test layout-magic-3 {missing size dictionary stops the drawing} -body {
    set gds [file join $scratch build missing.gds]
    lassign [draw_probe [list LAYOUT_GDS $gds LAYOUT_SIZES [file join $scratch none.sizes]]] code output
    list $code [file exists $gds] [regexp {layout: size dictionary \S+ not found} $output]
} -result {1 0 1}

test layout-magic-4 {no KLayout Python leaves no GDS} -body {
    set gds [file join $scratch build nopython.gds]
    lassign [draw_probe [list LAYOUT_GDS $gds PYTHON_EXE [file join $scratch nopython]]] code output
    list $code [file exists $gds] [regexp {layout: EXTBlock not added} $output]
} -result {1 0 1}

test layout-magic-5 {capacitor units drawn from one shared cell} -body {
    set gds [file join $scratch build units.gds]
    set script [units_script units.tcl [list "    layout::draw\n" \
        "    layout::draw\n    puts \"RESULT \[dict values \[dict get \$layout::cell generated\]\]\"\n"]]
    lassign [magic $script [list LAYOUT_GDS $gds]] code output
    set generated {}
    regexp -line {^RESULT (.*)$} $output -> generated
    list $code [file isfile $gds] [layout::unlabelled_ports $gds cap_units {A B C}] $generated
} -result {0 1 {} cap_units_cap_cmim_1}

test layout-magic-6 {undivided capacitor of two units stops the drawing} -body {
    set gds [file join $scratch build undivided.gds]
    set script [units_script undivided.tcl [list "    layout::divide XC1 2\n" "" \
        "{XC1_1 XC2 XC1_2}" "{XC1 XC2}"]]
    lassign [magic $script [list LAYOUT_GDS $gds]] code output
    list $code [file exists $gds] \
        [regexp {layout: XC1: piece count 1 differs from m=2 \(a MIM capacitor is drawn as one piece per unit\)} $output]
} -result {1 0 1}

test layout-magic-7 {fingers of 0.15 um, short and long, are drawn with a label for every port} -body {
    set gds [file join $scratch build narrow.gds]
    lassign [magic [file join $root tests cases layout_narrow layout_narrow.tcl] [list LAYOUT_GDS $gds]] code output
    list $code [file isfile $gds] [layout::unlabelled_ports $gds layout_narrow {VDD VSS A Y Z}]
} -result {0 1 {}}

test layout-generate-1 {sizes with equal toolkit hashes get cells of their own} -body {
    set script [scratch_file hash.tcl [string map [list @cells@ [file join $root layout cells.tcl]] {
        source @cells@
        set layout::cell [dict create name hash_probe generated {}]
        cellname create hash_probe
        load hash_probe
        set names {}
        foreach {w nf} {5.0 4 9.0 5} {
            set params [list w $w l 0.5 nf $nf m 1 guard 0 topc 1 botc 0 conn_gates 1 \
                viasrc 0 viadrn 0 viagate 0 doports 0]
            set hashed [magic::get_gencell_hash [magic::gencell_defaults sg13_lv_pmos sg13g2 $params]]
            set name [layout::generate sg13_lv_pmos $params]
            lappend names $hashed $name [lindex [layout::cell_bbox $name] 3]
        }
        puts "RESULT $names"
        exit 0
    }]]
    lassign [magic $script] code output
    regexp -line {^RESULT (.*)$} $output -> names
    lassign $names hash1 name1 top1 hash2 name2 top2
    list $code [expr {$hash1 eq $hash2}] [expr {$name1 ne $name2}] [expr {$top1 < $top2}]
} -result {0 1 1 1}

}

file delete -force $::layouttest::scratch
cleanupTests
