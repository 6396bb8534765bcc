package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::gmidtest {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable cases [file join $here cases]
}
if {$::gmidtest::root ni $auto_path} {
    lappend auto_path $::gmidtest::root
}
package require lodica

testConstraint ngspice [expr {[auto_execok ngspice] ne ""
    && [info exists ::env(PDK_ROOT)]
    && ![catch {lodica::kit::root}]}]

# Scratch folder
proc ::gmidtest::scratch {name} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set dir [file join $base lodica_gmid_[pid]_$name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Body with LODICA_BUILD moved
proc ::gmidtest::with_build {dir body} {
    set had [info exists ::env(LODICA_BUILD)]
    if {$had} {
        set old $::env(LODICA_BUILD)
    }
    set ::env(LODICA_BUILD) $dir
    try {
        uplevel 1 $body
    } finally {
        if {$had} {
            set ::env(LODICA_BUILD) $old
        } else {
            unset ::env(LODICA_BUILD)
        }
    }
}

# Case file as a table
proc ::gmidtest::planted {case} {
    variable cases
    set dir [scratch [file rootname $case]]
    file mkdir [file join $dir gmid]
    file copy -force [file join $cases $case] [file join $dir gmid sg13_lv_nmos_tt.tsv]
    return $dir
}

# tt tables, swept when missing
proc ::gmidtest::tables {} {
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        if {![file exists [lodica::gmid::table_path $device tt]]} {
            lodica::gmid::sweep -corners tt
            break
        }
    }
}

# Direct operating point: {id gm}
proc ::gmidtest::op {device corner vgs vds l w ng} {
    set c [lodica::kit::corner $corner]
    set dir [lodica::kit::run_folder [scratch op_${device}_$corner]]
    set inst @n.xm1.n$device
    set lines [list "* gmid check" [lodica::kit::libraries $corner]]
    if {$device eq "sg13_lv_nmos"} {
        lappend lines "vgs g 0 $vgs" "vds d 0 $vds" \
            "xm1 d g 0 0 $device w=${w}u l=${l}u ng=$ng m=1"
    } else {
        lappend lines "vsup s 0 [dict get $c vdd]" "vgs s g $vgs" "vds s d $vds" \
            "xm1 d g s s $device w=${w}u l=${l}u ng=$ng m=1"
    }
    lappend lines .control op "print i(vds) ${inst}\[gm\]" .endc .end
    set f [open [file join $dir check.sp] w]
    puts $f [join $lines \n]
    close $f
    set out [lodica::kit::ngspice $dir check.sp]
    file delete -force $dir
    if {![regexp -line {^i\(vds\)\s*=\s*(\S+)} $out -> id]
        || ![regexp -line {\[gm\]\s*=\s*(\S+)} $out -> gm]} {
        error "no op values in:\n$out"
    }
    return [list [expr {abs($id)}] $gm]
}

proc ::gmidtest::near {a b tol} {
    return [expr {abs($a - $b) <= $tol * abs($b)}]
}

# (a) lookup against a direct operating point
foreach device {sg13_lv_nmos sg13_lv_pmos} {
    test gmid-op-$device "lookup and width agree with a direct .op ($device, tt)" -constraints ngspice -setup {
        ::gmidtest::tables
    } -body {
        set gmid 15.0
        set l 0.5
        set vds 0.6
        set id 50e-6
        set at [lodica::gmid::lookup $device tt $gmid $l $vds]
        set w [lodica::gmid::width $device tt $gmid $l $vds $id]
        # fingers of about the table's 5 um
        set ng [lodica::gmid::fingers $w]
        lassign [::gmidtest::op $device tt [format %.6f [dict get $at vgs]] $vds $l [format %.6f $w] $ng] id_op gm_op
        list [::gmidtest::near $id_op $id 0.02] [::gmidtest::near $gm_op [expr {$gmid * $id}] 0.02] \
            $id_op $gm_op
    } -match glob -result {1 1 * *}
}

test gmid-fingers "fingers keep about 5 um each" -body {
    list [lodica::gmid::fingers 2] [lodica::gmid::fingers 5] [lodica::gmid::fingers 15.4] [lodica::gmid::fingers 54.2]
} -result {1 1 3 11}

test gmid-lookup-keys "lookup returns the six figures" -constraints ngspice -setup {
    ::gmidtest::tables
} -body {
    lsort [dict keys [lodica::gmid::lookup sg13_lv_nmos tt 12 1 0.6]]
} -result {cgd_w cgg_w ft gm_gds id_w vgs}

# (b) failures
test gmid-missing "a missing table fails naming the file" -body {
    set dir [::gmidtest::scratch missing]
    ::gmidtest::with_build $dir {
        lodica::gmid::load sg13_lv_nmos tt
    }
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result "*no gm/ID table */lodica_gmid_*_missing/gmid/sg13_lv_nmos_tt.tsv*"

test gmid-missing-lookup "lookup on a missing table fails too" -body {
    set dir [::gmidtest::scratch missing2]
    ::gmidtest::with_build $dir {
        lodica::gmid::lookup sg13_lv_pmos slow_cold 15 0.5 0.6
    }
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result "*no gm/ID table */gmid/sg13_lv_pmos_slow_cold.tsv*"

test gmid-garbled "a non-numeric field fails naming file and line" -body {
    set dir [::gmidtest::planted gmid_garbled.tsv]
    ::gmidtest::with_build $dir {
        lodica::gmid::load sg13_lv_nmos tt
    }
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result "*/gmid/sg13_lv_nmos_tt.tsv line 4: field '1.9773#4e-09' (gm) is not a number"

test gmid-fields "a short line fails naming file and line" -body {
    set dir [::gmidtest::planted gmid_fields.tsv]
    ::gmidtest::with_build $dir {
        lodica::gmid::load sg13_lv_nmos tt
    }
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result "*/gmid/sg13_lv_nmos_tt.tsv line 4: 12 fields, expected 14"

test gmid-header "a header without the columns fails naming them" -body {
    set dir [::gmidtest::planted gmid_header.tsv]
    ::gmidtest::with_build $dir {
        lodica::gmid::load sg13_lv_nmos tt
    }
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result "*/gmid/sg13_lv_nmos_tt.tsv: header line lacks column(s) gm_gds, ft"

test gmid-unknown-device "an unknown device fails" -body {
    lodica::gmid::lookup sg13_hv_nmos tt 15 0.5 0.6
} -returnCodes error -result "lodica::gmid: unknown device 'sg13_hv_nmos' (known: sg13_lv_nmos sg13_lv_pmos)"

test gmid-long "L above 3 um fails" -constraints ngspice -setup {
    ::gmidtest::tables
} -body {
    lodica::gmid::lookup sg13_lv_nmos tt 15 3.5 0.6
} -returnCodes error -match glob -result "*L = 3.5 um is outside the table's grid 0.13..3.0 um*"

test gmid-short-l "L below 0.13 um fails" -constraints ngspice -setup {
    ::gmidtest::tables
} -body {
    lodica::gmid::lookup sg13_lv_pmos tt 15 0.12 0.6
} -returnCodes error -match glob -result "*L = 0.12 um is outside the table's grid*"

test gmid-vds "VDS above 0.9 V fails" -constraints ngspice -setup {
    ::gmidtest::tables
} -body {
    lodica::gmid::lookup sg13_lv_pmos tt 15 1 0.95
} -returnCodes error -match glob -result "*VDS = 0.95 V is outside the table's grid 0.05..0.9 V*"

test gmid-above "gm/ID above the largest fails" -constraints ngspice -setup {
    ::gmidtest::tables
} -body {
    lodica::gmid::lookup sg13_lv_nmos tt 60 1 0.6
} -returnCodes error -match glob -result "*gm/ID = 60 is above the largest on the falling gm/ID branch at L 1.0 um, VDS 0.6 V*"

test gmid-below "gm/ID below the smallest fails" -constraints ngspice -setup {
    ::gmidtest::tables
} -body {
    lodica::gmid::width sg13_lv_pmos tt 0.3 0.5 0.3 1e-6
} -returnCodes error -match glob -result "*gm/ID = 0.3 is below the smallest*"

test gmid-width-id "width wants a positive current" -body {
    lodica::gmid::width sg13_lv_nmos tt 15 0.5 0.6 -1e-6
} -returnCodes error -match glob -result "*ID must be a positive number*"

# (c) just inside the grid
test gmid-edge-high "just inside the upper grid edge passes" -constraints ngspice -setup {
    ::gmidtest::tables
} -body {
    set edge [lodica::gmid::lookup sg13_lv_nmos tt 15 3 0.9]
    set in [lodica::gmid::lookup sg13_lv_nmos tt 15 2.999 0.899]
    list [expr {abs([dict get $in vgs] - [dict get $edge vgs]) < 0.005}] \
        [::gmidtest::near [dict get $in id_w] [dict get $edge id_w] 0.01]
} -result {1 1}

test gmid-edge-low "just inside the lower grid edge passes" -constraints ngspice -setup {
    ::gmidtest::tables
} -body {
    set w [lodica::gmid::width sg13_lv_pmos tt 10 0.1301 0.0501 10e-6]
    expr {$w > 0.5 && $w < 50}
} -result 1

test gmid-grid-exact "a grid point returns the table's own figures" -constraints ngspice -setup {
    ::gmidtest::tables
} -body {
    # row at L 1, VDS 0.6, VGS 0.4
    set f [open [lodica::gmid::table_path sg13_lv_nmos tt]]
    set header [split [gets $f] \t]
    while {[gets $f line] >= 0} {
        set row [split $line \t]
        if {[lrange $row 0 2] eq {1 0.6 0.4}} {
            break
        }
    }
    close $f
    foreach name $header value $row {
        set r($name) $value
    }
    set at [lodica::gmid::lookup sg13_lv_nmos tt $r(gm_id) 1 0.6]
    list [::gmidtest::near [dict get $at vgs] 0.4 1e-4] \
        [::gmidtest::near [dict get $at id_w] $r(id_w) 1e-4] \
        [::gmidtest::near [dict get $at gm_gds] $r(gm_gds) 1e-4] \
        [::gmidtest::near [dict get $at ft] $r(ft) 1e-4]
} -result {1 1 1 1}

cleanupTests
