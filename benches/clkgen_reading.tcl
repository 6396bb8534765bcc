#!/usr/bin/env tclsh
# usage: tclsh benches/clkgen_reading.tcl NETLIST CORNER
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require lodica

lassign $argv netlist corner
if {$netlist eq "" || $corner eq ""} {
    puts stderr "usage: clkgen_reading.tcl NETLIST CORNER"
    exit 2
}
set ports {clk ph1 ph2 ph3 ph4 pm strobe ph1b}

# DECK
# The bench as signoff runs it, with the ports written out as well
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

# EDGES AT HALF VDD, linear between the written points
set threshold [expr {[dict get $c vdd] / 2.0}]
set fh [open $wave]
set previous {}
set edges [dict create]
while {[gets $fh line] >= 0} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 2 * [llength $ports]} {
        error "$wave: a line of [llength $fields] fields"
    }
    set time [lindex $fields 0]
    set values {}
    foreach {t v} $fields {lappend values $v}
    if {$previous ne ""} {
        lassign $previous before old
        foreach port $ports a $old b $values {
            if {($a - $threshold) * ($b - $threshold) < 0} {
                set at [expr {$before + ($time - $before) * ($threshold - $a) / ($b - $a)}]
                dict lappend edges $port [list [expr {$b > $a ? "rise" : "fall"}] [format %.2f [expr {$at * 1e9}]]]
            }
        }
    }
    set previous [list $time $values]
}
close $fh

puts "corner $corner, netlist $netlist"
puts "edges (ns) at half VDD from 12 us:"
foreach port $ports {
    set shown {}
    foreach edge [dict get $edges $port] {
        if {[lindex $edge 1] >= 12000 && [lindex $edge 1] <= 14600} {lappend shown [join $edge " "]}
    }
    puts [format "  %-7s %s" $port [join $shown ", "]]
}
puts "rising edges of ph3 and ph2 and of strobe after PD release (ns):"
foreach port {ph3 ph2 strobe} {
    set shown {}
    foreach edge [dict get $edges $port] {
        if {[lindex $edge 0] eq "rise" && [lindex $edge 1] > 1000} {lappend shown [lindex $edge 1]}
    }
    puts [format "  %-7s %s" $port [join [lrange $shown 0 13] " "]]
}
puts "figures the bench printed:"
dict for {name value} $printed {
    puts [format "  %-20s %s" $name $value]
}
