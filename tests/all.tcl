package require tcltest 2

set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $here]

# LISTED MISSES
# A test named in tests/misses fails without failing the run. Its reason is printed.
set misses [dict create]
set fh [open [file join $here misses]]
foreach line [split [read $fh] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
        error "tests/misses: '$line' has no reason"
    }
    dict set misses $name $reason
}
close $fh

# RESULTS
set failed {}
# Each file's own cleanupTests would reset the counts before they are read
proc ::tcltest::cleanupTests {args} {}
rename ::tcltest::test ::tcltest::RealTest
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::RealTest $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed $name
    }
}

file mkdir [file join [file dirname $here] build tests]
::tcltest::configure -singleproc 1 -testdir $here -tmpdir [file join [file dirname $here] build tests] -verbose e
set passed 0
set total 0
set skipped 0
foreach file [lsort [glob -directory $here *.test]] {
    set ::tcltest::numTests(Total) 0
    array set ::tcltest::numTests {Passed 0 Failed 0 Skipped 0}
    if {[catch {source $file} message]} {
        puts "ERROR $file: $message"
        lappend failed [file tail $file]
    }
    incr passed $::tcltest::numTests(Passed)
    incr skipped $::tcltest::numTests(Skipped)
}

set blocking {}
set listed {}
foreach name $failed {
    if {[dict exists $misses $name]} {
        lappend listed $name
    } else {
        lappend blocking $name
    }
}
foreach name $listed {
    puts "listed miss: $name ([dict get $misses $name])"
}
foreach name [dict keys $misses] {
    if {$name ni $listed} {
        puts "listed miss that passed: $name (take it off tests/misses)"
        lappend blocking $name
    }
}
foreach name $blocking {
    puts "FAILED: $name"
}
puts "listed misses: [llength $listed]"
puts "tcltest: $passed passed, [llength $blocking] failed"
exit [expr {[llength $blocking] > 0}]
