package require tcltest 2
namespace import -force ::tcltest::*

namespace eval ::toptest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}
if {$::toptest::root ni $auto_path} {
    lappend auto_path $::toptest::root
}
package require lodica
source [file join $::toptest::root benches transfer_post.tcl]

namespace eval ::toptest {
    variable design [lodica::size::read_design [file join $root designs ossa.tcl]]
    variable net [lodica::size::read [lodica::build lodica ossa.sizes]]
}

# Copy of the design with the value at KEYS replaced
proc ::toptest::changed {keys value} {
    variable design
    set copy $design
    dict set copy {*}$keys $value
    return $copy
}

proc ::toptest::near {value expected tolerance} {
    if {abs($value / $expected - 1.0) <= $tolerance} {
        return 1
    }
    return "$value is not within [expr {$tolerance * 100}] % of $expected"
}

# Outcome of SCRIPT: ok, or the error message
proc ::toptest::outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

# REFERENCES

# 1.2 V at tt over 1.5 uA is 800 kohm, split as 0.65, 0.40 and 0.15 V of
# 1.2 V: 433.33, 266.67 and 100.00 kohm. At 0.5 um (140 ohm of contacts,
# 260 ohm per square over 0.506 um) that is 843.0, 518.5 and 194.5 um.
test top-references-lengths {divider lengths against the worked split} -body {
    lassign [lodica::top::references $::toptest::design] records sizes
    lmap name {RT RM RB} ohms {433333.33 266666.67 100000.0} {
        set length [dict get $sizes $name l]
        expr {$length == [lodica::size::rppd_length $ohms 0.5] ? $length : "$name is $length um"}
    }
} -result {843.0 518.5 194.5}

# VOCM sees 433.33 kohm against 366.67 kohm, 198.61 kohm; VCMI sees
# 700 kohm against 100 kohm, 87.50 kohm. The unit is 1.5 fF/um2 x 32.72 um2
# plus 40 aF/um x 22.88 um, 49.99 fF at tt, so 0.2 us asks 20.14 and 45.72
# units, 21 and 46.
test top-references-decaps {Thevenin resistances and decap units against the worked figure} -body {
    lassign [lodica::top::references $::toptest::design] records sizes report
    list [format %.1f [dict get $report VOCM_ohm]] [format %.1f [dict get $report VCMI_ohm]] \
        [dict get $report VOCM_units] [dict get $report VCMI_units] \
        [dict get $sizes CVOCM m] [dict get $sizes CVCMI m] \
        [dict get $records CVOCM pins] [dict get $records CVCMI pins]
} -result {198611.1 87500.0 21 46 21 46 {VOCM VSS} {VCMI VSS}}

test top-references-rounding {a tau worth exactly 21 units keeps 21, 0.1 % more takes 22} -body {
    set report [lindex [lodica::top::references $::toptest::design] 2]
    set exact [expr {21 * [dict get $report VOCM_ohm] * [lodica::size::unit_value tt 5.72 5.72]}]
    lmap tau [list $exact [expr {$exact * 1.001}]] {
        dict get [lindex [lodica::top::references [::toptest::changed {references tau} $tau]] 2] VOCM_units
    }
} -result {21 22}

test top-references-order {VCMI at or above VOCM fails, just below it does not} -body {
    lmap vcmi {0.56 0.55 0.54} {
        ::toptest::outcome {lodica::top::references [::toptest::changed {references vcmi} $vcmi]}
    }
} -match glob -result {{lodica: references need 0 < VCMI < VOCM < VDD*} {lodica: references need 0 < VCMI < VOCM < VDD*} ok}

test top-references-supply {VOCM at or above VDD at tt fails, just below it does not} -body {
    lmap vocm {1.21 1.2 1.19} {
        ::toptest::outcome {lodica::top::references [::toptest::changed {references vocm} $vocm]}
    }
} -match glob -result {{lodica: references need*got 0.15 and 1.21 at 1.2 V} {lodica: references need*got 0.15 and 1.2 at 1.2 V} ok}

test top-references-current {a zero, negative or garbled current fails} -body {
    lmap current {0 -1.5e-6 1.5uA} {
        ::toptest::outcome {lodica::top::references [::toptest::changed {references current} $current]}
    }
} -result {{lodica: current must be a positive number, got '0'} {lodica: current must be a positive number, got '-1.5e-6'} {lodica: current must be a positive number, got '1.5uA'}}

test top-references-missing {a design without tau or without references fails} -body {
    set plan [dict get $::toptest::design references]
    set no_tau [::toptest::changed references [dict remove $plan tau]]
    set no_plan [dict remove $::toptest::design references]
    list [::toptest::outcome {lodica::top::references $no_tau}] \
        [::toptest::outcome {lodica::top::references $no_plan}]
} -match glob -result {*tau* {lodica: the design has no references}}

# SWITCHES

# Sized switches of the switch network, each TG with a PMOS unlike twice its NMOS
proc ::toptest::sized {} {
    set n {type n w 0.3 ng 1}
    set tg {type tg w 1.46 ng 1 p_w 2.92 p_ng 1}
    return [dict create a_reset $n b_hold $n b_convert $n \
        ci_out {type tg w 1.5 ng 1 p_w 6 p_ng 2} ci_reset $tg out_wake $tg pd_clamp $n]
}

test top-switches-tg-as-n {a TG switch sized as n fails} -body {
    set sized [::toptest::sized]
    dict set sized ci_out {type n w 1.5 ng 1}
    lodica::top::Switches ossa_switches $sized
} -returnCodes error -result {lodica: switch ci_out is drawn as a TG but sized as n}

test top-switches-missing {a switch missing from the sized dictionary fails} -body {
    lodica::top::Switches ossa_switches [dict remove [::toptest::sized] b_hold]
} -returnCodes error -result {lodica: no size for switch b_hold}

test top-switches-pmos {a TG's PMOS takes p_w and p_ng, an n switch has no PMOS} -body {
    lassign [lodica::top::Switches ossa_switches [::toptest::sized]] records sizes
    list [dict get $records MCOPP] [dict get $sizes MCOPP] [dict get $sizes MCOPN] \
        [dict exists $records MAPP] [dict size $records]
} -result {{model sg13_lv_pmos pins {IP PH2B OUTN VDD}} {model sg13_lv_pmos w 6 l 0.13 ng 2 m 1} {model sg13_lv_nmos w 1.5 l 0.13 ng 1 m 1} 0 28}

# TOP CELL

test top-cell-missing {a network without CKN fails} -body {
    lodica::top::top [dict remove $::toptest::net CKN]
} -returnCodes error -result {lodica: the network's size dictionary has no CKN}

test top-cell-instances {every sub-cell instance has one pin per port of its cell} -body {
    lassign [lodica::top::top $::toptest::net] records
    set wrong {}
    dict for {name record} $records {
        set model [dict get $record model]
        if {$model eq "cap_cmim"} continue
        set ports [llength [lodica::top::ports_of $model]]
        if {[llength [dict get $record pins]] != $ports} {
            lappend wrong "$name has [llength [dict get $record pins]] pins for $ports ports"
        }
    }
    set wrong
} -result {}

test top-cell-capacitors {each capacitor joins the nodes of the plan} -body {
    lassign [lodica::top::top $::toptest::net] records sizes
    lmap name {CCP CCN CHP CHN CIP CIN CKP CKN} {
        list $name [lsort [dict get $records $name pins]] [expr {[dict get $sizes $name m] == [dict get $::toptest::net $name m]}]
    }
} -result {{CCP {BP INP} 1} {CCN {BN INN} 1} {CHP {HP OUTN} 1} {CHN {HN OUTP} 1} {CIP {INP IP} 1} {CIN {IN INN} 1} {CKP {INP K} 1} {CKN {INN K} 1}}

# The kit's LVS takes a MIM's pins in the order of its terminals, mim_top
# then mim_btm, so the bottom plate is the second pin (layout::draw_cap draws
# it so too). The plan puts it on the A side of CC, the output side of CH and
# Ci and on K.
test top-cell-bottom-plates {the MIM bottom plates sit where the plan puts them} -body {
    set path [file join [lodica::kit::root] libs.tech klayout tech lvs rule_decks custom_mim_extractor.lvs]
    set fh [open $path]
    set text [read $fh]
    close $fh
    set terminals [regexp -all -inline {add_terminal\(RBA::DeviceTerminalDefinition\.new\("(\w+)"\)\)} $text]
    set bottom [lsearch [lmap {- name} $terminals {set name}] mim_btm]
    if {$bottom < 0} {
        error "no mim_btm terminal in $path"
    }
    lassign [lodica::top::top $::toptest::net] records
    lmap name {CCP CCN CHP CHN CIP CIN CKP CKN} {
        list $name [lindex [dict get $records $name pins] $bottom]
    }
} -result {{CCP INP} {CCN INN} {CHP OUTN} {CHN OUTP} {CIP IP} {CIN IN} {CKP K} {CKN K}}

# SUBCIRCUIT TEXT

test top-subckt-lines {the references cell and a sub-cell give their element lines} -body {
    lassign [lodica::top::references $::toptest::design] records sizes
    dict set records XAMP {model ossa_amp pins {VDD VSS}}
    lodica::top::subckt ossa_references $records $sizes
} -result {.subckt ossa_references VDD VSS PD VOCM VCMI
XMPHDR VDDR PD VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XRT VDDR VOCM VSS rppd w=0.5u l=843u m=1 b=0
XRM VOCM VCMI VSS rppd w=0.5u l=518.5u m=1 b=0
XRB VCMI VSS VSS rppd w=0.5u l=194.5u m=1 b=0
XCVOCM VOCM VSS cap_cmim w=5.72u l=5.72u m=21
XCVCMI VCMI VSS cap_cmim w=5.72u l=5.72u m=46
XAMP VDD VSS ossa_amp
.ends ossa_references}

test top-subckt-fingers {a MOS of two fingers is written with ng=2, of 1.5 fingers fails} -body {
    set records {MN1 {model sg13_lv_nmos pins {D G VSS VSS}}}
    set two [lodica::top::subckt ossa_references $records {MN1 {w 4 l 0.5 ng 2}}]
    list [lindex [split $two \n] 1] \
        [::toptest::outcome {lodica::top::subckt ossa_references $records {MN1 {w 4 l 0.5 ng 1.5}}}]
} -match glob -result {{XMN1 D G VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1} *1.5*}

test top-subckt-unknown {a cell without ports fails} -body {
    lodica::top::subckt ossa_nokit {} {}
} -returnCodes error -match glob -result {*ossa_nokit*}

# INPUT COMMON-MODE LOOP MODEL

# 27 units of 49.99 fF are 1.3498 pF; 0.6 V x 905 fF / 1.3498 pF is 0.40228 V,
# so VK2 is 0.19772 V at tt. With 30 units, 1.4998 pF, it is 0.23795 V.
test top-loop-vk2 {VK2 against the worked figure at tt, from the CKP count} -body {
    set thirty $::toptest::net
    dict set thirty CKP m 30
    list [format %.5f [dict get [lodica::top::loop_model $::toptest::design $::toptest::net tt] vk2]] \
        [format %.5f [dict get [lodica::top::loop_model $::toptest::design $thirty tt] vk2]]
} -result {0.19772 0.23795}

# Stage gains 1/(1/(gm/gds) + 1/(gm/gds)) from the tables at gm/ID 20: MP1
# (L 1 um, VDS 0.2 V) with MN1 (L 2 um, VDS 0.3 V), MN3 (L 2 um, VDS at VK2)
# with MP3 (L 2 um, VDS 0.5 V); VA,cm is (VD1 - VK2) over their product, VD1
# the VGS of MN1 there
test top-loop-gain {gain and VA,cm against the table figures, worked in the test} -body {
    set result {}
    foreach corner {tt slow_cold} {
        set model [lodica::top::loop_model $::toptest::design $::toptest::net $corner]
        set vk2 [dict get $model vk2]
        set p1 [dict get [lodica::gmid::lookup sg13_lv_pmos $corner 20 1 0.2] gm_gds]
        set diode [lodica::gmid::lookup sg13_lv_nmos $corner 20 2 0.3]
        set n3 [dict get [lodica::gmid::lookup sg13_lv_nmos $corner 20 2 $vk2] gm_gds]
        set p3 [dict get [lodica::gmid::lookup sg13_lv_pmos $corner 20 2 0.5] gm_gds]
        set gain [expr {$p1 * [dict get $diode gm_gds] / ($p1 + [dict get $diode gm_gds]) * $n3 * $p3 / ($n3 + $p3)}]
        lappend result [::toptest::near [dict get $model gain] $gain 1e-9] \
            [::toptest::near [dict get $model va_cm] [expr {([dict get $diode vgs] - $vk2) / $gain}] 1e-9]
    }
    set result
} -result {1 1 1 1}

# A lower X raises the output, so holding VK2 below the diode's level takes a
# positive offset, and above it a negative one
test top-loop-sign {VA,cm has the sign of VD1 - VK2 at every corner} -body {
    set result {}
    foreach corner {tt slow_cold fast_hot} {
        set model [lodica::top::loop_model $::toptest::design $::toptest::net $corner]
        lappend result [expr {([dict get $model vd1] - [dict get $model vk2]) * [dict get $model va_cm] > 0}]
    }
    set result
} -result {1 1 1}

test top-loop-inputs {an unknown corner or a network without CKP fails} -body {
    list [::toptest::outcome {lodica::top::loop_model $::toptest::design $::toptest::net nokit}] \
        [::toptest::outcome {lodica::top::loop_model $::toptest::design [dict remove $::toptest::net CKP] tt}]
} -match glob -result {*nokit* *CKP*}

# DRAWING
test top-drawing-current {the committed schematics and symbols are what the sized cells draw} -body {
    lassign [lodica::top::size $::toptest::design $::toptest::net] cells
    set stale {}
    dict for {file text} [lodica::top::drawings $cells] {
        set fh [open [file join $::toptest::root xschem $file]]
        set committed [read $fh]
        close $fh
        if {$text ne $committed} {
            lappend stale $file
        }
    }
    set stale
} -result {}

# CCOMP COUNT

# 27 units at the cap corners: tt 49.99 fF, slow_cold 54.89 fF (1.1 times the
# area term, 67 K under 27 C), fast_hot 45.09 fF (0.9 times, 58 K over),
# so VK2 = 0.6 V - 543 fC/V / (27 units) is 0.19772, 0.23360 and 0.15403 V
test top-ccomp-levels {VK2 of 27 units at each corner against the worked figure} -body {
    dict map {corner level} [lodica::size::vk2_levels $::toptest::design 27] {format %.5f $level}
} -result {tt 0.19772 slow_cold 0.23360 fast_hot 0.15403}

test top-ccomp-design {the design's range 0.12 to 0.28 V gives 27 units} -body {
    lodica::size::ccomp_units $::toptest::design
} -result 27

# 28 units span 0.16995 to 0.24668 V, so both counts fit under 0.247 V; with
# the low end under 27's lowest 0.15403 V, 27 sits nearer the middle
test top-ccomp-low-end {a low end just below 27's lowest VK2 keeps 27, just above it moves to 28} -body {
    lmap low {0.1539 0.1541} {
        lodica::size::ccomp_units [::toptest::changed {loop vk2} [list $low 0.247]]
    }
} -result {27 28}

test top-ccomp-edges {a range of exactly 27's levels gives 27, 0.1 mV narrower gives none} -body {
    set levels [dict values [lodica::size::vk2_levels $::toptest::design 27]]
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    list [lodica::size::ccomp_units [::toptest::changed {loop vk2} [list $low $high]]] \
        [::toptest::outcome {lodica::size::ccomp_units [::toptest::changed {loop vk2} [list $low [expr {$high - 1e-4}]]]}]
} -match glob -result {27 {lodica: no Ccomp count keeps VK2 inside*}}

test top-ccomp-narrow {a range that no count fits fails} -body {
    lodica::size::ccomp_units [::toptest::changed {loop vk2} {0.19 0.2}]
} -returnCodes error -result {lodica: no Ccomp count keeps VK2 inside 0.19 to 0.2 V at every corner}

test top-ccomp-falling {a range given high to low, or of one level, fails} -body {
    list [::toptest::outcome {lodica::size::ccomp_units [::toptest::changed {loop vk2} {0.28 0.12}]}] \
        [::toptest::outcome {lodica::size::ccomp_units [::toptest::changed {loop vk2} {0.2 0.2}]}]
} -result {{lodica: the VK2 range must rise, got 0.28 to 0.12} {lodica: the VK2 range must rise, got 0.2 to 0.2}}

test top-ccomp-garbled {a garbled or missing range fails} -body {
    set plan [dict get $::toptest::design loop]
    list [::toptest::outcome {lodica::size::ccomp_units [::toptest::changed {loop vk2} {0.12 0.28V}]}] \
        [::toptest::outcome {lodica::size::ccomp_units [::toptest::changed loop [dict remove $plan vk2]]}]
} -result {{lodica: greatest VK2 must be a positive number, got '0.28V'} {lodica: the design has no loop.vk2}}

# TRANSFER POST SCRIPT

test top-transfer-read {the bench log's figures are read} -body {
    dict get [transfer_post::figures [file join $::toptest::cases top_run.txt] gain_error_pct] gain_error_pct
} -result 0.5

test top-transfer-no-log {a missing bench log fails} -body {
    transfer_post::figures [file join $::toptest::cases top_no_such.txt] gain_error_pct
} -returnCodes error -match glob -result {transfer_post: no bench log *top_no_such.txt}

test top-transfer-no-figure {a log without gain_error_pct fails} -body {
    transfer_post::figures [file join $::toptest::cases top_no_gain.txt] gain_error_pct
} -returnCodes error -match glob -result {transfer_post: *top_no_gain.txt has no gain_error_pct}

test top-transfer-garbled {a gain error with a unit letter fails} -body {
    transfer_post::figures [file join $::toptest::cases top_garbled.txt] gain_error_pct
} -returnCodes error -match glob -result {transfer_post: gain_error_pct = '0.5%' * is not a number}

test top-transfer-nan {a gain error of nan fails} -body {
    transfer_post::figures [file join $::toptest::cases top_nan.txt] gain_error_pct
} -returnCodes error -match glob -result {transfer_post: gain_error_pct = 'nan' * is not a number}

test top-transfer-zero {a simulated gain error of 0 % or below fails} -body {
    list [::toptest::outcome {transfer_post::ratio tt 0}] [::toptest::outcome {transfer_post::ratio tt -0.1}]
} -result {{transfer_post: the simulated gain error must be positive, got 0 %} {transfer_post: the simulated gain error must be positive, got -0.1 %}}

# lodica predict ossa --corner tt --va-cm 0.0000968 (VA,cm of loop_model at
# tt, CH of eight units) prints 0.1356 % holding, 0.00697 % finite gain,
# 0.02811 % recovery, 0.0161 % VA,cm and no coupling: 0.1868 %, over 0.5 %
# that is 0.3736
test top-transfer-ratio {predicted ratio at tt against the worked sum} -body {
    ::toptest::near [dict get [transfer_post::ratio tt 0.5] predicted_ratio] 0.3736 0.01
} -result 1

# Exit status and output of the script run as a program on the log CASE
proc ::toptest::post {case corner} {
    variable root
    variable cases
    set dir [lodica::build tests top_transfer]
    file delete -force $dir
    file mkdir $dir
    if {$case ne ""} {
        file copy [file join $cases $case] [file join $dir run.log]
    }
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_CORNER) $corner
    set code [catch {exec [info nameofexecutable] [file join $root benches transfer_post.tcl] 2>@1} out options]
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_CORNER)
    if {!$code} {
        return [list 0 $out]
    }
    set status [dict get $options -errorcode]
    if {[lindex $status 0] ne "CHILDSTATUS"} {
        return -code error $out
    }
    return [list [lindex $status 2] $out]
}

test top-transfer-script {the script prints predicted_ratio and exits 0 at tt} -body {
    lassign [::toptest::post top_run.txt tt] status out
    if {![regexp -line {^predicted_ratio = (\S+)$} $out -> ratio]} {
        error "no predicted_ratio in: $out"
    }
    list $status [::toptest::near $ratio 0.3736 0.01]
} -result {0 1}

test top-transfer-script-corner {the script exits non-zero at an unknown corner} -body {
    expr {[lindex [::toptest::post top_run.txt nokit] 0] != 0}
} -result 1

test top-transfer-script-no-log {the script exits non-zero without a run.log} -body {
    lassign [::toptest::post "" tt] status out
    list [expr {$status != 0}] [string match {*no bench log*} $out]
} -result {1 1}

# LOOP MODEL AGAINST THE TRANSFER BENCH
# The bench's VA,cm at the end of Phi2 at slow_cold
# (tests/cases/top_transfer_slow_cold.txt, a schematic run of doc/ossa.rst)
# against the loop model, within 1 mV
test top-loop-bench-1 {the loop model's VA,cm within 1 mV of the transfer bench at slow_cold} -body {
    set figures [transfer_post::figures [file join $::toptest::cases top_transfer_slow_cold.txt] va_cm_mv]
    set model [expr {1e3 * [dict get [lodica::top::loop_model $::toptest::design $::toptest::net slow_cold] va_cm]}]
    set gap [expr {$model - [dict get $figures va_cm_mv]}]
    expr {abs($gap) <= 1.0 ? 1 : "model $model mV against [dict get $figures va_cm_mv] mV"}
} -result 1

cleanupTests
