#!/usr/bin/env tclsh
# Reduced bench of the input common-mode loop outside CI (doc/ossa.rst): the
# schematic netlists of ossa_loop and ossa_references with ideal phases, the
# sensor's rest capacitance, the parasitic, the capacitor network of the size
# dictionary and the A reset switches. Run from the project root after
# `make`: tclsh benches/study/loop.tcl ?JOBS?
lappend auto_path [file dirname [file dirname [file dirname [file normalize [info script]]]]]
package require lodica
source [file join $lodica::root benches study amplifier.tcl]

namespace eval loopstudy {
    variable ports {
        VDD vdd VSS 0 VREF vref PD pd PMT pmt PMTB pmtb PH3 ph3 PH4 ph4
        WAKE wake WAKEB wakeb AP ap AN an VCMI vcmi PM pm K k
    }
    # capacitors of the size dictionary: name -> nodes
    variable network {
        CKP {ap k} CKN {an k} CCP {bp ap} CCN {bn an} CIP {ap 0} CIN {an 0}
    }
    variable periods 20
}

# Text of subcircuit CELL in the netlist TEXT, and its port list
proc loopstudy::Subckt {text cell} {
    if {![regexp -line "^\\.subckt $cell (.*)\$" $text -> ports]} {
        error "loopstudy: no subcircuit $cell in the netlist"
    }
    set start [string first ".subckt $cell " $text]
    set end [string first ".ends" $text $start]
    if {$end < 0} {
        error "loopstudy: subcircuit $cell has no .ends"
    }
    return [list [string range $text $start [expr {$end + 4}]] $ports]
}

# Instance line of the loop cell, its ports tied to the bench's nets
proc loopstudy::Instance {names} {
    variable ports
    set nets {}
    foreach port $names {
        if {![dict exists $ports $port]} {
            error "loopstudy: the bench has no net for port $port of ossa_loop"
        }
        lappend nets [dict get $ports $port]
    }
    return "Xl $nets ossa_loop"
}

# Capacitor lines from the size dictionary SIZES
proc loopstudy::Network {sizes} {
    variable network
    set lines {}
    foreach name {CKP CKN CCP CCN CIP CIN} {
        if {![dict exists $sizes $name]} {
            error "loopstudy: the size dictionary has no $name"
        }
    }
    dict for {name nodes} $network {
        if {![dict exists $sizes $name]} continue
        set size [dict get $sizes $name]
        lappend lines "X$name $nodes cap_cmim w=[dict get $size w]u l=[dict get $size l]u m=[dict get $size m]"
    }
    return [join $lines \n]
}

# Whole deck at CORNER with CP of parasitic on each A
proc loopstudy::Deck {corner cp netlist sizes} {
    variable periods
    lassign [Subckt $netlist ossa_loop] loop ports
    lassign [Subckt $netlist ossa_references] references
    set vdd [dict get [lodica::kit::corner $corner] vdd]
    set c_rest [dict get [lodica::size::spec_params $corner] c_rest]
    set stop [expr {10 + $periods}]
    return [string map [list @LIBS@ [lodica::kit::libraries $corner] @VDD@ $vdd @CP@ $cp \
        @CREST@ $c_rest @LOOP@ $loop @REFERENCES@ $references @INSTANCE@ [Instance $ports] \
        @NETWORK@ [Network $sizes] @STOP@ $stop @LAST@ [expr {$stop - 1}] @PERIODS@ $periods] {ossa_loop reduced bench
@LIBS@
.param vdd=@VDD@
@LOOP@
@REFERENCES@

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref 0 0.6
Vpd pd 0 PWL(0 {vdd} 1u {vdd} 1.002u 0)

* PHASES of a 1 us period at the clock generator's tt edges; Phi1 is held and
* Phi2 and PM timing stay low for the wake count from 1 to 9.5 us
Bph2 ph2 0 V=(time > 9.5u) ? {vdd}*(((time - 1u*floor(time/1u)) > 0.507u && (time - 1u*floor(time/1u)) < 0.993u) ? 1 : 0) : 0
Bph1 ph1 0 V=(time < 9.493u) ? {vdd} : {vdd}*((time - 1u*floor(time/1u)) < 0.493u ? 1 : 0)
Vph3 ph3 0 PULSE(0 {vdd} 1.035u 2n 2n 0.278u 1u)
Vph4 ph4 0 PULSE(0 {vdd} 1.537u 2n 2n 0.275u 1u)
Vpmt pmt 0 PULSE(0 {vdd} 9.507u 2n 2n 0.513u 1u)
Bpmtb pmtb 0 V={vdd} - v(pmt)
Vwake wake 0 PWL(0 0 1.002u 0 1.004u {vdd} 9.5u {vdd} 9.502u 0)
Bwakeb wakeb 0 V={vdd} - v(wake)

* CELLS
@INSTANCE@
Xr vdd 0 pd vocm vcmi ossa_references

* SENSOR AT REST, PARASITIC, NETWORK, AMPLIFIER INPUT
Csp pm ap @CREST@
Csn pm an @CREST@
Cpp ap 0 @CP@
Cpn an 0 @CP@
@NETWORK@
Cbp bp 0 1.1p
Cbn bn 0 1.1p
Rbp bp 0 1g
Rbn bn 0 1g

* A RESET in Phi1 and power-down
XMAP ap ph1 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMAN an ph1 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMDP ap pd 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMDN an pd 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

.option method=gear maxord=2 reltol=3e-4
.control
save v(ap) v(an) v(bp) v(xl.vk2)
tran 1n @STOP@u 0 2n
let acm = (v(ap) + v(an))/2

* VA,cm at the end of each Phi2 after the wake count; settled from the first
* period after which it stays within 2 mV
let settled = 0
let k = 1
while k le @PERIODS@
  let at = 9u + k*1u - 7n
  meas tran end_cm find acm at=$&at
  if abs(end_cm) gt 2e-3
    let settled = k + 1
  end
  let k = k + 1
end
let end_from = @LAST@.507u
let end_at = @LAST@.993u
meas tran last_cm find acm at=$&end_at
meas tran least_cm min acm from=$&end_from to=$&end_at
meas tran most_b max v(bp) from=$&end_from to=$&end_at
meas tran vk2 find v(xl.vk2) at=$&end_at
let va_cm_mv = last_cm*1e3
let va_cm_min_mv = least_cm*1e3
echo "va_cm_mv = $&va_cm_mv"
echo "va_cm_min_mv = $&va_cm_min_mv"
echo "b_max_v = $&most_b"
echo "vk2_v = $&vk2"
echo "settled_period = $&settled"
.endc
.end
}]
}

proc loopstudy::Main {argv} {
    variable periods
    if {[llength $argv] > 1 || ([llength $argv] && (![string is integer -strict [lindex $argv 0]] || [lindex $argv 0] < 1))} {
        error "usage: tclsh benches/study/loop.tcl ?JOBS?"
    }
    set jobs [expr {[llength $argv] ? [lindex $argv 0] : 2}]
    set path [lodica::build xschem ossa.spice]
    if {![file readable $path]} {
        error "loopstudy: no netlist $path; run make first"
    }
    set f [open $path]
    set netlist [read $f]
    close $f
    set sizes [lodica::size::read [lodica::build lodica ossa.sizes]]

    set runs {}
    set cases {}
    foreach corner {tt slow_cold fast_hot} {
        set params [lodica::size::spec_params $corner]
        foreach cp [list [dict get $params cp_low] 2.2e-12 [dict get $params cp_high]] {
            set dir [lodica::kit::run_folder [lodica::build study loop $corner-[format %.1f [expr {$cp * 1e12}]]]]
            set f [open [file join $dir run.sp] w]
            puts -nonewline $f [Deck $corner $cp $netlist $sizes]
            close $f
            lappend runs [list $dir run.sp]
            lappend cases [list $corner [format %.1f [expr {$cp * 1e12}]]]
        }
    }
    set logs [lodica::kit::batch $jobs $runs]

    set rows {}
    foreach case $cases log $logs run $runs {
        set figures [study::Figures $log [lindex $run 0]]
        set row $case
        foreach name {va_cm_mv va_cm_min_mv b_max_v vk2_v settled_period} {
            if {![dict exists $figures $name]} {
                error "loopstudy: [lindex $run 0] printed no $name"
            }
            lappend row [format %.4g [dict get $figures $name]]
        }
        lappend rows $row
    }
    set head "commit [exec git -C $lodica::root rev-parse --short HEAD]"
    if {[exec git -C $lodica::root status --porcelain --untracked-files=no] ne ""} {
        append head ", uncommitted changes"
    }
    puts "ossa_loop reduced bench at $head, $periods periods after the wake count"
    puts [lodica::table {corner cp_pF va_cm_mV least_va_cm_mV greatest_B_V vk2_V settled_period} $rows]
}

if {[info script] eq $::argv0} {
    loopstudy::Main $argv
}
