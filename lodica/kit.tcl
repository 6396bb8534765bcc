namespace eval lodica::kit {
    variable name ihp-sg13g2
    variable batch
    array set batch {}
    variable tick 0
    variable corners {
        tt        {process tt temp 27  vdd 1.2  res typ cap typ}
        slow_cold {process ss temp -40 vdd 1.08 res wcs cap wcs}
        fast_hot  {process ff temp 85  vdd 1.32 res bcs cap bcs}
    }
}

# Kit folder, checked before any run
proc lodica::kit::root {{kit ihp-sg13g2}} {
    variable name
    if {$kit ne $name} {
        error "lodica: unknown kit '$kit' (this package knows $name only)"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "lodica: PDK_ROOT is not set"
    }
    set dir [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory [file join $dir libs.tech ngspice models]]} {
        error "lodica: no ngspice models under $dir"
    }
    return $dir
}

proc lodica::kit::corner_names {} {
    variable corners
    return [dict keys $corners]
}

proc lodica::kit::corner {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "lodica: unknown corner '$corner' (known: [dict keys $corners])"
    }
    return [dict get $corners $corner]
}

# Library lines for an ngspice deck at a corner
proc lodica::kit::libraries {corner} {
    set c [corner $corner]
    return [join [list \
        ".lib cornerMOSlv.lib mos_[dict get $c process]" \
        ".lib cornerMOShv.lib mos_[dict get $c process]" \
        ".lib cornerRES.lib res_[dict get $c res]" \
        ".lib cornerCAP.lib cap_[dict get $c cap]" \
        ".temp [dict get $c temp]"] \n]
}

# Run folder with the kit's .spiceinit beside the deck
proc lodica::kit::run_folder {dir} {
    set kit [root]
    file mkdir $dir
    set init [file join $dir .spiceinit]
    file copy -force [file join $kit libs.tech ngspice .spiceinit] $init

    # This ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says
    set fh [open $init a]
    puts $fh "set num_threads=1"
    close $fh
    return $dir
}

# ngspice in batch, one thread; returns stdout, errors on a failed run
proc lodica::kit::ngspice {dir deck} {
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    if {[auto_execok ngspice] eq ""} {
        error "lodica: ngspice is not on PATH"
    }
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck 2>@1} out]
    cd $here
    if {$status || [Failed $out]} {
        error "lodica: ngspice failed on $dir/$deck:\n[string range $out end-2000 end]"
    }
    return $out
}

proc lodica::kit::Failed {out} {
    return [regexp -line {^(Error|ERROR)|simulation\(s\) aborted|Fatal} $out]
}

# Deck text written into a run folder and run there
proc lodica::kit::run_deck {dir deck text} {
    set fh [open [file join $dir $deck] w]
    puts -nonewline $fh $text
    close $fh
    return [ngspice $dir $deck]
}

# Decks run side by side, at most JOBS at a time. RUNS is a list of {dir deck};
# each log goes to DECK with .log for .sp. Returns the logs' text in RUNS order
# and fails after the last run, naming every run that failed.
proc lodica::kit::batch {jobs runs} {
    variable batch
    variable tick
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "lodica: jobs must be a positive integer, not '$jobs'"
    }
    if {[auto_execok ngspice] eq ""} {
        error "lodica: ngspice is not on PATH"
    }
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    array unset batch
    set todo $runs
    set running 0
    while {[llength $todo] || $running} {
        while {[llength $todo] && $running < $jobs} {
            lassign [lindex $todo 0] dir deck
            set todo [lrange $todo 1 end]
            Start $dir $deck
            incr running
        }
        vwait [namespace current]::tick
        set running [llength [array names batch -regexp {^running }]]
    }

    set errors {}
    set logs {}
    foreach run $runs {
        lassign $run dir deck
        set log [file join $dir [file rootname $deck].log]
        set f [open $log]
        set out [read $f]
        close $f
        lassign $batch(done\ $run) status message
        if {$status || [Failed $out]} {
            lappend errors "lodica: ngspice failed on $dir/$deck[string trimright " $message"], see $log"
        }
        lappend logs $out
    }
    if {[llength $errors]} {
        error [join $errors \n]
    }
    return $logs
}

proc lodica::kit::Start {dir deck} {
    variable batch
    set here [pwd]
    cd $dir
    try {
        set chan [open |[list ngspice -b $deck 2>@1] r]
    } finally {
        cd $here
    }
    set log [open [file join $dir [file rootname $deck].log] w]
    fconfigure $chan -blocking 0 -translation binary
    fconfigure $log -translation binary
    set batch(running\ [list $dir $deck]) 1
    fileevent $chan readable [list lodica::kit::Drain [list $dir $deck] $chan $log]
}

proc lodica::kit::Drain {run chan log} {
    variable batch
    variable tick
    puts -nonewline $log [read $chan]
    if {![eof $chan]} {
        return
    }
    fileevent $chan readable {}
    fconfigure $chan -blocking 1
    set failed [catch {close $chan} message]
    close $log
    unset batch(running\ $run)
    set batch(done\ $run) [list $failed [expr {$failed ? "($message)" : ""}]]
    incr tick
}
