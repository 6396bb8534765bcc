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
CH (CHP, CHN)              10     500 fF        least recovery residue, 10 to 20 units
CC (CCP, CCN)              97     4.85 pF       CC at least 8 Cin at every corner
Ccomp (CKP, CKN)           18     900 fF        the sensor's 905 fF rest capacitance
C1 of the CMFB             2      100 fF        design
C2 of the CMFB             1      50 fF         design
=========================  =====  ============  ==========================================

The input capacitance in the CC rule and in the feedback factor is
Cgg + (1 + gm_in/gm_cas) Cgd of the input device, from the tables at each
corner (474 to 541 fF). The largest need is at fast_hot, where the unit is
smallest, so CC has 97 units and is 8.08 Cin there and 9.65 Cin at tt.

CH trades the recovery step against the settling in Phi2. The step
Ci/(Ci + C1 + CH) falls as CH grows, but the time constant grows with it, and
with 450 ns of settling the residue wins. The product is least at the lower
end of the plan's range at every corner, so LODICA takes 10 units. The
worst corner is slow_cold with 4 pF of parasitic (0.37 % at 10 units against
1.08 % at 20). CH also keeps the holding condition, CH at least ten times
CC/A0 (69 to 92 fF).

Ccomp cancels the sensor's common-mode charge when K steps by
VR C_rest/Ccomp, 0.603 V with the tt value. The MIM spread then leaves
VA,cm at -11.3 mV at slow_cold and +11.7 mV at fast_hot (nominal parasitic),
which the input common-mode loop must remove.

We connect C2 across C1 in Phi3, inside Phi1, and refresh it in Phi4, the
order that section IV B of the reference recommends, so C2 takes no part in
the recovery step (eq. 27 rather than eq. 26). The amplifier's pins PH4 and
PH4B (C2 across C1) are therefore driven by the clock generator's Phi3, and
PH3 and PH3B by Phi4. The top cell must wire them so.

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
the tt input capacitance of 502 fF. The amplifier has gm of 10 mS, so every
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
20     0.5    68.2    0.957  0.957  1      1    21.2     0.0278    0.694  0.781  1
20     2.21   77.3    1.04   1.04   1      1    32.5     0.232     0.897  0.76   1
20     4      82.5    1.05   1.05   1      1    41.8     0.433     0.978  0.77   1
30     0.5    40.4    0.922  0.922  1      1    2.08     0.000338  0.858  0.979  1
30     2.21   51.8    1.1    1.1    1      1    3.47     0.0325    1.14   0.927  1
30     4      59.9    1.13   1.13   1      1    5.22     0.169     1.25   0.864  1
40     0.5    17.6    0.895  0.895  1      1    0.212    1.12e-07  0.875  1      1
40     2.21   25.4    1.16   1.16   1      1    0.336    0.000123  1.22   1      1
40     4      32      1.23   1.23   1      1    0.466    0.00314   1.38   0.998  1
50     0.5    6.34    0.882  0.882  1      1    0.0213   4.18e-12  0.879  1      1
50     2.21   9.71    1.2    1.2    1      1    0.0341   1.78e-08  1.22   0.995  0.995
50     4      13      1.32   1.32   1      1    0.0469   1.37e-06  1.39   1      1
=====  =====  ======  =====  =====  =====  ===  =======  ========  =====  =====  =====

Held output, steps 1, 2 and 12:

=====  =====  ======  =====  =====  ===  ======  =====  =====  ===  =======  =====  =====  ===
A0/dB  Cp/pF  sim(1)  eq24   eq24c  own  sim(2)  eq24   eq24c  own  sim(12)  eq24   eq24c  own
=====  =====  ======  =====  =====  ===  ======  =====  =====  ===  =======  =====  =====  ===
20     0.5    85.3    0.801  0.833  1    73.5    0.675  0.723  1    29.7     0.756  0.812  1
20     2.21   89.5    0.92   0.886  1    80.6    0.861  0.804  1    40.3     0.883  0.783  1
20     4      91.9    0.957  0.915  1    84.9    0.924  0.85   1    48.9     0.947  0.785  1
30     0.5    56.5    0.693  0.747  1    32.9    0.522  0.595  1    5.1      0.941  0.988  1
30     2.21   64.8    0.897  0.822  1    42.9    0.818  0.696  1    6.5      1.06   0.952  1
30     4      70.7    0.967  0.864  1    50.7    0.943  0.76   1    8.27     1.14   0.899  1
40     0.5    26.3    0.633  0.703  1    7.56    0.474  0.557  1    1.2      0.978  1      1
40     2.21   33.2    0.906  0.787  1    11.6    0.838  0.65   1    1.32     1.06   1      1
40     4      39.2    1.02   0.835  1    15.9    1.05   0.716  1    1.45     1.12   0.999  1
50     0.5    9.68    0.608  0.685  1    1.21    0.531  0.606  1    0.337    0.992  1      1
50     2.21   12.9    0.92   0.773  1    1.94    0.874  0.662  1    0.349    1.02   1      1
50     4      16.1    1.08   0.824  1    2.84    1.16   0.714  1    0.362    1.05   1      1
=====  =====  ======  =====  =====  ===  ======  =====  =====  ===  =======  =====  =====  ===

Phase 2 with the amplifier of the tt tables (A0 641.6, gm 363.9 uS per
side), no output load in Phi2. The time constant comes from the residue at
the end of Phi2 for two phase lengths, 295 and 195 ns, against a settled
run. The simulated step is that exponential carried back to the start of
Phi2. The published eq. 34 uses sigma_d as above, and the side's form
replaces 1 + sigma_d by 1 + sigma_d/2.

=====  ========  =========  =========  ===========  =========  ==========  ============
Cp/pF  tau(sim)  tau(eq34)  tau(side)  tau(LODICA)  step(sim)  step(eq27)  step(LODICA)
=====  ========  =========  =========  ===========  =========  ==========  ============
0.5    42.4      27.1       14.2       43.7         21.9       20.0        19.2
2.21   64.7      58.5       29.9       69.7         24.3       20.0        19.5
4      85.1      91.2       46.3       96.7         27.4       20.0        19.6
=====  ========  =========  =========  ===========  =========  ==========  ============

What we read from the comparison, equation by equation:

* Eq. 8 and 9 (the first conversion) agree within 0.88 to 1.32 times, because
  sigma_d counts 2 (C_rest + Cp) where the side's own noise gain counts
  C_rest + Cp + Ccomp + CC in series with Cin, plus Ci. With the circuit's
  sigma the first step is exact.
* Eq. 14 drops the holding error, so it predicts a settled output at the
  ideal level. At step 12 it reads between 0.43 and 4e-12 of the simulated
  error. It holds only for the Phi2 output of the first step.
* Eq. 24 and 25 (with holding error) with the published sigma_d agree with
  the settled Phi2 output within 0.69 to 1.39 times. With the circuit's sigma
  they agree within 0.5 % from 40 dB up. At 20 and 30 dB they read 0.76 to
  0.98 times, because CH of 500 fF is then only 1 to 3.3 times CC/A0 and
  eq. 22 does not hold. The proc reports that case.
* The held output of eq. 24 (times A0/(1 + A0)) is wrong in the first
  steps, because it drops the charge left on B. With the circuit's sigma it
  reads 0.56 to 0.85 of the simulated error at step 2. With the published
  sigma_d the two faults partly cancel (0.47 to 1.16). From 40 dB up it is
  right within 0.1 % at step 12.
* LODICA's recursion agrees with every phase-2 and held output of the
  table within 0.5 %.
* Eq. 28: the feedback factor and the per-step gain carry k = CC/(CC + Cin)
  as Aeff does. The recursion with Cin on B matches the bench with the
  502 fF input, so the form is right. Eq. 28 at CC = 8 Cin gives 8/9 of A0
  (test ossa-eq28-1).
* Eq. 27 gives a step of 20.0 %, and the exponential tail of the simulation
  carried back gives 21.9 to 27.4 %. LODICA's step (Ci in series with C_A)
  is 19.2 to 19.6 %. The tail leaves out the fast part of the response, so
  the carried-back figure is an upper bound. Eq. 26 was not simulated,
  because the bench has no C2.
* Eq. 34 as printed gives 0.64 to 1.07 of the simulated time constant. The
  form with the side's feedback factor, 1 + sigma_d/2, gives a third to a
  half of it, because it leaves out Ccomp and CC in the A node's capacitance and C1 and
  Ci in the load. LODICA's tau = C_load/(beta k gm), with
  C_load = CH + C1 + Ci in series with C_A, reads 1.03 to 1.14 times the
  simulation. We keep the published form, the side's form and LODICA's form
  side by side (``bandwidth_eq34``, ``bandwidth_side``, ``corner_figures``).
* Eq. 35 (CMFB charge injection) was not simulated. With C2 nested in Phi3
  it does not apply. Without nesting it would take 7.7 % of the output
  (C2/(C1 + C2 + CH)).

Budget at three corners
-----------------------

``lodica budget ossa`` recomputes the plan's budget rows from the size
dictionaries and the tables of each corner (run of 2026-12-20, tables of
the same build). A0, gm and the input capacitance come from the tables at
the drain levels that the bias gives. The unit current and R2 come from an
ngspice run of the bias core with the sized R1 and R2. The phase-2 settling
time is 450 ns. The gain error total adds the holding error, the
finite-gain term, the recovery residue and VA,cm at the input loop's bound
of 2 mV. The active current adds the VREF current of the sensor
(2 C_rest VR fclk, 1.1 uA) and 9 uA for the references, the input loop and
the clocks at the plan's figures, since those cells are not built yet.

===============================================  ===============  ===============  ===============
Figure                                           tt               slow_cold        fast_hot
===============================================  ===============  ===============  ===============
A0 (dB)                                          56.1             56.9             54.4
input gm per side (uS)                           364              311              425
input capacitance (fF)                           502              474              541
CC over input capacitance                        9.65             11.23            8.08
feedback factor, nominal / 4 pF                  0.0294 / 0.0212  0.0321 / 0.0233  0.0265 / 0.0190
tau (ns), nominal / 4 pF                         70 / 97          82 / 113         60 / 83
recovery step (%)                                19.5             19.4             19.5
settling residue (%), nominal / 4 pF             0.156 / 0.95     0.407 / 1.87     0.053 / 0.45
recovery step times residue (%), nominal / 4 pF  0.030 / 0.187    0.079 / 0.365    0.010 / 0.089
holding error, eq. 22 (%)                        0.156            0.143            0.190
finite-gain term (%)                             0.008            0.006            0.014
VA,cm term at the loop's 2 mV (%)                0.33             0.33             0.33
VA,cm without the input loop (mV)                0.0              -11.3            11.7
gain error total, nominal (%)                    0.53             0.56             0.55
gain error total, 4 pF (%)                       0.69             0.85             0.63
parasitic shift, 0.5 to 4 pF (%)                 0.19             0.37             0.10
amplifier current (uA)                           47.5             29.5             70.4
active current with VREF and planned cells (uA)  57.5             39.6             80.5
===============================================  ===============  ===============  ===============

No row of the specification is missed by the recomputed budget: the gain
error stays under 2 % (0.85 % at worst), the parasitic shift under 1 %
(0.37 %) and the active current under 120 uA (80.5 uA). Against the plan's
own figures:

* CC is 4.85 pF, not 2.5 to 3 pF, because the input capacitance of the
  tables is 474 to 541 fF rather than 330 to 370 fF.
* The feedback factor at nominal parasitic is 0.027 to 0.032 and 0.019 to
  0.023 at 4 pF, against 0.031 and 0.022. The recovery step is 19.5 %, the
  top of the plan's 12 to 20 %, because CH sits at 500 fF.
* The residue at 4 pF is 0.45 to 1.87 %, inside the plan's 4 %.
* The amplifier draws 29.5 to 70.4 uA by the tables, against 26.9 to
  71.5 uA in the amp_ac runs.

A0 from the tables against the amp_ac bench on the extracted netlist (run of
2026-12-20): 56.1 against 56.6 dB at tt, 56.9 against 59.9 dB at slow_cold
and 54.4 against 54.1 dB at fast_hot. At slow_cold the tables give 0.71 of
the simulated A0, so the holding error that LODICA predicts there is 1.4
times the amplifier's. The tables' drain levels at slow_cold are the likely
cause. The predicted_error row will show it once the transfer bench exists.

Prediction of the held output
-----------------------------

``lodica predict ossa --corner NAME`` prints the terms above for one corner
and ``predicted_error_pct``. The VA,cm term and the A-to-output coupling are
inputs (``--va-cm``, ``--coupling``), zero by default. Zero VA,cm stands for
the integrating input loop, which is not built yet. Zero coupling is right
for a schematic. ``--cp`` sets the input parasitic (nominal 2.214 pF).

=========  ===================================
Corner     predicted_error_pct, nominal Cp
=========  ===================================
tt         0.194
slow_cold  0.229
fast_hot   0.214
=========  ===================================

At tt the behavioural testbench, run with the same A0, gm, input
capacitance and network, reads 0.176 % at step 12, so the prediction is
1.10 times the simulation (test predict-7, and the last line of
``benches/ossa_study.tcl``).

Open points
-----------

* The settled input capacitance that amp_ac measures at 10 kHz is 1.08 pF at
  tt on the schematic, 2.2 times the form that the CC rule uses (test
  ossa-cin-bench-2, a listed miss). With it, k falls from 0.91 to 0.82 and
  the noise gain rises by 9 %, so tau grows from 70 to 84 ns at tt. The
  recovery term then triples (0.030 to 0.095 %) and the predicted total
  rises from 0.194 to 0.260 %, 1.34 times. The transfer bench will show
  which input capacitance the prediction must use.
* The 0.2 pF output load is left out of Phi2, since it must follow the
  Phi3 strobe (design review S1). With it on the output in Phi2 the time
  constant at 4 pF and slow_cold would grow from 113 to 141 ns.
