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
signoff/ossa.toml`` (``.ci/run`` on a clean clone of commit bf60a2c,
2026-12-21, CH and CC of the size dictionary, VOCM 0.55 V, VCMI 0.15 V,
NMOS B switch 4/0.13 um):

=============================================  ======  =========  ========
Figure                                         tt      slow_cold  fast_hot
=============================================  ======  =========  ========
current (uA), limit 56 at tt, 78 at fast_hot   46.4    27.0       71.7
A0 at VOCM (dB), limit 50                      56.6    59.9       54.0
A0 at VOCM +/-0.16 V (dB), limit 50            56.3    59.6       52.1
open-loop UGF, 1 pF load (MHz)                 33.6    28.2       39.7
hold-loop PM (deg), limit 60                   88.2    90.3       88.6
hold-loop crossover (MHz)                      4.12    3.47       4.86
conversion-loop PM (deg), limit 60             92.7    92.8       93.8
conversion-loop crossover (MHz)                1.24    0.99       1.45
input capacitance at 10 kHz (fF)               1141    1222       1046
input capacitance at 10 MHz (fF)               405     434        410
=============================================  ======  =========  ========

Both loops use CH of 0.5 pF, CC of 4.9 pF and Ci of 150 fF from the size
dictionary of that commit, with C_A of 4 pF in Phi2. An earlier run with CH
of 1 pF and CC of 2.75 pF gave hold-loop margins of 83.7 to 84.1 degrees at
7.7 to 10.7 MHz. LODICA has since taken CH down to 0.4 pF
(``doc/ossa_analysis.rst``) and ``benches/amp_ac.sp`` follows it; this
table has not been run again with it.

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

The folded cascode was chosen against a telescopic cascode. Every table from
here to the end of the input capacitance section is printed by ``make
study-amplifier`` (``benches/study/amplifier.tcl``), which writes each deck
from ``benches/amp_ac.sp`` and the schematic netlists into
``build/study/amplifier/`` and runs them at the corners of the kit (tt
mos_tt/typ at 27 C and 1.2 V, slow_cold mos_ss/wcs at -40 C and 1.08 V,
fast_hot mos_ff/bcs at 85 C and 1.32 V). The figures below come from the run
at commit 9d4a0fd on 2026-12-21 (a clean clone, ngspice 45, one thread a
run), with CH of 0.4 pF and CC of 4.9 pF in the loops of ``amp_ac``. The
folded cascode is the schematic of the size dictionary, so its
figures differ from the extracted ones above mainly in the UGF and the
crossovers, which the wiring capacitance lowers.

The first study, on 2026-12-20, ran on an earlier sizing of the folded
cascode (input pair 100/0.5 um, XR1 120 um, XMN3 8/1 um, CH 1 pF and CC
2.75 pF in the loops) from decks that were not kept. The figures below
replace its figures. Where the two differ by more than the rounding, this
note says so.

Telescopic rival
~~~~~~~~~~~~~~~~

The rival (``benches/study/ossa_amp_telescopic.spice``) is a telescopic
cascode with an NMOS input pair, B at 0.6 V and a transmission-gate B switch.
It has the same ports, the same SC-CMFB and the same constant-gm bias with
XR1 at 120/0.5 um. The start-up pull-down XMN11 (8/2 um) is gated by NB1.
The deck was drawn again from the device table of the first study, with the
tail and the loads in fingers of their mirror references (2 um and 1 um), so
that the ratios hold in weak inversion.

================  ==========  ========================================
Device            W / L       Role
================  ==========  ========================================
XMN1, XMN2        12 / 1      input pair
XMN0              76 / 2      tail, 38 units of XMN5, gate NB1
XMN3, XMN4        64 / 2      NMOS cascodes, gate VCN
XMP3, XMP4        16 / 0.5    PMOS cascodes, gate VCP
XMP5, XMP6        19 / 1      loads, 19 units of XMP12, gate VCMFB
XMN7              0.5 / 4     diode from VCN to TAIL, so VCN tracks the input Vgs
XMP11             0.5 / 12    VCP diode
XMN9, XMP12       2/2, 1/1    VBREF replica
================  ==========  ========================================

Every NMOS that sets the output resistance is cascoded. The tail was sized
to use the fast_hot current limit, because the bias current spreads 2.7 to 1
between fast_hot and slow_cold. A shorter XR1 would raise gm at slow_cold
but push fast_hot past 78 uA.

In the hold loop the TG's resistance depends strongly on the B level. At
slow_cold the NMOS half barely conducts and the PMOS half sets the
resistance. The 2/4 um TG measures 16.9 kOhm at 0.6 V and 48.5 kOhm at
0.55 V (slow_cold, 1 mV across the switch).

=======================  ==================  ===============
TG NMOS / PMOS W (um)    hold-loop PM (deg)  crossover (MHz)
=======================  ==================  ===============
0.5 / 1                  73.5                3.54
1 / 2                    82.5                3.73
2 / 4                    87.0                3.78
4 / 8                    89.3                3.79
2 / 4, B at 0.55 V       79.4                3.58
=======================  ==================  ===============

Run: ``make study-amplifier`` at commit 9d4a0fd, telescopic rival with VCMI
0.6 V, slow_cold, schematic netlist.

We keep the 2/4 um TG. With the loops of the size dictionary (CH 0.4 pF, CC
4.9 pF) the hold loop crosses over at about 3.8 MHz instead of 8.8 MHz, so
the TG costs less phase than in the first study. There the 2/4 um TG left
74.4 degrees at 0.6 V and 58.8 degrees at 0.55 V, which missed the 60
degree limit. Now every size meets the limit, but the smallest TG leaves 16
degrees less than the largest, and the 2/4 um TG loses 8 degrees when B
drops by 50 mV.

Side by side
~~~~~~~~~~~~

=================================  ======  ======  ======  ======  ======  ======
Figure                             folded                  telescopic
---------------------------------  ----------------------  ----------------------
corner                             tt      ss      ff      tt      ss      ff
=================================  ======  ======  ======  ======  ======  ======
current (uA)                       46.8    27.2    72.3    47.4    27.3    72.8
A0 at VOCM (dB)                    56.6    59.9    54.1    50.4    55.6    31.0
A0 at VOCM +/-0.16 V (dB)          56.4    59.6    52.2    27.9    45.3    16.1
open-loop UGF (MHz)                41.4    34.6    48.9    38.4    33.9    30.6
hold-loop PM (deg)                 89.5    90.6    89.9    89.9    87.0    111.9
hold-loop crossover (MHz)          4.69    3.82    5.55    4.37    3.78    2.75
conversion-loop PM (deg)           92.9    92.4    93.9    94.6    93.1    148.1
conversion-loop crossover (MHz)    1.66    1.33    1.96    1.69    1.44    0.65
input capacitance at 10 kHz (fF)   1084    1168    1004    198     189     210
input capacitance at 10 MHz (fF)   389     414     398     83      77      91
=================================  ======  ======  ======  ======  ======  ======

Run: ``make study-amplifier`` at commit 9d4a0fd, schematic netlists,
telescopic with the 2/4 um TG and VCMI 0.6 V. Both decks carry the
bench's ``.option rshunt=1e10``. The first study used 1 Tohm for the
telescopic, whose slow_cold operating point did not converge without it.

The two cells now draw the same current within 1.5 %. Against the first study
the telescopic reads 2 to 3 dB lower in A0 at tt and fast_hot, and its
margins are higher because the loops now carry CC of 4.9 pF. The folded
figures moved with its sizing (A0 0.1 to 2.1 dB higher, input capacitance
4 % lower at tt).

The telescopic fails on headroom, not on sizing. With B at 0.6 V the drain
of the NMOS input cannot go below B - Vth, and Vth is near 0.2 V at
fast_hot. The operating point at VOCM shows how much room is left for the
output.

===========================  =====  =====  =====
Figure                       tt     ss     ff
===========================  =====  =====  =====
TAIL node (V)                0.246  0.203  0.279
XMN1 Vds (V)                 0.184  0.144  0.212
XMN1 Vdsat (V)               0.146  0.107  0.186
XMN3 Vds (V)                 0.121  0.203  0.061
XMN3 Vdsat (V)               0.125  0.093  0.165
lowest saturated output (V)  0.517  0.403  0.630
===========================  =====  =====  =====

Run: ``make study-amplifier`` at commit 9d4a0fd, operating point of the
open-loop copy of the telescopic with its outputs at VOCM 0.55 V, schematic
netlist. The lowest saturated output is TAIL + Vdsat(XMN1) + Vdsat(XMN3).
Vdsat is the model's own output (PSP ``vdss``), and it lies within 1.3 times
of 2 ID/gm at tt (test study-vdsat-1).

The low edge of the range is 0.39 V, so the range is lost at every corner,
by 13 mV at slow_cold and by 0.24 V at fast_hot. At fast_hot and at tt the
cascode is in triode even at VOCM. The first study put the lowest saturated
output at 0.383 V at slow_cold, just inside the range. The redrawn rival
sits 16 to 20 mV higher on TAIL. Moving VOCM up does not rescue it, since
slow_cold then runs out of room on the PMOS side.

==========  ================  ================  ================
VOCM (V)    tt A0 / edge      ss A0 / edge      ff A0 / edge
==========  ================  ================  ================
0.55        50.4 / 27.9       55.6 / 45.3       31.0 / 16.1
0.60        53.1 / 34.8       55.7 / 53.5       38.1 / 22.9
0.65        53.1 / 40.5       55.7 / 49.0       46.1 / 29.4
0.70        52.2 / 43.1       55.4 / 42.7       47.9 / 33.9
==========  ================  ================  ================

Run: ``make study-amplifier`` at commit 9d4a0fd, telescopic with VCMI
0.6 V and VOCM changed, schematic netlist. All figures in dB.

Pick
~~~~

The numbers favour the folded cascode, and it stays the chosen design. It
holds A0 above 50 dB over the full +/-0.16 V range at every corner, and
both loops keep more than 29 degrees above the 60 degree limit, for the same
current. The
telescopic has a five times lower input capacitance, but with B at 0.6 V it
cannot reach the 0.39 V output at any corner, and none of the VOCM values
tried (0.55 V to 0.70 V) brings every corner above 50 dB. At fast_hot its
A0 stays under 48 dB even at VOCM. It also needs a TG at B whose resistance
at slow_cold depends on the B level, which the folded cascode avoids by
running B at 0.15 V.

Input-pair length
-----------------

A0 of the folded cascode against the length of XMP1 and XMP2, with W scaled
to keep W/L at 180 and 18 fingers.

=========  =========  ========  =========  ========  =================
L (um)     W (um)     tt (dB)   ss (dB)    ff (dB)   Cin 10 kHz, tt (fF)
=========  =========  ========  =========  ========  =================
0.5        90         56.6      59.9       54.1      1084
0.35       63         56.0      59.3       53.3      670
0.25       45         55.0      58.2       52.3      414
0.18       32.4       53.4      56.5       50.8      244
0.13       23.4       50.6      53.3       48.3      129
=========  =========  ========  =========  ========  =================

Run: ``make study-amplifier`` at commit 9d4a0fd, schematic netlist. Every
deck converged with the bench's own options. In the first study (W/L 200,
10 fingers) the slow_cold deck at 0.13 um needed 1 Tohm of rshunt.

No legal length brings A0 under 25 dB. The lowest value is 48.3 dB at
0.13 um and fast_hot, because the output resistance is set by the two
cascodes and the input pair only adds its own output conductance at the fold
node. A fault that needs A0 under 25 dB cannot be planted through the input
length.

Note that the input capacitance falls 8.4 times between 0.5 um and 0.13 um
while A0 drops by 6 dB at tt. At 0.25 um it is 414 fF for 1.6 dB less gain.
Noise and offset of the shorter pair were not part of this study.

Input capacitance
-----------------

The usual estimate of the input capacitance is Cgg + (1 + gm_in/gm_cas) Cgd,
with gm_in/gm_cas as the gain to the fold node. We took Cgg and Cgd of the
input device from the operating point (PSP [cgg] plus [cgsol] and [cgdol],
and [cgd] plus [cgdol]) and the gain from input to fold node from the same
AC run, on the conversion-loop copy of ``amp_ac``.

========================================  ======  ======  ======  ==========
Figure                                    folded                  telescopic
----------------------------------------  ----------------------  ----------
corner                                    tt      ss      ff      tt
========================================  ======  ======  ======  ==========
Cgg with overlaps (fF)                    255.0   237.5   274.2   79.6
Cgd with overlap (fF)                     35.3    34.3    37.0    6.8
gm_in / gm_cas                            5.26    7.27    4.72    0.73
estimate (fF)                             476     521     486     91
measured at 10 MHz (fF)                   389     414     398     83
measured at 10 kHz (fF)                   1084    1168    1004    198
fold-node gain at 10 MHz                  3.80    5.16    3.36    0.64
fold-node gain at 10 kHz                  23.7    27.6    19.9    17.5
Cgg + gain x Cgd, 10 MHz gain (fF)        389     415     398     84
Cgg + gain x Cgd, 10 kHz gain (fF)        1090    1183    1010    198
cascode gm/gds                            24.6    30.6    21.8    16.1
A0 over cascode gm/gds                    27.6    32.3    23.2    20.4
conversion feedback factor, estimate      0.0298  0.0293  0.0297  0.0347
conversion feedback factor, 10 kHz value  0.0244  0.0238  0.0250  0.0332
A0 x feedback factor, 10 kHz value        16.6    23.5    12.6    10.9
========================================  ======  ======  ======  ==========

Run: ``make study-amplifier`` at commit 9d4a0fd, schematic netlists. The
feedback factor is Ci / (Ci + C_A + CC in series with Cin) times
CC / (CC + Cin) with the bench's Ci of 150 fF, C_A of 4 pF and CC of
4.9 pF. It is computed from these capacitor values, not simulated.

We draw three conclusions.

* The Miller form Cgg + k Cgd with the measured fold-node gain k matches the
  testbench within 2 % at both frequencies. Cgd is almost all overlap, since
  the intrinsic [cgd] is near zero in saturation, so [cgd] alone would drop
  the Miller term.
* The gain gm_in/gm_cas only holds near crossover, where the output is held
  by the load capacitance. Even there the estimate reads 22 % high at tt,
  partly because (1 + k) counts Cgd twice once Cgg already contains it. The
  ratio is 5.3 at tt with the present cascode (XMN3 4/1 um), against 3.1 in
  the first study with XMN3 at 8/1 um.
* Near settling the fold node follows the output through the cascode. Its
  gain is of the order of A0 over gm/gds of XMN3 (27.6 at tt against 23.7
  measured). The input capacitance is then 1.08 pF, 2.3 times the estimate.

With the 10 kHz value the feedback factor of the conversion loop is 0.0244
at tt and 0.0238 at slow_cold. Both stay above the 0.022 assumed as the lower
end for the conversion loop, and the DC loop gain A0 beta is 16.6 at tt. In
the first study, with CC of 2.75 pF, the 10 kHz value gave 0.0215 at tt,
just under that end. The sizing should still use the settling figure.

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
  The transfer bench of the whole block prints the output common mode at
  its last STROBE fall (``out_cm_v``, ``doc/ossa.rst``).

Runs
----

The sign-off figures come from ``signoff run signoff/ossa.toml`` (``make
check``), which runs ``benches/amp_ac.sp`` and ``benches/amp_startup.sp`` on
the extracted netlist at each corner. The study's figures come from ``make
study-amplifier`` after ``make``, which writes every deck into
``build/study/amplifier/`` and prints the tables with the commit it ran at.
It runs two decks side by side unless ``JOBS`` says otherwise, and takes
about a minute with four. Each deck is ``amp_ac`` with the corner's library
lines, temperature and supply in front.
