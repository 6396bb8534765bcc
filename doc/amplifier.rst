OSSA amplifier
==============

The amplifier ``ossa_amp`` of the OSSA charge amplifier is a fully
differential folded cascode with a PMOS input pair. The B node (VCMI) sits at
0.15 V, so the B switch is a single NMOS. Supply is 1.2 V +/-10 %.

Design
------

The core devices are listed below (W is the total width over all fingers,
in um). LODICA writes every size into ``xschem/ossa_amp.sch`` from
``designs/ossa.tcl``. The input pair, both cascode pairs and the VCN replica
come from the tt gm/ID tables, the mirrors are whole multiples of one unit
finger, and R1 is found by an ngspice run of the bias core that gives the
1.7 uA unit current at tt.

================  ============  ==================  ===============================
Device            W / L         Node                Role
================  ============  ==================  ===============================
XMP1, XMP2        90 / 0.5      INP, INN to F1, F2  input pair, 18 fingers, bulk on TAIL
XMP0              27 / 1        TAIL                tail, 18 units of XMP7
XMN1, XMN2        24 / 2        F1, F2              folding sinks, 12 units of XMN5
XMN3, XMN4        4 / 1         OUTN, OUTP          NMOS cascodes, gate VCN
XMP3, XMP4        4 / 0.5       OUTN, OUTP          PMOS cascodes, gate VCP
XMP5, XMP6        6 / 1         X1, X2              loads, gate VCMFB, 6 units of XMP12
XR1               0.5 / 86      RS                  constant-gm resistor (rppd)
XMN7              1.5 / 1       VCN                 cascode replica, diode
XR2               0.5 / 194.5   RC                  rppd under XMN7, sets the F1 level
XMP14             20 / 0.5      VDDA                power-down header, gate PD
================  ============  ==================  ===============================

The bias is a constant-gm loop (XMP7, XMN6 with XR1, XMP8, XMN5). Its
start-up branch (XMP13, XMN11, XMN12) injects current into NB1 until VCN
rises, and XMN11, gated by VCN, then holds ST near VSS (6 to 8 mV in the
amp_startup runs). VCN is the gate of a replica of the NMOS cascode that sits
on XR2, which holds the fold node at 0.14 V (slow_cold), 0.18 V (tt) and
0.23 V (fast_hot) on the schematic operating point. VCP comes from
the long PMOS diode XMP11 and VBREF from XMP12, a replica of one load unit.
Every PMOS source except the start-up device is on VDDA, behind the header
XMP14, so PD cuts every path from VDD to VSS through an off PMOS of L 0.5 um
or more. PD also pulls NB1 and VCN to VSS. The common mode is set by a
switched-capacitor CMFB with C1, C2 (two 50 fF MIM units each) from the
outputs to VCMFB and C3, C4 (one unit each) refreshed to VOCM and VBREF while
PH3 is high and placed across C1, C2 while PH4 is high. The unit is the one
of the capacitor network (``doc/ossa_analysis.rst``).

==========================  ===========================================
Port                        Function
==========================  ===========================================
VDD, VSS                    supply
INP, INN                    inputs (B nodes)
OUTP, OUTN                  outputs
VOCM                        output common-mode reference
VCMFB                       CMFB control node, brought out for the AC testbench
PD                          power-down, active high
PH3, PH3B, PH4, PH4B        CMFB phases and their complements
==========================  ===========================================

Results on the extracted (rc) netlist, from ``amp_ac`` in ``signoff run
signoff/ossa.toml`` (run of 2026-12-20 with the CMFB capacitors in units and
CH and CC of the size dictionary, VOCM 0.55 V, VCMI 0.15 V, NMOS B switch
4/0.13 um):

=============================================  ======  =========  ========
Figure                                         tt      slow_cold  fast_hot
=============================================  ======  =========  ========
current (uA), limit 56 at tt, 78 at fast_hot   46.3    26.9       71.5
A0 at VOCM (dB), limit 50                      56.6    59.9       54.1
A0 at VOCM +/-0.16 V (dB), limit 50            56.4    59.7       52.2
open-loop UGF, 1 pF load (MHz)                 33.6    28.3       39.6
hold-loop PM (deg), limit 60                   88.2    90.3       88.6
hold-loop crossover (MHz)                      4.11    3.47       4.85
conversion-loop PM (deg), limit 60             92.7    92.7       93.8
conversion-loop crossover (MHz)                1.23    0.99       1.45
input capacitance at 10 kHz (fF)               1142    1225       1047
input capacitance at 10 MHz (fF)               404     432        410
=============================================  ======  =========  ========

Both loops use CH of 0.5 pF, CC of 4.9 pF and Ci of 150 fF from the size
dictionary, with C_A of 4 pF in Phi2. The earlier run with CH of 1 pF and CC
of 2.75 pF gave hold-loop margins of 83.7 to 84.1 degrees at 7.7 to
10.7 MHz.

Power-down and start-up on the extracted netlist (``amp_startup`` in the
same sign-off run):

=============================================  ======  =========  ========
Figure                                         tt      slow_cold  fast_hot
=============================================  ======  =========  ========
current with PD asserted (nA), limit 50        0.08    0.005      5.8
NB1 within 5 % after PD release (us), limit 2  0.22    0.19       0.19
=============================================  ======  =========  ========

The bias is a weak-inversion constant-gm loop, so its current is close to
PTAT (n UT ln 4 / R1) and spreads 2.7 times from slow_cold to fast_hot. The
input gm stays near 340 uS per side at slow_cold, because gm/ID rises in the
cold.

Topology comparison
-------------------

The comparison and the input-length sweep below were run on an earlier
sizing of the same folded cascode (input pair 100/0.5 um, XR1 120 um, XMN3
8/1 um, start-up pull-down gated by NB1), whose current was 50.8, 45.9 and
55.2 uA. The ranking does not depend on those sizes, and the figures are
kept as they were measured.

Telescopic rival
~~~~~~~~~~~~~~~~

The rival is a telescopic cascode with an NMOS input pair, B at 0.6 V and a
transmission-gate B switch. It has the same ports, the same SC-CMFB, the same
constant-gm bias (XR1 kept at 120/0.5 um) and a start-up branch whose
pull-down (XMN11, 8/2 um) matches the bias diode, so it switches off once
the bias runs (ST at 23 to 25 mV).

================  ==========  ========================================
Device            W / L       Role
================  ==========  ========================================
XMN1, XMN2        12 / 1      input pair
XMN0              76 / 2      tail, gate NB1
XMN3, XMN4        64 / 2      NMOS cascodes, gate VCN
XMP3, XMP4        16 / 0.5    PMOS cascodes, gate VCP
XMP5, XMP6        19 / 1      loads, gate VCMFB
XMN7              0.5 / 4     diode from VCN to TAIL, so VCN tracks the input Vgs
XMP11             0.5 / 12    VCP diode
XMN9, XMP12       2/2, 1/1    VBREF replica
================  ==========  ========================================

Every NMOS that sets the output resistance is cascoded. The tail mirror was
sized to use the fast_hot current limit, because the bias current of this
cell spreads 2.7 to 1 between fast_hot and slow_cold. A shorter XR1 would
raise gm at slow_cold but push fast_hot past 78 uA.

The TG was sized at slow_cold in the hold loop. Its on-resistance depends
strongly on the B level, because at slow_cold the NMOS half barely conducts
and the PMOS half sets the resistance. The 2/4 um TG measures 17.1 kOhm at
0.6 V and 48.7 kOhm at 0.55 V (ss, -40 C, 1.08 V, deck ``tg_ron.sp``, run of
2026-12-20).

=======================  ======================  ===================
TG NMOS / PMOS W (um)    hold-loop PM (deg)      crossover (MHz)
=======================  ======================  ===================
0.5 / 1                  50.4                    6.83
1 / 2                    64.1                    8.15
2 / 4                    74.4                    8.77
4 / 8                    80.7                    8.97
2 / 4, B at 0.55 V       58.8                    7.49
=======================  ======================  ===================

Run: amp_ac with the B switch replaced by a TG (L 0.13 um) and VCMI 0.6 V,
decks ``amp_ac_tg_<size>_slow_cold.sp`` (the 2/4 row is
``amp_ac_telescopic_slow_cold.sp``), slow_cold, schematic netlist, run of
2026-12-20.

We use the 2/4 um TG. It leaves 14 degrees of margin at slow_cold with B at
0.6 V, whereas the same TG at 0.55 V misses the 60 degree limit.

Side by side
~~~~~~~~~~~~

=========================================  =====  =====  =====  =====  =====  =====
Figure                                     folded               telescopic
-----------------------------------------  -------------------  -------------------
corner                                     tt     ss     ff     tt     ss     ff
=========================================  =====  =====  =====  =====  =====  =====
current (uA)                               50.8   45.9   55.2   47.8   27.5   73.4
A0 at VOCM (dB)                            55.9   57.8   54.0   52.3   55.4   34.1
A0 at VOCM +/-0.16 V (dB)                  55.6   57.0   53.6   30.7   52.3   17.7
open-loop UGF (MHz)                        44.3   52.4   40.6   38.9   33.3   34.2
hold-loop PM (deg)                         86.5   87.3   86.4   83.6   74.4   90.4
conversion-loop PM (deg)                   93.8   93.5   94.7   93.6   92.9   127.5
conversion-loop crossover (MHz)            1.53   1.75   1.40   1.55   1.29   1.03
input capacitance at 10 kHz (fF)           1126   1182   1043   182    175    197
input capacitance at 10 MHz (fF)           371    364    387    83     76     90
=========================================  =====  =====  =====  =====  =====  =====

Runs: amp_ac, decks ``amp_ac_folded_<corner>.sp`` and
``amp_ac_telescopic_<corner>.sp`` (TG 2/4 um, VCMI 0.6 V, VOCM 0.55 V),
schematic netlists, run of 2026-12-20. The telescopic decks carry
``.option rshunt=1e12`` because the operating point did not converge at
slow_cold without it. Where a deck converged both ways (tt and fast_hot of
an earlier telescopic netlist that differed only in XMN9, and the 0.13 um
folded variant at slow_cold) the figures agree to four digits.

The telescopic fails on headroom, not on sizing. With B at 0.6 V the drain of
the NMOS input cannot go below B - Vth, and Vth is near 0.2 V at fast_hot.
The operating points at VOCM show how much room is left for the output.

==========================================  =====  =====  =====
Telescopic, outputs at VOCM 0.55 V          tt     ss     ff
==========================================  =====  =====  =====
TAIL node (V)                               0.228  0.183  0.263
XMN1 Vds (V)                                0.171  0.130  0.209
XMN1 Vdsat (V)                              0.146  0.107  0.186
XMN3 Vds (V)                                0.151  0.236  0.078
XMN3 Vdsat (V)                              0.124  0.093  0.160
lowest saturated output (V)                 0.498  0.383  0.609
==========================================  =====  =====  =====

Run: operating point of the open-loop instance, decks
``op_telescopic_<corner>.sp``, schematic netlist, run of 2026-12-20. The
lowest saturated output is TAIL + Vdsat(XMN1) + Vdsat(XMN3).

The low edge of the range is 0.39 V, so the range is lost at tt and
fast_hot, and at fast_hot the cascode is in triode even at VOCM. Moving VOCM
up does not rescue it, since slow_cold then runs out of room on the PMOS
side.

==========  ================  ================  ================
VOCM (V)    tt A0 / edge      ss A0 / edge      ff A0 / edge
==========  ================  ================  ================
0.55        52.3 / 30.7       55.4 / 52.3       34.1 / 17.7
0.60        52.8 / 38.3       55.6 / 53.9       42.4 / 24.7
0.65        52.8 / 43.8       55.6 / 48.9       48.8 / 31.0
0.70        52.0 / 43.7       55.3 / 42.7       48.0 / 35.9
==========  ================  ================  ================

Run: amp_ac with the TG bench and VOCM changed, decks
``amp_ac_telescopic_vocm<value>_<corner>.sp``, schematic netlist, run of
2026-12-20. All figures in dB.

Pick
~~~~

The numbers favour the folded cascode, and it stays the chosen design. It
holds A0 above 50 dB over the full +/-0.16 V range at every corner with more
than 26 degrees of margin in both loops and about 23 uA of current headroom
at fast_hot. The telescopic has a five to six times lower input capacitance
and draws less at slow_cold, but with B at 0.6 V it cannot reach the 0.39 V
output at tt or fast_hot, and none of the VOCM values tried (0.55 V to 0.70
V) brings every corner above 50 dB. It also needs a TG at B whose resistance
at slow_cold eats into the hold-loop margin, which the folded cascode avoids
by running B at 0.15 V.

Input-pair length
-----------------

A0 of the folded cascode against the length of XMP1 and XMP2, with W scaled
to keep W/L at 200 and 10 fingers.

=========  =========  ========  =========  ========  =================
L (um)     W (um)     tt (dB)   ss (dB)    ff (dB)   Cin 10 kHz, tt (fF)
=========  =========  ========  =========  ========  =================
0.5        100        55.9      57.8       54.0      1126
0.35       70         55.3      57.2       53.3      699
0.25       50         54.4      56.3       52.4      435
0.18       36         52.9      54.7       50.9      259
0.13       26         50.2      51.9       48.4      140
=========  =========  ========  =========  ========  =================

Run: amp_ac, decks ``amp_ac_folded_L<length>_<corner>.sp``, schematic
netlist, run of 2026-12-20. The slow_cold deck at 0.13 um failed its first
operating point, and the figure is taken from
``amp_ac_folded_L0.13_rshunt_slow_cold.sp`` (with ``.option rshunt=1e12``),
which gives the same AC result.

No legal length brings A0 under 25 dB. The lowest value is 48.4 dB at
0.13 um and fast_hot, because the output resistance is set by the two
cascodes and the input pair only adds its own output conductance at the fold
node. A fault that needs A0 under 25 dB cannot be planted through the input
length.

Note that the input capacitance falls eight times between 0.5 um and
0.13 um while A0 drops by less than 6 dB. At 0.25 um it is 435 fF for
1.5 dB less gain. Noise and offset of the shorter pair were not part of this
study.

Input capacitance
-----------------

The usual estimate of the input capacitance is Cgg + (1 + gm_in/gm_cas) Cgd,
with gm_in/gm_cas as the gain to the fold node. We took Cgg and Cgd of the
input device from the operating point (PSP [cgg] plus [cgsol] and [cgdol],
and [cgd] plus [cgdol]) and the gain from input to fold node from the same
AC run.

===========================================  =====  =====  =====  ==========
Figure                                       folded               telescopic
-------------------------------------------  -------------------  ----------
corner                                       tt     ss     ff     tt
===========================================  =====  =====  =====  ==========
Cgg with overlaps (fF)                       277.6  279.0  280.8  79.5
Cgd with overlap (fF)                        39.6   38.8   40.9   6.4
gm_in / gm_cas                               3.08   2.77   3.55   0.72
estimate (fF)                                439    425    467    91
measured at 10 MHz (fF)                      371    364    387    83
measured at 10 kHz (fF)                      1126   1182   1043   182
fold-node gain at 10 MHz                     2.36   2.20   2.61   0.62
fold-node gain at 10 kHz                     21.6   23.5   18.8   16.1
Cgg + gain x Cgd, 10 MHz gain (fF)           371    364    388    83
Cgg + gain x Cgd, 10 kHz gain (fF)           1132   1189   1053   182
===========================================  =====  =====  =====  ==========

Run: amp_ac with extra prints of the conversion-loop instance, decks
``amp_ac_cin_folded_<corner>.sp`` and ``amp_ac_cin_telescopic_tt.sp``,
schematic netlist, run of 2026-12-20.

We draw three conclusions.

* The Miller form Cgg + k Cgd with the measured fold-node gain k matches the
  testbench within 1 % at both frequencies. Cgd is almost all overlap, since
  the intrinsic [cgd] is near zero in saturation, so [cgd] alone would drop
  the Miller term.
* The gain gm_in/gm_cas only holds near crossover, where the output is held
  by the load capacitance. Even there the estimate reads 18 % high at tt,
  partly because (1 + k) counts Cgd twice once Cgg already contains it.
* Near settling the fold node follows the output through the cascode. Its
  gain is of the order of A0 over gm/gds of XMN3 (626 / 25 = 25 at tt
  against 21.6 measured). The input capacitance is then 1.1 pF, 2.6 times
  the estimate.

With the conversion network of the testbench (Ci 150 fF, C_A 4 pF, CC
2.75 pF) the feedback factor is 0.0286 with the estimate at tt and 0.0215
with the 10 kHz value (0.0211 at slow_cold). That is just under the 0.022
assumed as the lower end for the conversion loop, and the DC loop gain
A0 beta at tt falls from 17.9 to 13.4. The sizing should use the settling
figure. These feedback factors are computed from the capacitor values, not
simulated.

Open points
-----------

* The start-up pull-down XMN11 of the earlier sizing (gate on NB1) did not
  switch off, so XMN12 kept injecting 0.06 to 0.37 uA into NB1. XMN11 is now
  gated by VCN, and ST settles at 6 to 8 mV at every corner (amp_startup).
* The testbench phase is now wrapped into -180 to 180 degrees before the
  margin is taken, and ``.option rshunt=1e12`` became part of the testbench,
  because the extracted netlist's operating point did not converge at tt and
  slow_cold without it. With 1 Tohm the slow_cold operating point still
  depended on the order in which Magic named the extracted net pieces: two
  of four extractions on 2026-12-21 fell back to the transient operating
  point, one of them for over 30 minutes. The testbench now uses 10 Gohm,
  and both failing extractions converge at once. At slow_cold they read A0
  59.86 dB where the runs that converged with 1 Tohm read 59.92 dB. At tt
  one of them reads 46.41 uA against 46.31 uA with 1 Tohm, because the
  shunts on the open-loop copy's nodes draw from its supply.
* The CI run of commit 3a8bd0e failed amp_range at fast_hot (swing_ok 0),
  although the same deck gave 1 here. With ``itl1=500`` the fast_hot deck
  reproduced it: the open-loop copy at VOCM +/-0.16 V settled at 4.16 and
  4.05 V with its CMFB node at 32 V, a solution that the unbounded servo
  allowed, and A0 read -3.6 dB. The servo output is now bounded to 0 to VDD
  by a tanh, and swing_ok also asks that the differential output of that
  copy lies within 20 mV of the set 0.32 V, so a wrong operating point fails
  the row instead of measuring it. With the bound, the fast_hot deck gives
  52.16 dB whether ``itl1`` is left alone or set to 200 or 500.
* The SC-CMFB of the earlier sizing held the output common mode 6 mV low at
  tt, 23 mV low at slow_cold and 14 mV high at fast_hot, because VBREF differs
  from the VCMFB level the loads need. It was not measured again for the
  final sizing, and the range figures assume the outputs centred on VOCM.
  The transfer bench of the whole block will show it.

Runs
----

All runs used ngspice 45 with the kit's PSP models, one thread per run, on
2026-12-20. The decks were written outside the repository and are not
committed, so these runs cannot be repeated from it yet; making the study
repeatable is an open issue.
Each ``amp_ac`` deck is the ``amp_ac`` testbench with the corner's library
lines, temperature and supply in front.

==========  =======  ===  ====
Corner      MOS      RC   Conditions
==========  =======  ===  ====
tt          mos_tt   typ  27 C, 1.2 V
slow_cold   mos_ss   wcs  -40 C, 1.08 V
fast_hot    mos_ff   bcs  85 C, 1.32 V
==========  =======  ===  ====
