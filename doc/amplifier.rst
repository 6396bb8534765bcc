OSSA amplifier
==============

The amplifier ``ossa_amp`` of the OSSA charge amplifier is a fully
differential folded cascode with a PMOS input pair. The B node (VCMI) sits at
0.15 V, so the B switch is a single NMOS. Supply is 1.2 V +/-10 %.

Design
------

We keep the folded cascode. Its core devices are listed below (L in um, W is
the total width over all fingers).

================  ============  ==================  ===============================
Device            W / L         Node                Role
================  ============  ==================  ===============================
XMP1, XMP2        100 / 0.5     INP, INN to F1, F2  input pair, bulk tied to TAIL
XMP0              27 / 1        TAIL                tail source, mirrored from XMP7
XMN1, XMN2        24 / 2        F1, F2              folding sinks, gate NB1
XMN3, XMN4        8 / 1         OUTN, OUTP          NMOS cascodes, gate VCN
XMP3, XMP4        8 / 0.5       OUTN, OUTP          PMOS cascodes, gate VCP
XMP5, XMP6        6 / 1         X1, X2              loads, gate VCMFB
XR1               0.5 / 120     RS                  constant-gm resistor (rppd)
XMP14             20 / 0.5      VDDA                power-down header
================  ============  ==================  ===============================

The bias is a constant-gm loop (XMP7, XMN6 with XR1, XMP8, XMN5) with a
start-up branch (XMP13, XMN11, XMN12). VCN comes from a diode plus rppd
(XMN7, XR2), VCP from a long PMOS diode (XMP11), and VBREF from a replica of
the load (XMP12). The common mode is set by a switched-capacitor CMFB with
C1, C2 (7.5 x 7.5 um MIM) from the outputs to VCMFB and C3, C4 (5 x 5 um)
refreshed to VOCM and VBREF in Phi3 and placed across C1, C2 in Phi4.

The ports are those of every ``ossa_amp`` variant.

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

Results on the ``amp_ac`` testbench, schematic netlist, VOCM 0.55 V, VCMI
0.15 V, NMOS B switch 4/0.13 um:

=============================================  ======  =========  ========
Figure                                         tt      slow_cold  fast_hot
=============================================  ======  =========  ========
current (uA), limit 56 at tt, 78 at fast_hot   50.8    45.9       55.2
A0 at VOCM (dB)                                55.9    57.8       54.0
A0 at VOCM +/-0.16 V (dB)                      55.6    57.0       53.6
open-loop UGF, 1 pF load (MHz)                 44.3    52.4       40.6
hold-loop PM (deg)                             86.5    87.3       86.4
hold-loop crossover (MHz)                      11.3    13.2       10.3
conversion-loop PM (deg)                       93.8    93.5       94.7
conversion-loop crossover (MHz)                1.53    1.75       1.40
input capacitance at 10 kHz (fF)               1126    1182       1043
input capacitance at 10 MHz (fF)               371     364        387
=============================================  ======  =========  ========

Run: amp_ac, decks ``amp_ac_folded_tt.sp``, ``amp_ac_folded_slow_cold.sp``
and ``amp_ac_folded_fast_hot.sp``, schematic netlist, run of 2026-12-20.

Every row meets its limit at the three corners. Phase margins in this note
are wrapped into the range -180 to 180 degrees (see Open points).

Topology comparison
-------------------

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

* The start-up branch of the folded cascode does not switch off. XMN11
  (1/0.5 um) sits under the gate voltage of the L = 2 um diode XMN5, and its
  threshold is 60 mV higher at tt, so ST stays at 0.60 V (tt), 0.82 V
  (slow_cold) and 0.36 V (fast_hot). XMN12 then injects 0.22, 0.37 and
  0.06 uA into NB1 against 1.40, 1.08 and 1.74 uA in XMN6, and the bias is
  no longer constant-gm (operating points, decks ``op_folded_<corner>.sp``,
  run of 2026-12-20).
* With XMN11 changed to 8/2 um the start-up switches off. The current becomes
  32.3, 19.0 and 49.4 uA, the open-loop UGF 30.8, 24.6 and 37.2 MHz and the
  conversion crossover 1.06, 0.82 and 1.28 MHz at tt, slow_cold and fast_hot.
  The output-branch current at slow_cold drops from 6.2 uA to 0.8 uA. A0 and
  both margins still pass (decks ``amp_ac_folded_startfix_<corner>.sp`` and
  ``op_folded_startfix_<corner>.sp``, run of 2026-12-20). XR1 must be
  resized for gm at slow_cold once the start-up is fixed.
* Start-up from power-down was not simulated for either netlist. Our
  transient decks stopped on a time-step error at the TAIL node before the
  release of PD, so the 8/2 um pull-down is shown to switch off but not yet
  shown to let the bias start.
* The testbench takes the margin as 180 + cph(T). The continuous phase starts
  on whatever branch the 1 Hz point gives, so a margin can print 360 degrees
  low (-266.4 instead of 93.6 for the telescopic at tt when the deck has
  ``.option rshunt=1e12``). The margin should be wrapped before it is
  compared with a limit.
* The operating point of the testbench failed at slow_cold for the
  0.13 um folded variant and for the telescopic. The control block then goes
  on and prints an empty current next to valid-looking AC figures.
  ``.option rshunt=1e12`` cured every case we met.
* The SC-CMFB of the folded cascode will hold the output common mode 6 mV low
  at tt, 23 mV low at slow_cold and 14 mV high at fast_hot, because VBREF
  differs from the VCMFB level the loads need (operating points as above).
  The range figures above assume the outputs centred on VOCM.

Runs
----

All runs used ngspice 45 with the kit's PSP models, one thread per run, on
2026-12-20. The decks are kept outside the repository in ``/tmp/study``.
Each ``amp_ac`` deck is the ``amp_ac`` testbench with the corner's library
lines, temperature and supply in front.

==========  =======  ===  ====
Corner      MOS      RC   Conditions
==========  =======  ===  ====
tt          mos_tt   typ  27 C, 1.2 V
slow_cold   mos_ss   wcs  -40 C, 1.08 V
fast_hot    mos_ff   bcs  85 C, 1.32 V
==========  =======  ===  ====
