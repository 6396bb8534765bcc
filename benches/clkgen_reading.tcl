#!/usr/bin/env tclsh
# usage: tclsh benches/clkgen_reading.tcl NETLIST CORNER
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require lodica

lassign $argv netlist corner
if {$netlist eq "" || $corner eq ""} {
    puts stderr "usage: clkgen_reading.tcl NETLIST CORNER"
    exit 2
}
set ports {clk ph1 ph2 ph3 ph4 pm strobe ph1b xdut.na xdut.da}

# DECK
# The bench with the corner's libraries and the cell, writing out the ports
set fh [open [file join $lodica::root benches clkgen.sp]]
set bench [read $fh]
close $fh
set fh [open $netlist]
set cell [read $fh]
close $fh
set c [lodica::kit::corner $corner]
set lines [split $bench \n]
set dir [lodica::kit::run_folder [lodica::build reading $corner]]
set wave [file join $dir wave.txt]
set vectors {}
foreach port $ports {lappend vectors v($port)}
set deck [join [list [lindex $lines 0] [lodica::kit::libraries $corner] \
    ".param vdd=[dict get $c vdd]" $cell {*}[lrange $lines 1 end]] \n]
set deck [string map [list "\n.endc" "\nwrdata $wave $vectors\n.endc"] $deck]
set out [lodica::kit::run_deck $dir reading.sp $deck]

# FIGURES THE BENCH PRINTS
set printed [dict create]
foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $out] {
    dict set printed $name $value
}
foreach name {nonoverlap_ns nest_ph3_rise_ns nest_ph3_fall_ns nest_ph4_rise_ns nest_ph4_fall_ns
        overhead_ns ph3_width_ns pm_margin_ns strobe_lead_ns wake_periods strobe_conversion
        rewake_periods rewake_strobes} {
    if {![dict exists $printed $name] || ![string is double -strict [dict get $printed $name]]} {
        error "the bench printed no number for $name (see $dir)"
    }
}

# EDGES AT HALF VDD
set edges [lodica::clkgen::crossings $wave $ports [expr {[dict get $c vdd] / 2.0}]]

puts "corner $corner, netlist $netlist"
puts "edges (ns) at half VDD from 15 us:"
foreach port $ports {
    set shown {}
    foreach edge [dict get $edges $port] {
        lassign $edge sense at
        if {$at >= 15e-6 && $at <= 17.6e-6} {lappend shown "$sense [format %.2f [expr {$at * 1e9}]]"}
    }
    puts [format "  %-7s %s" $port [join $shown ", "]]
}
# from the first release at 2 us and the second at 18.86 us, up to the
# second PD pulse and to the run's end
foreach {heading from to} {"PD release" 2e-6 17.95e-6 "the second PD release" 18.86e-6 1} {
    puts "rising edges of ph3 and ph2 and of strobe after $heading (ns):"
    foreach port {ph3 ph2 strobe} {
        set shown {}
        foreach edge [dict get $edges $port] {
            lassign $edge sense at
            if {$sense eq "rise" && $at > $from && $at < $to} {lappend shown [format %.2f [expr {$at * 1e9}]]}
        }
        puts [format "  %-7s %s" $port [join [lrange $shown 0 13] " "]]
    }
}
# LINE A after the first CLK rise after 15 us
set rise {}
foreach edge [dict get $edges clk] {
    lassign $edge sense at
    if {$sense eq "rise" && $at > 15e-6} {set rise $at; break}
}
if {$rise eq ""} {
    error "no CLK rise after 15 us in $wave"
}
set levels [lmap level [lodica::clkgen::levels $wave $ports xdut.na \
    [list [expr {$rise + 100e-9}] [expr {$rise + 200e-9}] [expr {$rise + 300e-9}]]] {format %.3f $level}]
set da {}
foreach edge [dict get $edges xdut.da] {
    lassign $edge sense at
    if {$sense eq "rise" && $at > $rise} {set da $at; break}
}
if {$da eq ""} {
    error "no DA rise after the CLK rise at $rise s in $wave"
}
puts "line node NA at 100, 200 and 300 ns after the CLK rise at [format %.2f [expr {$rise * 1e9}]] ns: $levels"
puts "CLK rise to DA rise: [format %.1f [expr {($da - $rise) * 1e9}]] ns"
puts "figures the bench printed:"
dict for {name value} $printed {
    puts [format "  %-20s %s" $name $value]
}
