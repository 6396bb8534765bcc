source [file join [file dirname [file normalize [info script]]] cells.tcl]

layout::run {
    layout::begin ossa_amp

    # PIECES
    layout::divide {XMP1 XMP2} 2
    layout::divide {XMN1 XMN2} 2
    layout::divide XR1 2
    layout::divide XR2 5
    layout::divide {XC1 XC2} 2
    layout::wide {VDD VDDA VSS} 1.0
    layout::match {INP INN}
    layout::match {F1 F2}
    layout::match {X1 X2}
    layout::match {OUTP OUTN}
    layout::match {UP UN}
    layout::match {LP LN}

    # ROWS (bottom up)
    layout::row sink {XMN1_1 XMN2_1 XMN2_2 XMN1_2}
    layout::row cascode {XMN3 XMN4 XMN6 XMN5 XMN7 XMN10 XMN9 XMN11 XMN12 XMN14 XMN15}
    layout::row pair {XMP1_1 XMP2_1 XMP2_2 XMP1_2}
    layout::row pmain {XMP0 XMP14 XMP3 XMP4 XMP5 XMP6}
    layout::row pbias {XMP7 XMP8 XMP10 XMP11 XMP12 XMP13}
    layout::row pswitch {XMP20 XMP21 XMP22 XMP23 XMP24 XMP25 XMP26 XMP27}
    layout::row nswitch {XMN20 XMN21 XMN22 XMN23 XMN24 XMN25 XMN26 XMN27}
    layout::row caps {XC1_1 XC2_1 XC2_2 XC1_2 XC3 XC4}
    layout::row resistors {XR1_1 XR1_2 XR2_1 XR2_2 XR2_3 XR2_4 XR2_5}

    # WELLS AND RINGS
    layout::ring {sink cascode} psd VSS
    layout::ring pair nsd TAIL
    # input pair guard ring, p+ to VSS around the TAIL well
    layout::ring pair psd VSS
    layout::ring {pmain pbias pswitch} nsd VDD
    layout::ring nswitch psd VSS

    layout::draw
}
