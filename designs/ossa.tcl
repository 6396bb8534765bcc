# OSSA capacitance-to-voltage converter, amplifier cell
dict set design kit ihp-sg13g2
dict set design corner tt

# BIAS
dict set design bias unit_current 1.7e-6   ;# per unit branch at tt
dict set design bias ratio 4               ;# MN6 against MN5
dict set design bias nmos_finger 2         ;# um, every NB1 mirror
dict set design bias nmos_length 2
dict set design bias pmos_finger 1.5       ;# um, every VBPB mirror
dict set design bias pmos_length 1
dict set design bias resistor_width 0.5
dict set design bias fold_voltage 0.17     ;# sink drain level set by R2

# CORE
dict set design amp tail_units 18
dict set design amp sink_units 12
dict set design amp input {gm_id 24 l 0.5 vds 0.35 finger 5 even 1}   ;# even for the common centroid
dict set design amp ncascode {gm_id 17 l 1 vds 0.35 finger 2}
dict set design amp pcascode {gm_id 15 l 0.5 vds 0.3 finger 4}
dict set design amp load {finger 1 l 1}    ;# MP5/MP6 against the VBREF diode
dict set design amp vcp_diode {w 0.5 l 6}

# FIXED DEVICES
dict set design fixed {
    MP13 {model sg13_lv_pmos w 0.5 l 20 ng 1 m 1}
    MN11 {model sg13_lv_nmos w 1 l 0.5 ng 1 m 1}
    MN12 {model sg13_lv_nmos w 1 l 0.5 ng 1 m 1}
    MP14 {model sg13_lv_pmos w 20 l 0.5 ng 4 m 1}
    MN14 {model sg13_lv_nmos w 1 l 0.13 ng 1 m 1}
    MN15 {model sg13_lv_nmos w 1 l 0.13 ng 1 m 1}
}

# CAPACITOR UNIT
# cap_cmim square of about 50 fF at tt with the sidewall term; every capacitor
# of the block is a whole number of these
dict set design unit {w 5.72 l 5.72}

# CAPACITOR NETWORK, in units
dict set design network cc_ratio 8
dict set design network ch_units {6 20}
dict set design network recovery_budget 0.004   ;# worst recovery error, slow_cold and 4 pF (review T2)

# CMFB, in units

dict set design cmfb c1 2
dict set design cmfb c2 1
dict set design cmfb switch {nmos 0.5 pmos 1 l 0.13}

# CLOCK GENERATOR
# Hold-loop time constants 1/(2 pi f) at the hold-loop crossover of amp_ac on
# the extracted netlist (doc/amplifier.rst, corner table); LODICA's own
# model of that loop gives 1.4 to 1.56 times less (design review C2).
dict set design clkgen hold_tau {tt 39e-9 slow_cold 46e-9 fast_hot 33e-9}
dict set design clkgen fclk 1e6
dict set design clkgen window 5        ;# Phi3 ends this many tau before Phi1 (network review N1)
dict set design clkgen phi3_width 4    ;# Phi3 lasts this many tau, for the CMFB charge sharing
dict set design clkgen margin 3e-9     ;# non-overlap and nesting rows
dict set design clkgen line_trial {200 400}
dict set design clkgen edge 1e-9       ;# 10-90 % output edge at slow_cold
dict set design clkgen taper 4
dict set design clkgen least {n 0.3 p 0.5}
dict set design clkgen wiring 20e-15
dict set design clkgen header {ratio 3 l 0.5 finger 4}
dict set design clkgen decap {droop 0.1 l 2 finger 8}   ;# VDDC held within 10 % while the outputs charge

# Planned switch gates of each output (um at L 0.13) until the switch network
# is sized, and the amplifier's own switches on that phase
dict set design clkgen loads {
    PH1    {switches {n 8} amp {}}
    PH1B   {switches {p 16} amp {}}
    PH2    {switches {n 6} amp {}}
    PH2B   {switches {p 12} amp {}}
    PH3    {switches {n 2} amp {MN20 MN21 MN24 MN25}}
    PH3B   {switches {p 4} amp {MP20 MP21 MP24 MP25}}
    PH4    {switches {n 2} amp {MN22 MN23 MN26 MN27}}
    PH4B   {switches {p 4} amp {MP22 MP23 MP26 MP27}}
    PM     {switches {n 4} amp {}}
    PMB    {switches {p 8} amp {}}
    WAKE   {switches {n 2} amp {}}
    WAKEB  {switches {p 4} amp {}}
    STROBE {switches {n 2 p 4} amp {}}
}

# Fixed stages (um). The slow stages are sized for 150 fF of wiring on
# their nodes, which the layout's routing gives.
dict set design clkgen stages {
    logic {n {w 0.3 l 0.13} p {w 0.5 l 0.13}}
    slow  {p {w 0.3 l 0.5} cap {w 4 l 4}}
    gap   {p {w 0.3 l 0.5} cap {w 4 l 4}}
    nest  {p {w 0.3 l 0.5} cap {w 4 l 4}}
    late  {p {w 0.3 l 0.5} cap {w 4 l 4}}
    sense {n {w 0.3 l 0.13} p {w 0.5 l 0.13}}
    line  {n {w 0.5 l 0.13} p {w 0.5 l 0.13} r {w 0.5 l 400} cap {w 32 l 4 ng 8}}
    clamp {n {w 0.3 l 0.13}}
}

# SWITCHES
# Each switch of the top cell: type (n or tg, a TG's PMOS twice the NMOS), the
# level it passes (V), the capacitors it drives (names of the network's size
# dictionary, both sides' total where the net is shared) plus a fixed part, and
# the time constant it must reach at slow_cold. Widths at L 0.13 um, at least
# the least width.
dict set design switches least {n 0.3 p 0.6}
dict set design switches injection_mv 2   ;# common-mode step on the held node
dict set design switches list {
    a_reset   {type n  level 0    caps {CKP CCP CIP} fixed 4.9e-12  tau 40e-9}
    b_hold    {type n  level 0.15 caps {CHP}         fixed 0        tau 4e-9}
    b_convert {type n  level 0.15 caps {CHP}         fixed 0        tau 40e-9}
    ci_out    {type tg level 0.55 caps {CIP}         fixed 0        tau 13e-9}
    ci_reset  {type tg level 0.55 caps {CIP}         fixed 0        tau 40e-9}
    out_wake  {type tg level 0.55 caps {CHP CIP}     fixed 0.3e-12  tau 100e-9}
    pd_clamp  {type n  level 0    caps {CHP}         fixed 0        tau 1e-6}
    pm_high   {type tg level 0.6  caps {}            fixed 1.9e-12  tau 10e-9}
    pm_low    {type n  level 0    caps {}            fixed 1.9e-12  tau 10e-9}
    k_high    {type tg level 0.6  caps {CKP CKN}     fixed 0        tau 10e-9}
    k_low     {type n  level 0.15 caps {CKP CKN}     fixed 0        tau 10e-9}
}

# REFERENCES
# Divider behind a PMOS header, taps as fractions of VDD; each tap's decap
# holds its Thevenin time constant at TAU
dict set design references {
    vocm 0.55 vcmi 0.15 current 1.5e-6 width 0.5 tau 0.2e-6
    header {w 2 l 0.5}
}

# INPUT COMMON-MODE LOOP
# Integrator on an amplifier with PMOS inputs whose reference input sits on
# VCMI: sampling capacitors on A in Phi4, their A plates reset to VSS and
# their far plates to VCMI in Phi3, so K's Phi2 level VK2 moves by -2 Cs/Cf
# times VA,cm each period and the loop holds A at VSS. The pair keeps about
# 0.2 V of source-drain voltage (design review P1). K's charge lands on VK2 at
# each Phi2 start, so the output stage runs at four times the tail current to
# settle sooner after it (review Q1). MN1 and MN2 have an eighth of MN3's
# W/L at its length, so the first stage's drains sit at one level when VK2
# sits at VD1. For the wake count the amplifier follows VCMI and Cf's far
# plate sits on VCMI, so VK2 starts at VCMI. Capacitors in units.
dict set design loop {
    vk2 {0.12 0.28}
    sample 4 feedback 2 miller 4
    devices {
        MPH  {model sg13_lv_pmos pins {VDDL PD VDD VDD} w 2 l 0.5 ng 1 m 1}
        MKGA {model sg13_lv_nmos pins {KH PMT VSS VSS} w 0.3 l 0.13 ng 1 m 1}
        MKGB {model sg13_lv_nmos pins {KH PD VSS VSS} w 0.3 l 0.13 ng 1 m 1}
        MKGC {model sg13_lv_pmos pins {KG1 PD VDD VDD} w 1 l 0.5 ng 1 m 1}
        MKGD {model sg13_lv_pmos pins {KH PMT KG1 VDD} w 1 l 0.5 ng 1 m 1}
        MKIP {model sg13_lv_pmos pins {KHB KH VDD VDD} w 1 l 0.13 ng 1 m 1}
        MKIA {model sg13_lv_nmos pins {KHB KH KG2 VSS} w 0.5 l 0.13 ng 1 m 1}
        MKIB {model sg13_lv_nmos pins {KG2 KH VSS VSS} w 0.5 l 0.13 ng 1 m 1}
        MKD  {model sg13_lv_nmos pins {K PD VSS VSS} w 0.3 l 0.13 ng 1 m 1}
        MPB  {model sg13_lv_pmos pins {PB PB VDDL VDD} w 1 l 2 ng 1 m 1}
        RB   {model rppd pins {PB VSS VSS} w 0.5 l 1500 b 0 m 1}
        MPT  {model sg13_lv_pmos pins {TL PB VDDL VDD} w 2 l 2 ng 1 m 1}
        MP1  {model sg13_lv_pmos pins {D1 X TL TL} w 4 l 1 ng 1 m 1}
        MP2  {model sg13_lv_pmos pins {D2 VCMI TL TL} w 4 l 1 ng 1 m 1}
        MN1  {model sg13_lv_nmos pins {D1 D1 VSS VSS} w 2 l 2 ng 1 m 1}
        MN2  {model sg13_lv_nmos pins {D2 D1 VSS VSS} w 2 l 2 ng 1 m 1}
        MN3  {model sg13_lv_nmos pins {VK2 D2 VSS VSS} w 16 l 2 ng 1 m 1}
        MP3  {model sg13_lv_pmos pins {VK2 PB VDDL VDD} w 8 l 2 ng 1 m 1}
        MND  {model sg13_lv_nmos pins {D2 PD VSS VSS} w 0.3 l 0.13 ng 1 m 1}
        MFR  {model sg13_lv_nmos pins {FR WAKEB VK2 VSS} w 1 l 0.13 ng 1 m 1}
        MFP  {model sg13_lv_nmos pins {FR WAKE VCMI VSS} w 0.3 l 0.13 ng 1 m 1}
        MFU  {model sg13_lv_nmos pins {X WAKE VK2 VSS} w 0.3 l 0.13 ng 1 m 1}
        MSAP {model sg13_lv_nmos pins {SP PH4 AP VSS} w 0.3 l 0.13 ng 1 m 1}
        MSAN {model sg13_lv_nmos pins {SN PH4 AN VSS} w 0.3 l 0.13 ng 1 m 1}
        MSXP {model sg13_lv_nmos pins {SXP PH4 X VSS} w 0.3 l 0.13 ng 1 m 1}
        MSXN {model sg13_lv_nmos pins {SXN PH4 X VSS} w 0.3 l 0.13 ng 1 m 1}
        MRAP {model sg13_lv_nmos pins {SP PH3 VSS VSS} w 0.3 l 0.13 ng 1 m 1}
        MRAN {model sg13_lv_nmos pins {SN PH3 VSS VSS} w 0.3 l 0.13 ng 1 m 1}
        MRXP {model sg13_lv_nmos pins {SXP PH3 VCMI VSS} w 0.3 l 0.13 ng 1 m 1}
        MRXN {model sg13_lv_nmos pins {SXN PH3 VCMI VSS} w 0.3 l 0.13 ng 1 m 1}
    }
}
