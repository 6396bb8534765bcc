source [file join [file dirname [file normalize [info script]]] cells.tcl]

# Instances of one kind whose names, without the XMN or XMP prefix, match a
# pattern and are in no row yet; ordered by pattern, then as in the netlist
proc members {kind patterns} {
    variable placed
    set found {}
    foreach pattern $patterns {
        dict for {instance device} [dict get $layout::cell devices] {
            if {[dict get $device kind] ne $kind || $instance in $found
                    || $instance in $placed} continue
            if {[string match $pattern [string range $instance 3 end]]} {
                lappend found $instance
            }
        }
    }
    lappend placed {*}$found
    return $found
}

proc pieces_of {instance count} {
    set names {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend names ${instance}_$k
    }
    return $names
}

layout::run {
    layout::begin ossa_clkgen
    set placed {}

    # PIECES
    layout::divide {XRLNA XRLNB} 10
    layout::wide {VDD VDDC VSS} 1.0

    # GROUPS
    set caps {LNAC DEC LNBC}
    set front {DIS CKG* CKI RS* LNA SNA* DNA LNB SNB* DNB LT* GP* DM* LA* LB*}
    set decode {OP* CT*}
    set early_flops {FF0* FF1*}
    set late_flops {FF2* FF3*}
    set drivers {PH1* PH2* PH3* PH4* PM* WAKE* ST* CL* HDR}

    # ROWS (bottom up)
    layout::row resistors [concat [pieces_of XRLNA 10] [pieces_of XRLNB 10]]
    layout::row ncaps [members nmos $caps]
    layout::row nfront [members nmos $front]
    layout::row pfront [members pmos $front]
    layout::row ndecode [members nmos $decode]
    layout::row pdecode [members pmos $decode]
    layout::row nearly [members nmos $early_flops]
    layout::row pearly [members pmos $early_flops]
    layout::row nlate [members nmos $late_flops]
    layout::row plate [members pmos $late_flops]
    layout::row ndrivers [members nmos $drivers]
    layout::row pdrivers [members pmos $drivers]

    # WELLS AND RINGS
    # Every NMOS row gets its own p+ ring: LU.b wants a substrate tie
    # within 20 um of each n+ diffusion, and the channels are taller.
    layout::ring resistors psd VSS
    layout::ring ncaps psd VSS
    layout::ring nfront psd VSS
    layout::ring pfront nsd VDD
    layout::ring ndecode psd VSS
    layout::ring pdecode nsd VDD
    layout::ring nearly psd VSS
    layout::ring pearly nsd VDD
    layout::ring nlate psd VSS
    layout::ring plate nsd VDD
    layout::ring ndrivers psd VSS
    layout::ring pdrivers nsd VDD

    layout::draw
}
