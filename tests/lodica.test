package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require lodica

set cases [file join [file dirname [file normalize [info script]]] cases]
set scratch [makeDirectory lodica_scratch]
set small [file join $cases schematic_small.sch]
set good {
    MP1 {model sg13_lv_pmos w 2.5 l 0.5 ng 2 m 1}
    R1 {model rppd w 0.5 l 20 b 0 m 1}
    C1 {model cap_cmim w 7.5 l 7.5 m 1}
}

# KIT
test kit-1 {an unknown kit fails} -body {
    lodica::kit::root nokit
} -returnCodes error -match glob -result {*unknown kit 'nokit'*}

test kit-2 {an unknown corner fails} -body {
    lodica::kit::corner typical
} -returnCodes error -match glob -result {*unknown corner 'typical'*}

test kit-3 {corner library lines} -body {
    lodica::kit::libraries slow_cold
} -match glob -result {*mos_ss*res_wcs*cap_wcs*.temp -40}

# Two decks side by side, the second one broken: both logs are read, the second fails
test kit-batch-1 {a failed deck in a batch fails naming it, the good one runs} -setup {
    foreach {name text} {
        good "* good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"current = \$&i(v1)\"\n.endc\n.end\n"
        bad "* bad\nV1 a 0 1\nR1 a 0 nokit_value\n.control\nop\n.endc\n.end\n"
    } {
        set dir [lodica::kit::run_folder [file join $scratch batch_$name]]
        set fh [open [file join $dir run.sp] w]
        puts -nonewline $fh $text
        close $fh
    }
} -body {
    set code [catch {lodica::kit::batch 2 [list [list $scratch/batch_good run.sp] \
        [list $scratch/batch_bad run.sp]]} message]
    set fh [open $scratch/batch_good/run.log]
    set log [read $fh]
    close $fh
    list $code [string match *batch_bad/run.sp* $message] [string match *batch_good* $message] \
        [regexp -line {^current = } $log]
} -result {1 1 0 1}

test kit-batch-2 {a job count of zero fails} -body {
    lodica::kit::batch 0 {}
} -returnCodes error -match glob -result {*jobs must be a positive integer*}

# SCHEMATIC
test schematic-1 {sizes land on their instances} -body {
    set out [lodica::schematic::write_sizes $small $good [file join $scratch a.sch]]
    set fh [open $out]; set text [read $fh]; close $fh
    list [regexp {name=MP1\nl=0.5u\nw=2.5u\nng=2\nm=1} $text] \
         [regexp {name=R1\nw=0.5u\nl=20u} $text] [regexp {name=C1\nmodel=cap_cmim\nw=7.5u\nl=7.5u} $text]
} -result {1 1 1}

test schematic-2 {an instance missing from the sizes fails} -body {
    lodica::schematic::write_sizes $small [dict remove $good R1] [file join $scratch b.sch]
} -returnCodes error -match glob -result {*R1 (rppd) is in*not in the size dictionary*}

test schematic-3 {a size for an instance not drawn fails} -body {
    lodica::schematic::write_sizes $small [dict set good MN9 {model sg13_lv_nmos w 1 l 1 ng 1 m 1}] [file join $scratch c.sch]
} -returnCodes error -match glob -result {*MN9 of the size dictionary is not in*}

test schematic-4 {a model that differs fails} -body {
    lodica::schematic::write_sizes $small [dict set good MP1 {model sg13_lv_nmos w 1 l 1 ng 1 m 1}] [file join $scratch d.sch]
} -returnCodes error -match glob -result {*MP1 is sg13_lv_pmos in*sg13_lv_nmos*}

test schematic-5 {a fractional finger count fails} -body {
    lodica::schematic::write_sizes $small [dict set good MP1 {model sg13_lv_pmos w 1 l 1 ng 1.5 m 1}] [file join $scratch e.sch]
} -returnCodes error -match glob -result {*ng must be a whole count*}

test schematic-6 {a zero width fails} -body {
    lodica::schematic::write_sizes $small [dict set good MP1 {model sg13_lv_pmos w 0 l 1 ng 1 m 1}] [file join $scratch f.sch]
} -returnCodes error -match glob -result {*w must be a positive size*}

# SIZE DICTIONARY
test sizes-1 {written and read back} -body {
    set path [lodica::size::write $good [file join $scratch good.sizes]]
    expr {[lodica::size::read $path] eq [dict create {*}[lsort -stride 2 -dictionary $good]]}
} -result 1

test sizes-2 {a garbled line fails with its number} -body {
    lodica::size::read [file join $cases sizes_garbled.sizes]
} -returnCodes error -match glob -result {*line 2 is not*}

test sizes-3 {a missing dictionary fails} -body {
    lodica::size::read [file join $scratch none.sizes]
} -returnCodes error -match glob -result {*no size dictionary*}

test design-1 {a design without the amplifier part fails} -body {
    lodica::size::read_design [file join $cases design_no_amp.tcl]
} -returnCodes error -match glob -result {*has no 'amp'*}

# rppd: 70e-6/0.5e-6 = 140 ohm of contacts, then 260 ohm a square over 0.506 um
test rppd-1 {length against a worked figure} -body {
    lodica::size::rppd_length [expr {140 + 260.0 * 100 / 0.506}] 0.5
} -result 100.0

test rppd-2 {a resistance below the contacts fails} -body {
    lodica::size::rppd_length 139 0.5
} -returnCodes error -match glob -result {*below the contact resistance*}

cleanupTests
