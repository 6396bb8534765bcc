#!/usr/bin/env tclsh
# Two runs of benches/transfer.sp outside CI, on the schematic netlist of ossa
# (doc/ossa.rst): the 0.2 pF loads switched and read by CLK instead of STROBE
# at tt, and the wake at slow_cold with the wake counter preset one step short
# of its terminal count as the header turns on. Run from the project root
# after `make`: tclsh benches/study/transfer_variants.tcl ?JOBS?
lappend auto_path [file dirname [file dirname [file dirname [file normalize [info script]]]]]
package require lodica
source [file join $lodica::root benches study amplifier.tcl]

namespace eval variants {
    variable root $lodica::root
    # counter flip-flops of the clock generator, 7 = Q0 Q1 Q2 high and Q3 low
    variable preset {q0 1 q1 1 q2 1 q3 0}
    variable names {clock_load preset_wake no_load vocm_load header_short}
}

# Corner header as signoff writes it: libraries, temperature, supply and the
# specification's corner parameters
proc variants::Header {corner} {
    set c [lodica::kit::corner $corner]
    set params [lodica::size::spec_params $corner]
    set lines [list "* transfer variant at $corner" [lodica::kit::libraries $corner] \
        ".param vdd=[dict get $c vdd]"]
    dict for {key value} $params {
        lappend lines ".param $key=$value"
    }
    lappend lines ".include [lodica::build xschem ossa.spice]"
    return [join $lines \n]
}

proc variants::Bench {} {
    variable root
    set f [open [file join $root benches transfer.sp]]
    set text [read $f]
    close $f
    return [join [lrange [split $text \n] 1 end] \n]
}

# Loads switched while CLK is high and held outputs read at CLK's fall, the
# end of Phi2's half period
proc variants::clock_load {} {
    set text [Bench]
    set text [study::Swap $text {tanh\(20\*\(v\(strobe\) - vdd/2\)\)} {tanh(20*(v(clk) - vdd/2))} 4]
    set text [study::Swap $text {when v\(strobe\)=\$&th fall=} {when v(clk)=$&th fall=} 10]
    return "[Header tt]\n$text"
}

# PD released 5 ns into the run with the counter holding 7, so the count would
# end after one period unless the delayed internal reset clears it
proc variants::preset_wake {} {
    variable preset
    set text [Bench]
    set text [study::Swap $text {^Vpd pd 0 PWL\(0 \{vdd\} 1u \{vdd\} 1.001u 0\)$} {Vpd pd 0 PWL(0 {vdd} 5n {vdd} 6n 0)}]
    set text [study::Swap $text {td=1u} {td=5n} 5]
    set text [study::Swap $text {\(entry - 1u\)} {(entry - 5n)}]
    set vdd [dict get [lodica::kit::corner slow_cold] vdd]
    set ics {}
    dict for {node high} $preset {
        lappend ics "v(xdut.xclk.$node)=[expr {$high ? $vdd : 0}]" "v(xdut.xclk.${node}n)=[expr {$high ? 0 : $vdd}]"
    }
    set text [study::Swap $text {^\.control$} ".ic [join $ics]\n.control"]
    return "[Header slow_cold]\n$text"
}

# Loads switched by STROBE but never connected, at slow_cold, to tell the
# hold loop's own error from the loads'
proc variants::no_load {} {
    set text [study::Swap [Bench] {1e-3\*\(1 \+ tanh\(20\*\(v\(strobe\) - vdd/2\)\)\)/2} 0 2]
    return "[Header slow_cold]\n$text"
}

# Loads reset to the block's VOCM instead of VSS while STROBE is low, at
# slow_cold
proc variants::vocm_load {} {
    set text [study::Swap [Bench] {I=v\(l([pn])\)\*} {I=(v(l\1) - v(xdut.vocm))*} 2]
    return "[Header slow_cold]\n$text"
}

# Every power-down header of the top cell replaced by a short to VDD, at tt,
# to show whether the headers set off the runs' "timestep too small"
proc variants::header_short {} {
    set f [open [lodica::build xschem ossa.spice]]
    set netlist [read $f]
    close $f
    foreach {pattern rail} {
        {^XMPHDR VDDC PD VDD VDD sg13_lv_pmos .*$} VDDC
        {^XMPHDR VDDR PD VDD VDD sg13_lv_pmos .*$} VDDR
        {^XMP14 VDDA PD VDD VDD sg13_lv_pmos .*$} VDDA
        {^XMPH VDDL PD VDD VDD sg13_lv_pmos .*$} VDDL
    } {
        set netlist [study::Swap $netlist $pattern "VSHORT$rail $rail VDD 0"]
    }
    set text [string map [list ".include [lodica::build xschem ossa.spice]" $netlist] [Header tt]]
    return "$text\n[Bench]"
}

proc variants::Main {argv} {
    variable names
    set jobs 2
    set chosen $names
    if {[llength $argv] && (![string is integer -strict [lindex $argv 0]] || [lindex $argv 0] < 1)} {
        error "usage: tclsh benches/study/transfer_variants.tcl ?JOBS? ?NAME ...?"
    }
    if {[llength $argv]} {
        set jobs [lindex $argv 0]
    }
    if {[llength $argv] > 1} {
        set chosen [lrange $argv 1 end]
        foreach name $chosen {
            lodica::one_of "transfer variant" $name $names
        }
    }
    set runs {}
    foreach name $chosen {
        set dir [lodica::kit::run_folder [lodica::build study transfer_$name]]
        set f [open [file join $dir run.sp] w]
        puts -nonewline $f [$name]
        close $f
        lappend runs [list $dir run.sp]
    }

    # a run that stops is named after the others are printed
    set failed [catch {lodica::kit::batch $jobs $runs} message]
    set head "commit [exec git -C $lodica::root rev-parse --short HEAD]"
    if {[exec git -C $lodica::root status --porcelain --untracked-files=no] ne ""} {
        append head ", uncommitted changes"
    }
    puts "Transfer variants, $head\n"
    foreach name $chosen run $runs {
        set f [open [file join [lindex $run 0] run.log]]
        set log [read $f]
        close $f
        puts $name
        if {[regexp {Timestep too small; time = ([0-9.eE+-]+)} $log -> time]} {
            puts "  stopped at $time s"
            continue
        }
        set figures [study::Figures $log [lindex $run 0]]
        foreach key {gain_up_pct gain_down_pct gain_error_pct phi2_up_pct phi2_down_pct wake_us strobe_early va_cm_mv vk2_v} {
            if {![dict exists $figures $key]} {
                error "transfer_variants: $name printed no $key"
            }
            puts [format "  %-16s %s" $key [dict get $figures $key]]
        }
    }
    if {$failed} {
        error $message
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    variants::Main $argv
}
