OSSA analysis and the capacitor network
=======================================

The converter's capacitors are whole numbers of one cap_cmim unit, a
5.72 x 5.72 um square. With the model's area term (1.5 fF/um2 at cap_typ,
times 1.1 at wcs and 0.9 at bcs), its sidewall term (40 aF/um of perimeter)
and its temperature coefficients, the unit is 49.99 fF at tt, 54.89 fF at
slow_cold and 45.09 fF at fast_hot. LODICA sizes the network from
``designs/ossa.tcl``, the locked specification table and the amplifier's
gm/ID tables, and writes it to ``build/lodica/ossa.sizes`` beside the
amplifier's ``ossa_amp.sizes``.

=========================  =====  ============  ==========================================
Capacitor (per side)       Units  Value at tt   Chosen by
=========================  =====  ============  ==========================================
Ci (CIP, CIN)              3      150 fF        ci_nom of the specification
CH (CHP, CHN)              8      400 fF        largest count within the recovery budget
CC (CCP, CCN)              98     4.90 pF       CC at least 8 Cin at every corner
Ccomp (CKP, CKN)           27     1.35 pF       VK2 inside 0.12 to 0.28 V at every corner
C1 of the CMFB             2      100 fF        design
C2 of the CMFB             1      50 fF         design
=========================  =====  ============  ==========================================

The input capacitance in the CC rule and in the feedback factor is
Cgg + (1 + gm_in/gm_cas) Cgd of the input device, from the tables at each
corner (548 to 622 fF). The largest need is at fast_hot, where the unit is
smallest, so CC has 98 units and is 8.01 Cin there and 8.94 Cin at tt.

CH trades the recovery step against the settling in Phi2. The step
Ci/(Ci + C1 + CH) falls as CH grows, but the time constant grows with it, and
with 450 ns of settling the residue wins, so the worst recovery error (slow_cold
with 4 pF of parasitic) rises with CH over the whole scan of 6 to 20 units:
0.21 % at 6, 0.38 % at 8, 0.47 % at 9 and 0.57 % at 10 units. LODICA takes
the largest count whose worst recovery error stays within the budget of
0.4 % (review T2), since a larger CH gives the hold loop a larger feedback
factor CH/(CH + CC + Cin). That is 8 units. CH also keeps the holding
condition, CH at least ten times CC/A0 (48 to 82 fF). The input current
stays where the amplifier's sizing put it: at fast_hot the amplifier draws
71.7 uA against its 78 uA row, and 9 % more gm would need about 9 % more
current there. CC stays at the CC rule.

Ccomp cancels the sensor's common-mode charge when K steps from VREF down to
VK2 = VREF - VR C_rest/Ccomp. The input common-mode loop sets VK2, so the
MIM spread no longer matters for VA,cm as long as VK2 stays inside the
loop's range. LODICA takes the count whose VK2 over the cap corners sits
nearest the middle of 0.12 to 0.28 V: 27 units, VK2 of 0.154 V at fast_hot,
0.198 V at tt and 0.234 V at slow_cold (``lodica::size::ccomp_units``).
Without the loop, K stepped for the tt value leaves VA,cm at -10.0 mV at
slow_cold and +10.7 mV at fast_hot (nominal parasitic).

We connect C2 across C1 in Phi3, inside Phi1, and refresh it in Phi4, the
order that section IV B of the reference recommends, so C2 takes no part in
the recovery step (eq. 27 rather than eq. 26). The amplifier's pins PH4 and
PH4B (C2 across C1) are therefore driven by the clock generator's Phi3, and
PH3 and PH3B by Phi4, as the top cell ``ossa`` wires them (``doc/ossa.rst``).

The circuit's own recursion
---------------------------

Charge balance at A and B of one side, with an inverting amplifier of gain
A0 and input capacitance Cin, gives the recursion that LODICA uses
(``lodica::ossa::steps``):

* Phi2: Vo2(n) = (Videal + g Vh(n-1)) / (1 + g), with
  g = 1/(beta k A0), 1/beta = (Ci + C_A)/Ci the noise gain of the side,
  C_A = C_rest + Cp + Ccomp + CC Cin/(CC + Cin) and k = CC/(CC + Cin).
* Phi1: Vh(n) (CH + (CC + Cin + CH)/A0) = CH Vo2(n) + (CC + Cin)/A0 Vh(n-1),
  which is eq. 18 with Cin on B and the A level that Phi2 left. With Cin = 0
  and Vh(n-1) = Vo2(n) - dVo it is eq. 19.

With CH much larger than CC/A0 and Cin = 0 this is eq. 24 exactly, with the
noise gain in place of sigma_d (test ossa-steps-1). The published eq. 24
takes the held output as A0/(1 + A0) of Vo2 at every step, which drops the
term in Vh(n-1). That term is the charge that the previous hold phase left
on B, and it slows the first steps without moving the settled value.

Behavioural testbench
---------------------

``benches/ossa_behav.sp`` is a fully differential OSSA converter of ideal
bench elements: the sensor (C_rest +/- dC from PM to A), Cp and Ccomp (to K)
on each A, CC, Ci with its reset switches, CH switched between B and VCMI,
C1 and a 200 fF load on each output, and a transconductor of gm/2 per side
with A0/gm to VOCM. K steps by VR C_rest/Ccomp, so VA,cm is zero. The
switches are ideal (100 ohm). ``lodica::ossa::simulate`` runs it with any
parameter changed and reads the Phi2 and held outputs of every step. A run
of 12 steps takes about 0.2 s.

The tables below were printed by ``benches/ossa_study.tcl`` (run of
2026-12-20 on the build of that day). The bench uses the network above and
the tt input capacitance of 548 fF. The amplifier has gm of 10 mS, so every
step settles, and A0 of 20, 30, 40 and 50 dB. Each figure is the gain error
1 - Vo/Videal in %, or the model's gain error over the simulated one. The
models are eq. 14, eq. 24 with sigma_d = 2 (C_rest + Cp)/Ci as the reference
lumps it (eq24), eq. 24 with the circuit's sigma = 1/(beta k) (eq24c), and
LODICA's recursion (own). Held outputs from eq. 24 are taken as A0/(1 + A0)
of the Phi2 output (eq. 22).

Phase-2 output, steps 1 and 12:

=====  =====  ======  =====  =====  =====  ===  =======  ========  =====  =====  =====
A0/dB  Cp/pF  sim(1)  eq14   eq24   eq24c  own  sim(12)  eq14      eq24   eq24c  own
=====  =====  ======  =====  =====  =====  ===  =======  ========  =====  =====  =====
20     0.5    68.6    0.95   0.95   1      1    21.8     0.0271    0.676  0.775  1
20     2.21   77.6    1.04   1.04   1      1    33.1     0.228     0.882  0.757  1
20     4      82.7    1.05   1.05   1      1    42.4     0.428     0.965  0.768  1
30     0.5    40.9    0.91   0.91   1      1    2.13     0.000331  0.84   0.977  1
30     2.21   52.2    1.09   1.09   1      1    3.54     0.0319    1.11   0.922  1
30     4      60.2    1.12   1.12   1      1    5.33     0.165     1.22   0.858  1
40     0.5    17.9    0.88   0.88   1      1    0.216    1.1e-07   0.857  1      1
40     2.21   25.7    1.14   1.14   1      1    0.341    0.000121  1.2    1      1
40     4      32.3    1.22   1.22   1      1    0.472    0.0031    1.37   0.998  1
50     0.5    6.46    0.865  0.865  1      1    0.0219   4.06e-12  0.854  0.996  0.996
50     2.21   9.85    1.18   1.18   1      1    0.0344   1.77e-08  1.21   1      1
50     4      13.1    1.31   1.31   1      1    0.0475   1.35e-06  1.37   1      1
=====  =====  ======  =====  =====  =====  ===  =======  ========  =====  =====  =====

Held output, steps 1, 2 and 12:

=====  =====  ======  =====  =====  ===  ======  =====  =====  ===  =======  =====  =====  ===
A0/dB  Cp/pF  sim(1)  eq24   eq24c  own  sim(2)  eq24   eq24c  own  sim(12)  eq24   eq24c  own
=====  =====  ======  =====  =====  ===  ======  =====  =====  ===  =======  =====  =====  ===
20     0.5    85.7    0.798  0.834  1    74      0.67   0.725  1    30.3     0.742  0.806  1
20     2.21   89.7    0.918  0.887  1    81      0.857  0.805  1    40.9     0.87   0.779  1
20     4      92.1    0.955  0.915  1    85.2    0.921  0.85   1    49.4     0.936  0.783  1
30     0.5    57      0.686  0.748  1    33.5    0.513  0.596  1    5.14     0.932  0.987  1
30     2.21   65.3    0.89   0.822  1    43.4    0.808  0.697  1    6.57     1.05   0.948  1
30     4      71.1    0.963  0.864  1    51.2    0.933  0.76   1    8.39     1.12   0.894  1
40     0.5    26.7    0.623  0.703  1    7.76    0.462  0.556  1    1.2      0.975  1      1
40     2.21   33.6    0.895  0.787  1    11.9    0.82   0.649  1    1.33     1.05   1      1
40     4      39.5    1.02   0.835  1    16.2    1.03   0.715  1    1.46     1.12   0.999  1
50     0.5    9.85    0.598  0.686  1    1.25    0.517  0.603  1    0.337    0.991  1      1
50     2.21   13.1    0.907  0.773  1    1.99    0.853  0.66   1    0.35     1.02   1      1
50     4      16.3    1.07   0.823  1    2.91    1.13   0.712  1    0.363    1.05   1      1
=====  =====  ======  =====  =====  ===  ======  =====  =====  ===  =======  =====  =====  ===

Phase 2 with the amplifier of the tt tables (A0 736, gm 363.5 uS per
side), no output load in Phi2. The time constant comes from the residue at
the end of Phi2 for two phase lengths, 295 and 195 ns, against a settled
run. The simulated step is that exponential carried back to the start of
Phi2. The published eq. 34 uses sigma_d as above, and the side's form
replaces 1 + sigma_d by 1 + sigma_d/2.

=====  ========  =========  =========  ===========  =========  ==========  ============
Cp/pF  tau(sim)  tau(eq34)  tau(side)  tau(LODICA)  step(sim)  step(eq27)  step(LODICA)
=====  ========  =========  =========  ===========  =========  ==========  ============
0.5    43.5      27.1       14.3       44.6         21.9       20.0        19.2
2.21   66.1      58.6       30.0       70.8         24.3       20.0        19.5
4      86.7      91.3       46.3       98.1         27.5       20.0        19.6
=====  ========  =========  =========  ===========  =========  ==========  ============

What we read from the comparison, equation by equation:

* Eq. 8 and 9 (the first conversion) agree within 0.87 to 1.31 times, because
  sigma_d counts 2 (C_rest + Cp) where the side's own noise gain counts
  C_rest + Cp + Ccomp + CC in series with Cin, plus Ci. With the circuit's
  sigma the first step is exact.
* Eq. 14 drops the holding error, so it predicts a settled output at the
  ideal level. At step 12 it reads between 0.43 and 4e-12 of the simulated
  error. It holds only for the Phi2 output of the first step.
* Eq. 24 and 25 (with holding error) with the published sigma_d agree with
  the settled Phi2 output within 0.68 to 1.37 times. With the circuit's sigma
  they agree within 0.5 % from 40 dB up. At 20 and 30 dB they read 0.76 to
  0.98 times, because CH of 500 fF is then only 1 to 3.2 times CC/A0 and
  eq. 22 does not hold. The proc reports that case.
* The held output of eq. 24 (times A0/(1 + A0)) is wrong in the first
  steps, because it drops the charge left on B. With the circuit's sigma it
  reads 0.56 to 0.85 of the simulated error at step 2. With the published
  sigma_d the two faults partly cancel (0.46 to 1.13). From 40 dB up it is
  right within 0.1 % at step 12.
* LODICA's recursion agrees with every phase-2 and held output of the
  table within 0.5 %.
* Eq. 28: the feedback factor and the per-step gain carry k = CC/(CC + Cin)
  as Aeff does. The recursion with Cin on B matches the bench with the
  548 fF input, so the form is right. Eq. 28 at CC = 8 Cin gives 8/9 of A0
  (test ossa-eq28-1).
* Eq. 27 gives a step of 20.0 %, and the exponential tail of the simulation
  carried back gives 21.9 to 27.5 %. LODICA's step (Ci in series with C_A)
  is 19.2 to 19.6 %. The tail leaves out the fast part of the response, so
  the carried-back figure is an upper bound. Eq. 26 was not simulated,
  because the bench has no C2.
* Eq. 34 as printed gives 0.62 to 1.05 of the simulated time constant. The
  form with the side's feedback factor, 1 + sigma_d/2, gives a third to a
  half of it, because it leaves out Ccomp and CC in the A node's capacitance and C1 and
  Ci in the load. LODICA's tau = C_load/(beta k gm), with
  C_load = CH + C1 + Ci in series with C_A, reads 1.03 to 1.13 times the
  simulation. We keep the published form, the side's form and LODICA's form
  side by side (``bandwidth_eq34``, ``bandwidth_side``, ``corner_figures``).
* Eq. 35 (CMFB charge injection) was not simulated. With C2 nested in Phi3
  it does not apply. Without nesting it would take 7.7 % of the output
  (C2/(C1 + C2 + CH)).

Budget at three corners
-----------------------

``lodica budget ossa`` recomputes the plan's budget rows from the size
dictionaries and the tables of each corner (run of 2026-12-21, CH of 8 and
Ccomp of 27 units, tables of the same build). A0, gm and the input
capacitance come from the tables at the drain levels that the bias gives.
The unit current and R2 come from an ngspice run of the bias core with the
sized R1 and R2. The phase-2 settling time is 450 ns. The gain error total
adds the holding error, the finite-gain term, the recovery residue and VA,cm
at the input loop's bound of 2 mV. The active current adds the VREF current
of the sensor (2 C_rest VR fclk, 1.1 uA) and 9 uA for the references, the
input loop and the clocks at the plan's figures; the transfer bench measures
the whole block (``doc/ossa.rst``).

===============================================  ===============  ===============  ===============
Figure                                           tt               slow_cold        fast_hot
===============================================  ===============  ===============  ===============
A0 (dB)                                          57.3             61.0             54.6
input gm per side (uS)                           364              311              425
input capacitance (fF)                           548              622              552
CC over input capacitance                        8.94             8.64             8.01
feedback factor, nominal / 4 pF                  0.0264 / 0.0196  0.0277 / 0.0208  0.0242 / 0.0178
tau (ns), nominal / 4 pF                         67 / 91          82 / 110         57 / 77
recovery step (%)                                22.6             22.5             22.6
settling residue (%), nominal / 4 pF             0.125 / 0.71     0.421 / 1.68     0.035 / 0.29
recovery step times residue (%), nominal / 4 pF  0.028 / 0.161    0.095 / 0.380    0.008 / 0.066
holding error, eq. 22 (%)                        0.136            0.089            0.185
finite-gain term (%)                             0.007            0.003            0.014
VA,cm term at the loop's 2 mV (%)                0.33             0.33             0.33
VA,cm without the input loop (mV)                0.0              -10.0            10.7
gain error total, nominal (%)                    0.50             0.52             0.54
gain error total, 4 pF (%)                       0.64             0.81             0.60
parasitic shift, 0.5 to 4 pF (%)                 0.17             0.38             0.08
amplifier current (uA)                           44.7             25.9             69.3
active current with VREF and planned cells (uA)  54.8             36.0             79.4
===============================================  ===============  ===============  ===============

No row of the specification is missed by the recomputed budget: the gain
error stays under 2 % (0.81 % at worst), the parasitic shift under 1 %
(0.38 %) and the active current under 120 uA (79.4 uA). Against the plan's
own figures:

* CC is 4.90 pF, not 2.5 to 3 pF, because the input capacitance of the
  tables is 548 to 622 fF rather than 330 to 370 fF.
* The feedback factor at nominal parasitic is 0.024 to 0.028 and 0.018 to
  0.021 at 4 pF, against 0.031 and 0.022, because Ccomp of 1.35 pF adds to
  C_A. The recovery step is 22.5 %, above the plan's 12 to 20 %, because CH
  sits at 400 fF.
* The recovery error at slow_cold and 4 pF is 0.38 %, within the 0.4 % of
  review T2.

The operating point of the tables against the amplifier (amp_ac runs of
2026-12-20, the schematic with ngspice directly and the extracted netlist
in ``signoff run signoff/ossa.toml``):

=================================================  ======  =========  ========
Figure                                             tt      slow_cold  fast_hot
=================================================  ======  =========  ========
A0 by the tables (dB)                              57.3    61.0       54.6
A0, amp_ac on the schematic (dB)                   56.6    59.9       54.1
A0, amp_ac on the extracted netlist (dB)           56.6    59.9       54.1
current by the tables (uA)                         44.7    25.9       69.3
current, amp_ac on the extracted netlist (uA)      46.3    26.9       71.5
phase-2 crossover by LODICA (MHz)                  1.69    1.44       1.92
phase-2 crossover, amp_ac on the schematic (MHz)   1.50    1.20       1.76
phase-2 crossover, amp_ac extracted (MHz)          1.23    0.99       1.45
=================================================  ======  =========  ========

The crossover rows use amp_ac's own loads (C_A of 4 pF, 0.2 pF on each
output, C2 across C1), through ``lodica::size::convert_crossover``.

* A0 by the tables reads 0.5 to 1.1 dB high (1.06 to 1.13 times), so the
  holding error that LODICA predicts is that much low. The cascode current
  is the difference of the sink and input currents, and it sets the fold
  level and the cascode's gm. LODICA takes the sinks as mirrors of the MN5
  diode at the fold level, which gives the fold at 0.181 and 0.141 V against
  0.181 and 0.139 V in the schematic at tt and slow_cold. With the sinks at
  their nominal 12 units, as a first version did, A0 read 3 dB low at
  slow_cold.
* The phase-2 crossover by LODICA is 1.09 to 1.20 times the schematic's
  (test ossa-crossover-1 at tt) and 1.32 to 1.45 times the extracted
  netlist's.
  The residue of the recovery step grows by the same factor in the exponent,
  so the extracted parasitics at B and at the outputs must reach the
  prediction (design review S2).

Prediction of the held output
-----------------------------

``lodica predict ossa --corner NAME`` prints the terms above for one corner
and ``predicted_error_pct``. The VA,cm term and the A-to-output coupling are
inputs (``--va-cm``, ``--coupling``), zero by default. The transfer bench's
post script passes in VA,cm from LODICA's model of the input common-mode loop
(``lodica::top::loop_model``, ``doc/ossa.rst``). Zero coupling is right for a
schematic. ``--cp`` sets the input parasitic (nominal 2.214 pF). The table
below is with VA,cm and the coupling at zero.

=========  ===================================
Corner     predicted_error_pct, nominal Cp
=========  ===================================
tt         0.176
slow_cold  0.196
fast_hot   0.209
=========  ===================================

At tt the behavioural testbench, run with the same A0, gm, input
capacitance and network, reads 0.156 % at step 12, so the prediction is
1.13 times the simulation (test predict-7, and the last line of
``benches/ossa_study.tcl``).

Open points
-----------

* The settled input capacitance that amp_ac measures at 10 kHz is 1.08 pF at
  tt on the schematic, twice the form that the CC rule uses (test
  ossa-cin-bench-2, a listed miss), and at 10 MHz it is 389 fF, 0.71 of the
  form (ossa-cin-bench-1, a listed miss). With the settled figure, k falls
  from 0.90 to 0.82 and the noise gain rises by 8 %, so tau grows from 71 to
  84 ns at tt. The recovery term then nearly triples (0.034 to 0.094 %) and
  the predicted total rises from 0.176 to 0.237 %, 1.35 times. The transfer
  bench will show which input capacitance the prediction must use.
* The 0.2 pF output load is left out of Phi2, since it must follow the
  Phi3 strobe (design review S1). With it on the output in Phi2 the time
  constant at 4 pF and slow_cold would grow from 118 to 147 ns.
* The review of the network (``doc/design_review.rst``, rows N1 to N7) asks
  that Phi3 end about 180 ns before Phi1, because the hold loop (tau 35 ns at
  slow_cold) must settle the charge that C2's switches inject, and it puts
  the recovery residue at slow_cold and 4 pF at 0.63 % against LODICA's
  0.44 % with the CH of 10 units of that review. LODICA now takes 8 units
  and gives 0.38 %. The pcrr bench, which steps the parasitic, is not built
  yet.
