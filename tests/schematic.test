package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require lodica

namespace eval ::schematictest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [lodica::build tests schematic]
    variable kit_rc [expr {[info exists ::env(PDK_ROOT)]
        ? [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc] : ""}]
}
file delete -force $::schematictest::scratch
file mkdir $::schematictest::scratch

testConstraint xschem [expr {[auto_execok xschem] ne "" && [file exists $::schematictest::kit_rc]}]

# Sub-cell of two MOS and a MIM capacitor, and a top of two of them and a MOS
set sub_ports {{A in} {Y out} {VDD inout} {VSS inout}}
set sub_records {
    MN1 {model sg13_lv_nmos pins {Y A VSS VSS}}
    MP1 {model sg13_lv_pmos pins {Y A VDD VDD}}
    C1 {model cap_cmim pins {Y VSS}}
}
set sub_sizes {
    MN1 {model sg13_lv_nmos w 0.5 l 0.13 ng 1 m 1}
    MP1 {model sg13_lv_pmos w 1.5 l 0.13 ng 2 m 1}
    C1 {model cap_cmim w 7.5 l 7.5 m 2}
}
set top_ports {{IN in} {OUT out} {VDD inout} {VSS inout}}
set top_records {
    X1 {model probe_inv pins {IN MID VDD VSS}}
    X2 {model probe_inv pins {MID LATE VDD VSS}}
    MN9 {model sg13_lv_nmos pins {OUT LATE VSS VSS}}
}
set top_sizes {MN9 {model sg13_lv_nmos w 2 l 0.25 ng 4 m 3}}

# Copy of a dictionary with one value set or one key removed
proc ::schematictest::with {dictionary args} {
    dict set dictionary {*}$args
    return $dictionary
}

proc ::schematictest::without {dictionary args} {
    dict unset dictionary {*}$args
    return $dictionary
}

proc ::schematictest::write {name text} {
    variable scratch
    set path [file join $scratch $name]
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

proc ::schematictest::contents {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# Netlist of SCHEMATIC by xschem run from the repository root, with LIBRARY
# as the user library path; returns the exit code and the netlist. HOME is a
# scratch folder, so that no symbol library of the user's own is searched.
proc ::schematictest::netlist {schematic library} {
    variable root
    variable scratch
    variable kit_rc
    set home [file join $scratch home]
    file mkdir [file join $home .xschem]
    set folder [file dirname $schematic]
    set name [file rootname [file tail $schematic]].spice
    file delete [file join $folder $name]

    set saved [dict create]
    foreach variable {HOME XSCHEM_USER_LIBRARY_PATH} {
        if {[info exists ::env($variable)]} {
            dict set saved $variable $::env($variable)
        }
        unset -nocomplain ::env($variable)
    }
    set ::env(HOME) $home
    if {$library ne ""} {
        set ::env(XSCHEM_USER_LIBRARY_PATH) $library
    }
    set here [pwd]
    cd $root
    set code [catch {exec xschem -n -s -q -x --rcfile $kit_rc --tcl {set top_is_subckt 1; set undo_type memory} \
        -o $folder -N $name $schematic 2>@1} output options]
    cd $here
    foreach variable {HOME XSCHEM_USER_LIBRARY_PATH} {
        unset -nocomplain ::env($variable)
    }
    array set ::env $saved

    if {$code && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "xschem did not run: $output"
    }
    set status [expr {$code ? [lindex [dict get $options -errorcode] 2] : 0}]
    set path [file join $folder $name]
    return [list $status [expr {[file exists $path] ? [contents $path] : ""}]]
}

# Points of every label, each as "x y"
proc ::schematictest::label_points {text} {
    lmap {all x y} [regexp -all -inline {C \{lab_pin\.sym\} (-?\d+) (-?\d+)} $text] {list $x $y}
}

# SIZES AGAINST RECORDS
test schematic-draw-missing-size {a device with no size entry fails} -body {
    lodica::schematic::draw probe_inv $sub_ports $sub_records [dict remove $sub_sizes MP1] probe
} -returnCodes error -result {lodica: probe_inv: MP1 (sg13_lv_pmos) has no size entry}

test schematic-draw-extra-size {a size entry with no device fails} -body {
    lodica::schematic::draw probe_inv $sub_ports $sub_records \
        [::schematictest::with $sub_sizes MN7 {model sg13_lv_nmos w 1 l 0.13 ng 1 m 1}] probe
} -returnCodes error -result {lodica: probe_inv: size entry MN7 has no device}

test schematic-draw-cell-size {a size entry for a sub-cell instance fails} -body {
    lodica::schematic::draw probe_top $top_ports $top_records \
        [::schematictest::with $top_sizes X1 {model probe_inv w 1 l 1 m 1}] probe
} -returnCodes error -result {lodica: probe_top: X1 is an instance of probe_inv, which takes no size entry}

test schematic-draw-model {a size entry of another model fails} -body {
    lodica::schematic::draw probe_inv $sub_ports $sub_records \
        [::schematictest::with $sub_sizes MN1 model sg13_lv_pmos] probe
} -returnCodes error -result {lodica: probe_inv: MN1 is sg13_lv_nmos in the records but not in the size dictionary}

test schematic-draw-size-key {a size entry without its finger count fails} -body {
    lodica::schematic::draw probe_inv $sub_ports $sub_records [::schematictest::without $sub_sizes MP1 ng] probe
} -returnCodes error -result {lodica: probe_inv: the size entry of MP1 has no ng}

test schematic-draw-size-value {a fractional multiplier fails} -body {
    lodica::schematic::draw probe_inv $sub_ports $sub_records [::schematictest::with $sub_sizes C1 m 1.5] probe
} -returnCodes error -result {lodica: m must be a whole count, got 1.5}

# RECORDS
test schematic-draw-pins {four MOS pins pass, three or five fail} -body {
    lmap pins {{Y A VSS VSS} {Y A VSS} {Y A VSS VSS VSS}} {
        catch {lodica::schematic::draw probe_inv $sub_ports [::schematictest::with $sub_records MN1 pins $pins] $sub_sizes probe} message
        string match *pins* $message
    }
} -result {0 1 1}

test schematic-draw-garbled-record {a record without pins fails} -body {
    lodica::schematic::draw probe_inv $sub_ports [::schematictest::with $sub_records MN1 {model sg13_lv_nmos}] $sub_sizes probe
} -returnCodes error -result {lodica: probe_inv: the record of MN1 has no pins}

test schematic-draw-net-name {a net name with a hyphen fails} -body {
    lodica::schematic::draw probe_inv $sub_ports [::schematictest::with $sub_records MN1 pins {Y A VSS-1 VSS}] $sub_sizes probe
} -returnCodes error -result {lodica: net of MN1 'VSS-1' is not a plain name of letters, digits and underscores}

test schematic-draw-note {a note with a brace fails} -body {
    lodica::schematic::draw probe_inv $sub_ports $sub_records $sub_sizes "probe \{1\}"
} -returnCodes error -match glob -result {*the note holds a brace*}

# PORTS
test schematic-draw-directions {in, out and inout pass; input and IN fail} -body {
    lmap direction {in out inout input IN} {
        catch {lodica::schematic::draw probe_inv [lreplace $sub_ports 0 0 [list A $direction]] \
            $sub_records $sub_sizes probe} message
        string match "*direction '$direction', not in, out or inout" $message
    }
} -result {0 0 0 1 1}

test schematic-draw-garbled-port {a port without a direction fails} -body {
    lodica::schematic::draw probe_inv [lreplace $sub_ports 0 0 A] $sub_records $sub_sizes probe
} -returnCodes error -result {lodica: probe_inv: port 'A' is not a name and a direction}

test schematic-draw-twice {a port given twice fails} -body {
    lodica::schematic::draw probe_inv [linsert $sub_ports end {A in}] $sub_records $sub_sizes probe
} -returnCodes error -result {lodica: probe_inv: port A is given twice}

test schematic-draw-loose-port {a port that no device connects fails} -body {
    lodica::schematic::draw probe_inv [linsert $sub_ports end {B in}] $sub_records $sub_sizes probe
} -returnCodes error -result {lodica: probe_inv: port B connects to no device}

test schematic-draw-port-symbols {ports drawn by direction, in order} -body {
    regexp -all -inline {C \{[io]+pin\.sym\} -300 \d+ 0 0 \{name=p\d lab=\w+\}} \
        [lodica::schematic::draw probe_inv $sub_ports $sub_records $sub_sizes probe]
} -result {{C {ipin.sym} -300 0 0 0 {name=p1 lab=A}} {C {opin.sym} -300 30 0 0 {name=p2 lab=Y}} {C {iopin.sym} -300 60 0 0 {name=p3 lab=VDD}} {C {iopin.sym} -300 90 0 0 {name=p4 lab=VSS}}}

# DRAWN INSTANCES
test schematic-draw-unknown-model {a model with no symbol is drawn as a sub-cell instance} -body {
    set text [lodica::schematic::draw probe_top $top_ports \
        [::schematictest::with $top_records X1 model no_such_cell] $top_sizes probe]
    list [regexp {C \{no_such_cell\.sym\} 160 0 0 0 \{name=X1\}} $text] \
        [lmap {all net} [regexp -all -inline {name=l_X1_\d+ sig_type=std_logic lab=(\w+)} $text] {set net}]
} -result {1 {IN MID VDD VSS}}

test schematic-draw-capacitor {the first capacitor net is on c0, the upper pin} -body {
    set text [lodica::schematic::draw probe_inv $sub_ports $sub_records $sub_sizes probe]
    list [string first "C \{sg13g2_pr/cap_cmim.sym\} 0 320 0 0 \{name=C1\nmodel=cap_cmim\nw=7.5u\nl=7.5u\nm=2\nspiceprefix=X\n\}" $text] \
        [regexp {C \{lab_pin\.sym\} 0 290 2 0 \{name=l_C1_C0 sig_type=std_logic lab=Y\}} $text] \
        [regexp {C \{lab_pin\.sym\} 0 350 2 0 \{name=l_C1_C1 sig_type=std_logic lab=VSS\}} $text]
} -match glob -result {[1-9]* 1 1}

test schematic-draw-column {ten devices fill a column, the eleventh starts the next} -body {
    set records [dict create]
    set sizes [dict create]
    for {set i 1} {$i <= 11} {incr i} {
        dict set records MN$i {model sg13_lv_nmos pins {Y A VSS VSS}}
        dict set sizes MN$i {model sg13_lv_nmos w 1 l 0.13 ng 1 m 1}
    }
    set text [lodica::schematic::draw probe {{A in} {Y out} {VSS inout}} $records $sizes probe]
    list [regexp {C \{sg13g2_pr/sg13_lv_nmos.sym\} 0 1440 0 0 \{name=MN10\n} $text] \
        [regexp {C \{sg13g2_pr/sg13_lv_nmos.sym\} 260 0 0 0 \{name=MN11\n} $text]
} -result {1 1}

test schematic-draw-apart {no two labels of a mixed drawing share a point} -body {
    set ports {}
    set pins {}
    for {set i 0} {$i < 17} {incr i} {
        lappend ports [list P$i inout]
        lappend pins P$i
    }
    set records [dict create]
    set sizes [dict create]
    for {set i 1} {$i <= 12} {incr i} {
        dict set records MP$i {model sg13_lv_pmos pins {P1 P0 P2 P2}}
        dict set sizes MP$i {model sg13_lv_pmos w 1 l 0.13 ng 1 m 1}
        if {$i % 5 == 0} {
            dict set records XS$i [list model wide_cell pins $pins]
        }
    }
    dict set records RL {model rppd pins {P3 P4 VSS}}
    dict set sizes RL {model rppd w 0.5 l 20 b 0 m 1}
    set points [::schematictest::label_points [lodica::schematic::draw probe $ports $records $sizes probe]]
    list [llength $points] [llength [lsort -unique $points]]
} -result {84 84}

test schematic-draw-resized {later sizes land on the drawn devices and leave sub-cell instances alone} -body {
    set drawn [::schematictest::write resized/probe_top.sch \
        [lodica::schematic::draw probe_top $top_ports $top_records $top_sizes probe_top]]
    set target [file join $::schematictest::scratch resized/probe_top_sized.sch]
    lodica::schematic::write_sizes $drawn [::schematictest::with $top_sizes MN9 w 3.5] $target
    set before [::schematictest::contents $drawn]
    set after [::schematictest::contents $target]
    list [expr {[string map {w=2u w=3.5u} $before] eq $after}] [regexp -all {name=X\d\}} $after]
} -result {1 2}

# SYMBOL
test schematic-symbol-order {pins in port order, with their directions} -body {
    regexp -all -inline {name=\w+ dir=\w+} [lodica::schematic::symbol probe_inv $sub_ports]
} -result {{name=A dir=in} {name=Y dir=out} {name=VDD dir=inout} {name=VSS dir=inout}}

test schematic-symbol-pins {pin points of the symbol are where the drawing puts their labels} -body {
    set ports {{A in} {B in} {Y out}}
    set symbol [lodica::schematic::symbol probe_three $ports]
    set centres [lmap {all x1 y1 x2 y2} [regexp -all -inline {B 5 (\S+) (\S+) (\S+) (\S+)} $symbol] {
        list [expr {int(($x1 + $x2) / 2)}] [expr {int(($y1 + $y2) / 2)}]
    }]
    set text [lodica::schematic::draw probe $ports {X1 {model probe_three pins {A B Y}}} {} probe]
    set drawn [lmap point [::schematictest::label_points $text] {
        list [expr {[lindex $point 0] - 160}] [lindex $point 1]
    }]
    expr {$centres eq $drawn}
} -result 1

test schematic-symbol-direction {a port direction other than in, out or inout fails} -body {
    lodica::schematic::symbol probe_inv {{A in} {Y output}}
} -returnCodes error -result {lodica: probe_inv: port Y has direction 'output', not in, out or inout}

test schematic-symbol-empty {a symbol without ports fails} -body {
    lodica::schematic::symbol probe_inv {}
} -returnCodes error -result {lodica: probe_inv: a symbol needs at least one port}

# XSCHEM NETLIST
# Xschem takes a sub-cell's schematic from the folder where it found the
# symbol, and it searches the kit's paths, XSCHEM_USER_LIBRARY_PATH and the
# working folder, not the folder of the top schematic.
::schematictest::write cells/probe_inv.sch [lodica::schematic::draw probe_inv $sub_ports $sub_records $sub_sizes probe_inv]
::schematictest::write cells/probe_inv.sym [lodica::schematic::symbol probe_inv $sub_ports]
::schematictest::write cells/probe_top.sch [lodica::schematic::draw probe_top $top_ports $top_records $top_sizes probe_top]

test schematic-xschem-hierarchy {the top netlists with the sub-cell, nets in port order and sizes as given} -constraints xschem -body {
    set folder [file join $::schematictest::scratch cells]
    lassign [::schematictest::netlist [file join $folder probe_top.sch] $folder] status netlist
    set lines [lmap line [split $netlist \n] {
        if {![regexp {^(\.subckt|X)} $line]} continue
        string trim $line
    }]
    list $status [join $lines \n]
} -result {0 {.subckt probe_top IN OUT VDD VSS
X1 IN MID VDD VSS probe_inv
X2 MID LATE VDD VSS probe_inv
XMN9 OUT LATE VSS VSS sg13_lv_nmos w=2u l=0.25u ng=4 m=3
.subckt probe_inv A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP1 Y A VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 m=1
XC1 Y VSS cap_cmim w=7.5u l=7.5u m=2}}

test schematic-xschem-top-folder {a symbol beside the top alone is not found, and xschem fails} -constraints xschem -body {
    lassign [::schematictest::netlist [file join $::schematictest::scratch cells probe_top.sch] ""] status netlist
    list [expr {$status != 0}] [regexp -all {probe_inv +IS MISSING} $netlist] [regexp -line {^\.subckt probe_inv} $netlist]
} -result {1 2 0}

test schematic-xschem-beside-symbol {a schematic earlier in the path is passed over for the one beside the symbol} -constraints xschem -body {
    set sized [file join $::schematictest::scratch sized]
    set symbols [file join $::schematictest::scratch cells]
    ::schematictest::write sized/probe_inv.sch [lodica::schematic::draw probe_inv $sub_ports $sub_records \
        [::schematictest::with $sub_sizes MN1 w 0.9] probe_inv]
    file copy -force [file join $symbols probe_top.sch] $sized
    lassign [::schematictest::netlist [file join $sized probe_top.sch] $sized:$symbols] status netlist
    list $status [regexp -inline -line {^XMN1 .*$} $netlist]
} -result {0 {{XMN1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1}}}

test schematic-xschem-clkgen {the clock generator's symbol lists the drawn schematic's ports in order} -constraints xschem -body {
    set folder [file join $::schematictest::scratch clkgen]
    set ports [lodica::clkgen::port_directions]
    file mkdir $folder
    file copy -force [file join $::schematictest::root xschem ossa_clkgen.sch] $folder
    ::schematictest::write clkgen/ossa_clkgen.sym [lodica::schematic::symbol ossa_clkgen $ports]
    set nets [lmap port $ports {string tolower [lindex $port 0]}]
    ::schematictest::write clkgen/probe_clkgen.sch [lodica::schematic::draw probe_clkgen \
        [lmap net $nets {list $net inout}] [list XCG [list model ossa_clkgen pins $nets]] {} probe_clkgen]
    lassign [::schematictest::netlist [file join $folder probe_clkgen.sch] $folder] status netlist
    list $status [regexp -line "^\\.subckt ossa_clkgen [join [lmap port $ports {lindex $port 0}]]\$" $netlist] \
        [regexp -line "^XCG [join $nets] ossa_clkgen\$" $netlist] [llength [regexp -all -inline -line {^X[MR]} $netlist]]
} -result {0 1 1 346}

cleanupTests
