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
dict set design network ch_units {10 20}

# CMFB, in units

dict set design cmfb c1 2
dict set design cmfb c2 1
dict set design cmfb switch {nmos 0.5 pmos 1 l 0.13}
