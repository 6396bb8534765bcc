namespace eval lodica::gmid {
    variable devices {sg13_lv_nmos sg13_lv_pmos}
    variable lengths {0.13 0.18 0.25 0.35 0.5 0.75 1 1.5 2 3}
    variable drains {0.05 0.1 0.15 0.2 0.3 0.45 0.6 0.9}
    variable vgs_stop 1.32
    variable vgs_step 0.01
    variable width 5
    # PSP operating-point outputs, in sweep file order
    variable opvars {ide gm gds cgg cgd cgsol cgdol}
    variable columns {l vds vgs id gm gds cgg cgd gm_id id_w gm_gds cgg_w cgd_w ft}
    variable figures {vgs id_w gm_gds cgg_w cgd_w ft}
    variable tables
    array set tables {}
}

proc lodica::gmid::Device {device} {
    variable devices
    return [lodica::one_of "lodica::gmid: unknown device" $device $devices]
}

proc lodica::gmid::table_path {device corner} {
    Device $device
    lodica::kit::corner $corner
    return [lodica::build gmid ${device}_$corner.tsv]
}

proc lodica::gmid::Points {} {
    variable vgs_stop
    variable vgs_step
    return [expr {int(round($vgs_stop / $vgs_step)) + 1}]
}

# Deck for one device at one corner
proc lodica::gmid::Deck {device corner} {
    variable lengths
    variable drains
    variable vgs_stop
    variable vgs_step
    variable width
    variable opvars
    set c [lodica::kit::corner $corner]
    set inst @n.xm1.n$device
    set saves [lmap p $opvars {format {%s[%s]} $inst $p}]
    set lines [list "* lodica gm/ID sweep $device $corner" [lodica::kit::libraries $corner]]
    lappend lines ".param lg=[lindex $lengths 0]u"
    if {$device eq "sg13_lv_nmos"} {
        lappend lines "vgs g 0 0" "vds d 0 [lindex $drains 0]" \
            "xm1 d g 0 0 $device w=${width}u l=lg ng=1 m=1"
    } else {
        # source and bulk at the supply
        lappend lines "vsup s 0 [dict get $c vdd]" "vgs s g 0" \
            "vds s d [lindex $drains 0]" \
            "xm1 d g s s $device w=${width}u l=lg ng=1 m=1"
    }
    # ngspice's OpenMP default is 2 threads, taken at each reset
    lappend lines .control "set num_threads=1" "set wr_singlescale" "set appendwrite" "option numdgt=9"
    foreach l $lengths {
        # reset drops the save list
        lappend lines "alterparam lg=${l}u" reset "save [join $saves]"
        foreach vds $drains {
            lappend lines "alter vds dc=$vds" "dc vgs 0 $vgs_stop $vgs_step" \
                "let lcol = [lindex $saves 0]*0+$l" \
                "let vcol = [lindex $saves 0]*0+$vds" \
                "wrdata sweep.txt lcol vcol [join $saves]" \
                "destroy all"
        }
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# Sweep file to table
proc lodica::gmid::Write {device corner dir} {
    variable lengths
    variable drains
    variable width
    variable columns
    variable tables
    set log [file join $dir gmid.log]
    set data [file join $dir sweep.txt]
    if {![file exists $data]} {
        error "lodica::gmid: no sweep data for $device at $corner, see $log"
    }
    set expected [expr {[llength $lengths] * [llength $drains] * [Points]}]
    set f [open $data]
    set rows [split [string trim [read $f]] \n]
    close $f
    if {[llength $rows] != $expected} {
        error "lodica::gmid: $data has [llength $rows] points, expected $expected, see $log"
    }
    set pi2 [expr {2.0 * acos(-1.0)}]
    set out [list [join $columns \t]]
    foreach row $rows {
        lassign $row vgs l vds ide gm gds cgg cgd cgsol cgdol
        set id [expr {abs($ide)}]
        set ctot [expr {$cgg + $cgsol + $cgdol}]
        set cgdt [expr {$cgd + $cgdol}]
        if {$id <= 0 || $gds == 0 || $ctot <= 0} {
            error "lodica::gmid: degenerate point in $data (L $l VDS $vds VGS $vgs), see $log"
        }
        lappend out [join [list \
            [format %.6g $l] [format %.6g $vds] [format %.6g $vgs] \
            [format %.7g $id] [format %.7g $gm] [format %.7g $gds] \
            [format %.7g $ctot] [format %.7g $cgdt] \
            [format %.7g [expr {$gm / $id}]] \
            [format %.7g [expr {$id / $width}]] \
            [format %.7g [expr {$gm / $gds}]] \
            [format %.7g [expr {$ctot / $width}]] \
            [format %.7g [expr {$cgdt / $width}]] \
            [format %.7g [expr {$gm / ($pi2 * $ctot)}]]] \t]
    }
    set path [table_path $device $corner]
    file mkdir [file dirname $path]
    set f [open $path.tmp w]
    puts -nonewline $f [join $out \n]\n
    close $f
    file rename -force $path.tmp $path
    array unset tables $path
    return $path
}

proc lodica::gmid::sweep {args} {
    variable devices
    set corners [lodica::kit::corner_names]
    set jobs 3
    foreach {opt value} $args {
        switch -- $opt {
            -corners {set corners $value}
            -jobs {set jobs $value}
            default {
                error "lodica::gmid::sweep: unknown option '$opt' (use -corners LIST, -jobs N)"
            }
        }
    }
    if {[llength $args] % 2} {
        error "lodica::gmid::sweep: option '[lindex $args end]' needs a value"
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "lodica::gmid::sweep: -jobs must be a positive integer, not '$jobs'"
    }
    foreach corner $corners {
        lodica::kit::corner $corner
    }
    set queue {}
    foreach corner $corners {
        foreach device $devices {
            set dir [lodica::kit::run_folder [lodica::build gmid run_${device}_$corner]]
            # no stale table after a failed run
            file delete -force [file join $dir sweep.txt] [file join $dir gmid.log] \
                [table_path $device $corner]
            set f [open [file join $dir gmid.sp] w]
            puts -nonewline $f [Deck $device $corner]
            close $f
            lappend queue [list $device $corner $dir]
        }
    }
    lodica::kit::batch $jobs [lmap job $queue {list [lindex $job 2] gmid.sp}]
    return [lmap job $queue {Write {*}$job}]
}

proc lodica::gmid::Number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Branch where gm/ID falls with VGS: first and last row
proc lodica::gmid::Branch {gmids} {
    set n [llength $gmids]
    set best {0 0}
    set start 0
    for {set k 1} {$k <= $n} {incr k} {
        if {$k == $n || [lindex $gmids $k] >= [lindex $gmids $k-1]} {
            if {$k - 1 - $start > [lindex $best 1] - [lindex $best 0]} {
                set best [list $start [expr {$k - 1}]]
            }
            set start $k
        }
    }
    return $best
}

# Table into the cache; returns its path
proc lodica::gmid::load {device corner} {
    variable columns
    variable tables
    set path [table_path $device $corner]
    if {![file isfile $path]} {
        array unset tables $path
        error "lodica::gmid: no gm/ID table $path (run lodica::gmid::sweep)"
    }
    set stamp [list [file mtime $path] [file size $path]]
    if {[info exists tables($path)] && [dict get $tables($path) stamp] eq $stamp} {
        return $path
    }
    set f [open $path]
    set text [read $f]
    close $f
    set lines [split $text \n]
    set header [split [string trim [lindex $lines 0]] \t]
    set missing {}
    foreach col $columns {
        if {$col ni $header} {
            lappend missing $col
        }
    }
    if {[llength $missing]} {
        error "lodica::gmid: $path: header line lacks column(s) [join $missing {, }]"
    }
    set width [llength $header]
    foreach col $columns {
        set at($col) [lsearch -exact $header $col]
    }
    set curves [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [split [string trim $line] \t]
        if {[llength $fields] != $width} {
            error "lodica::gmid: $path line $number: [llength $fields] fields, expected $width"
        }
        foreach field $fields name $header {
            if {![Number $field]} {
                error "lodica::gmid: $path line $number: field '$field' ($name) is not a number"
            }
        }
        set row {}
        foreach col $columns {
            lappend row [expr {double([lindex $fields $at($col)])}]
        }
        dict lappend curves [list [lindex $row 0] [lindex $row 1]] [lrange $row 2 end]
    }
    if {[dict size $curves] == 0} {
        error "lodica::gmid: $path has no data lines"
    }
    set ls [lsort -real -unique [lmap k [dict keys $curves] {lindex $k 0}]]
    set vs [lsort -real -unique [lmap k [dict keys $curves] {lindex $k 1}]]
    set grid [dict create]
    foreach l $ls {
        foreach v $vs {
            set key [list $l $v]
            if {![dict exists $curves $key]} {
                error "lodica::gmid: $path: no points for L $l VDS $v (grid incomplete)"
            }
            set rows [lsort -real -index 0 [dict get $curves $key]]
            if {[llength $rows] < 2} {
                error "lodica::gmid: $path: fewer than 2 points for L $l VDS $v"
            }
            # row: vgs id gm gds cgg cgd gm_id id_w gm_gds cgg_w cgd_w ft
            set gmids [lmap r $rows {lindex $r 6}]
            dict set grid $key [dict create rows $rows branch [Branch $gmids]]
        }
    }
    set tables($path) [dict create stamp $stamp ls $ls vs $vs grid $grid]
    return $path
}

# Grid neighbours and weights of one coordinate
proc lodica::gmid::Bracket {what value grid unit path} {
    set eps 1e-9
    set lo [lindex $grid 0]
    set hi [lindex $grid end]
    if {$value < $lo - $eps || $value > $hi + $eps} {
        error "lodica::gmid: $what = $value$unit is outside the table's grid $lo..$hi$unit ($path)"
    }
    foreach a [lrange $grid 0 end-1] b [lrange $grid 1 end] {
        if {abs($value - $a) <= $eps} {
            return [list $a 1.0]
        }
        if {$value > $a && $value < $b - $eps} {
            set t [expr {($value - $a) / ($b - $a)}]
            return [list $a [expr {1.0 - $t}] $b $t]
        }
    }
    return [list $hi 1.0]
}

# Figures of one curve at a gm/ID
proc lodica::gmid::AtGmid {curve gmid what path} {
    set rows [dict get $curve rows]
    lassign [dict get $curve branch] first last
    set top [lindex $rows $first 6]
    set bottom [lindex $rows $last 6]
    if {$last <= $first} {
        error "lodica::gmid: $what has no falling gm/ID branch ($path)"
    }
    if {$gmid > $top} {
        error "lodica::gmid: gm/ID = $gmid is above the largest on the falling gm/ID branch at $what ([format %.4g $top]) ($path)"
    }
    if {$gmid < $bottom} {
        error "lodica::gmid: gm/ID = $gmid is below the smallest on the falling gm/ID branch at $what ([format %.4g $bottom]) ($path)"
    }
    for {set k $first} {$k < $last} {incr k} {
        set a [lindex $rows $k]
        set b [lindex $rows $k+1]
        set ga [lindex $a 6]
        set gb [lindex $b 6]
        if {$gmid <= $ga && $gmid >= $gb} {
            break
        }
    }
    set t [expr {($ga - $gmid) / ($ga - $gb)}]
    set out [dict create]
    # row: vgs id gm gds cgg cgd gm_id id_w gm_gds cgg_w cgd_w ft
    foreach name {vgs id_w gm_gds cgg_w cgd_w ft} at {0 7 8 9 10 11} {
        set fa [lindex $a $at]
        set fb [lindex $b $at]
        if {$name eq "id_w"} {
            # exponential in VGS
            dict set out $name [expr {exp(log($fa) + $t * (log($fb) - log($fa)))}]
        } else {
            dict set out $name [expr {$fa + $t * ($fb - $fa)}]
        }
    }
    return $out
}

proc lodica::gmid::lookup {device corner gmid l vds} {
    variable tables
    variable figures
    foreach {name value} [list gm/ID $gmid L $l VDS $vds] {
        if {![string is double -strict $value] || ![Number [string trim $value]]} {
            error "lodica::gmid: $name must be a number, not '$value'"
        }
    }
    set path [load $device $corner]
    set table $tables($path)
    set lw [Bracket L $l [dict get $table ls] " um" $path]
    set vw [Bracket VDS $vds [dict get $table vs] " V" $path]
    set sum [dict create]
    foreach name $figures {
        dict set sum $name 0.0
    }
    foreach {lg wl} $lw {
        foreach {vg wv} $vw {
            set curve [dict get $table grid [list $lg $vg]]
            set at [AtGmid $curve $gmid "L $lg um, VDS $vg V" $path]
            foreach name $figures {
                dict set sum $name [expr {[dict get $sum $name] + $wl * $wv * [dict get $at $name]}]
            }
        }
    }
    return $sum
}

# Figures at a grid point of L and VDS and the table's VGS nearest to VGS,
# within half a step; for biases off the falling gm/ID branch, such as a
# switch's full gate drive or an off device
proc lodica::gmid::point {device corner l vds vgs} {
    variable tables
    variable columns
    variable vgs_step
    set path [load $device $corner]
    set table $tables($path)
    set key {}
    foreach gl [dict get $table ls] {
        foreach gv [dict get $table vs] {
            if {abs($gl - $l) < 1e-9 && abs($gv - $vds) < 1e-9} {
                set key [list $gl $gv]
            }
        }
    }
    if {$key eq ""} {
        error "lodica::gmid: $path has no grid point at L $l um, VDS $vds V"
    }
    set best {}
    foreach row [dict get $table grid $key rows] {
        if {abs([lindex $row 0] - $vgs) <= $vgs_step / 2.0 + 1e-9} {
            set best $row
            break
        }
    }
    if {$best eq ""} {
        error "lodica::gmid: $path has no VGS of $vgs V at L $l um, VDS $vds V"
    }
    set out [dict create]
    foreach name [lrange $columns 2 end] value $best {
        dict set out $name $value
    }
    return $out
}

proc lodica::gmid::width {device corner gmid l vds id} {
    if {![string is double -strict $id] || ![Number [string trim $id]] || $id <= 0} {
        error "lodica::gmid: ID must be a positive number in A, not '$id'"
    }
    set at [lookup $device $corner $gmid $l $vds]
    return [expr {$id / [dict get $at id_w]}]
}

# Fingers near the table's finger width
proc lodica::gmid::fingers {w} {
    variable width
    if {![string is double -strict $w] || ![Number [string trim $w]] || $w <= 0} {
        error "lodica::gmid: W must be a positive number in um, not '$w'"
    }
    set lo [expr {max(1, int(floor($w / $width)))}]
    set hi [expr {$lo + 1}]
    if {abs($w / $hi - $width) < abs($w / $lo - $width)} {
        return $hi
    }
    return $lo
}
