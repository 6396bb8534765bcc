#!/usr/bin/env tclsh
# Post script of the transfer bench: LODICA's predicted gain error at the run's
# corner over the gain error the bench printed. Runs in the project's root with
# SIGNOFF_DIR and SIGNOFF_CORNER set.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require lodica

namespace eval transfer_post {}

# Figures the bench printed as 'name = value'; a wanted figure that is missing
# or not a number fails
proc transfer_post::figures {path names} {
    if {![file exists $path]} {
        error "transfer_post: no bench log $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set figures [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S*)$} $text] {
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "transfer_post: $path has no $name"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} [dict get $figures $name]]} {
            error "transfer_post: $name = '[dict get $figures $name]' in $path is not a number"
        }
    }
    return $figures
}

# Prediction at CORNER with VA,cm from LODICA's loop model, and its ratio to
# the simulated gain error in %
proc transfer_post::ratio {corner simulated_pct} {
    if {$simulated_pct <= 0} {
        error "transfer_post: the simulated gain error must be positive, got $simulated_pct %"
    }
    set design [lodica::size::read_design [file join $lodica::root designs ossa.tcl]]
    set amp_path [lodica::build lodica ossa_amp.sizes]
    set net_path [lodica::build lodica ossa.sizes]
    set loop [lodica::top::loop_model $design [lodica::size::read $net_path] $corner]
    set figures [lodica::size::predict $design $amp_path $net_path $corner -va_cm [dict get $loop va_cm]]
    set predicted [expr {100.0 * [dict get $figures total]}]
    return [dict create predicted_pct $predicted va_cm_model_mv [expr {1e3 * [dict get $loop va_cm]}] \
        predicted_ratio [expr {$predicted / $simulated_pct}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} {
            puts stderr "transfer_post: $name is not set"
            exit 1
        }
    }
    if {[catch {
        set figures [transfer_post::figures [file join $::env(SIGNOFF_DIR) run.log] gain_error_pct]
        set result [transfer_post::ratio $::env(SIGNOFF_CORNER) [dict get $figures gain_error_pct]]
    } message]} {
        puts stderr $message
        exit 1
    }
    dict for {name value} $result {
        puts "$name = [format %.4g $value]"
    }
}
