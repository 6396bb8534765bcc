namespace eval lodica::ossa {
    variable bench_deck [file join [file dirname [file dirname [file normalize [info script]]]] benches ossa_behav.sp]
    variable bench_positive {gm a0 cin c1 cload ci ch cc ccomp cp c_rest fclk ron}
    variable bench_signed {dc vr vocm vcmi vk1 gap}
    variable bench_series {phi2 held vacm}
}

# Plain decimal number, finite
proc lodica::ossa::BenchNumber {value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return 0
    }
    return [expr {abs(double($value)) < Inf}]
}

proc lodica::ossa::BenchValue {name value} {
    variable bench_positive
    variable bench_signed
    if {$name eq "steps"} {
        if {![regexp {^[0-9]+$} $value] || $value < 1} {
            error "lodica: steps = '$value' is not a whole number of at least 1"
        }
        return [scan $value %d]
    }
    if {$name ni $bench_positive && $name ni $bench_signed} {
        error "lodica: unknown parameter '$name' (known: [lsort [concat $bench_positive $bench_signed steps]])"
    }
    if {![BenchNumber $value]} {
        error "lodica: $name = '$value' is not a number (give SI units without suffix)"
    }
    if {$name in $bench_positive && $value <= 0} {
        error "lodica: $name = $value must be positive"
    }
    return [format %.12g $value]
}

# Deck text with the given .param lines replaced
proc lodica::ossa::BenchDeck {params} {
    variable bench_deck
    set fh [open $bench_deck]
    set text [read $fh]
    close $fh
    dict for {name value} $params {
        set pattern "(?n)^\\.param\\s+$name\\s*=.*$"
        if {![regexp $pattern $text]} {
            error "lodica: $bench_deck has no .param line for $name"
        }
        regsub $pattern $text ".param $name=$value" text
    }
    return $text
}

# Deck output to {videal phi2 held vacm}
proc lodica::ossa::parse_behavioural {text steps} {
    variable bench_series
    foreach key $bench_series {
        set found($key) [dict create]
    }
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp {^(phi2|held|vacm|videal)(?:\s+(.*))?$} $line -> key rest]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $rest]
        if {$key eq "videal"} {
            if {[llength $fields] != 1 || ![BenchNumber [lindex $fields 0]]} {
                error "lodica: garbled line in the behavioural run: '$line'"
            }
            if {[info exists videal]} {
                error "lodica: the behavioural run printed videal twice"
            }
            set videal [lindex $fields 0]
            continue
        }
        lassign $fields step value
        if {[llength $fields] != 2 || ![regexp {^[0-9]+$} $step] || ![BenchNumber $value]} {
            error "lodica: garbled line in the behavioural run: '$line'"
        }
        set step [scan $step %d]
        if {$step < 1 || $step > $steps} {
            error "lodica: the behavioural run printed $key for step $step of $steps"
        }
        if {[dict exists $found($key) $step]} {
            error "lodica: the behavioural run printed $key for step $step twice"
        }
        dict set found($key) $step $value
    }

    if {![info exists videal]} {
        error "lodica: the behavioural run printed no videal line"
    }
    set result [dict create videal $videal]
    foreach key $bench_series {
        set values {}
        for {set step 1} {$step <= $steps} {incr step} {
            if {![dict exists $found($key) $step]} {
                error "lodica: the behavioural run printed [dict size $found($key)] $key lines of $steps (step $step is missing)"
            }
            lappend values [dict get $found($key) $step]
        }
        dict set result $key $values
    }
    return $result
}

proc lodica::ossa::simulate {params {dir ""}} {
    if {[llength $params] % 2} {
        error "lodica: parameters '$params' are not a list of names and values"
    }
    set checked [dict create]
    dict for {name value} $params {
        dict set checked $name [BenchValue $name $value]
    }
    set deck [BenchDeck $checked]
    if {![regexp -line {^\.param\s+steps\s*=\s*([0-9]+)\s*$} $deck -> steps]} {
        error "lodica: the behavioural deck has no whole step count"
    }
    if {$dir eq ""} {
        set dir [lodica::build behav run]
    }

    lodica::kit::run_folder $dir
    set out [lodica::kit::run_deck $dir ossa_behav.sp $deck]
    set fh [open [file join $dir ossa_behav.out] w]
    puts $fh $out
    close $fh

    if {[catch {parse_behavioural $out $steps} result]} {
        error "$result (output in [file join $dir ossa_behav.out])"
    }
    return $result
}
