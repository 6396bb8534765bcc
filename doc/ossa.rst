OSSA converter
==============

``ossa`` is the fully differential OSSA capacitance-to-voltage converter: the
amplifier ``ossa_amp``, the clock generator ``ossa_clkgen``, the switch
network ``ossa_switches``, the references ``ossa_references``, the input
common-mode loop with the PM and K drivers ``ossa_loop``, and the capacitor
network as cap_cmim instances of the size dictionary. LODICA writes every
size from ``designs/ossa.tcl`` (``make``, through ``lodica size ossa`` and
``lodica schematic ossa``). The committed schematics of the new cells, the top
cell and the symbols of every sub-cell are drawn by ``lodica top draw``
(``make draw-top``) from ``lodica/top.tcl``; ``[[rebuilt]]`` holds them to
what LODICA writes in the build. The top cell has no layout yet, so sign-off
judges it on its schematic netlist.

Each side has its stator A (INP or INN) with the sensor from PM, Ccomp to the
common plate K, CC to the amplifier input B, Ci from A to a plate that goes to
the output in Phi2 and to VOCM in Phi1, and CH from the output to a plate
that goes to B in Phi1 and to VCMI in Phi2. INP's side feeds the amplifier's
INP and holds OUTN, so a larger capacitance at INP gives a positive
OUTP - OUTN.

Ports
-----

==========  =========  ==============================================================
Port        Direction  Function
==========  =========  ==============================================================
VDD, VSS    supply     1.2 V +/-10 %
VREF        input      excitation reference, 0.6 V; drives PM and K
CLK         input      1 MHz, 50 % duty; Phi1 (hold) follows CLK low, Phi2 CLK high
PD          input      power-down, active high. Hold PD high while VDD ramps; the
                       wake counter is cleared only when PD is released.
INP, INN    analog     sensor stators (nodes A)
PM          output     proof-mass drive: VSS in Phi1, VREF in Phi2, VSS in power-down
OUTP, OUTN  output     held differential output, valid at the falling edge of STROBE
STROBE      output     high inside Phi1 once the output is valid; low in power-down,
                       during the wake count and for the first four conversions
==========  =========  ==============================================================

A switched load on OUTP and OUTN (a sampling ADC) may be connected only while
STROBE is high, and up to 0.2 pF per output. A fixed load of up to 0.2 pF per
output may stay on in every phase. With these loads the gain_error row fails
at slow_cold on the extracted cells.

Phases
------

=======  ===================  ====================  =================  ============  ======================
Phase    A                    Ci output plate       CH bottom plate    PM            K
=======  ===================  ====================  =================  ============  ======================
Phi1     reset to VSS         VOCM                  B                  VSS           VREF
Phi2     floating             output                VCMI               VREF          VK2
wake     reset to VSS         VOCM                  B                  VSS           VREF
PD       VSS                  VSS                   VSS                VSS           VSS
=======  ===================  ====================  =================  ============  ======================

Phi3 lies inside Phi1: the amplifier's C2 is placed across C1 and the loop's
sampling capacitors are reset. Phi4 lies inside Phi2: the amplifier's C2 is
refreshed and the loop samples A.

During the wake count the clock generator holds Phi1, Phi3 and Phi4 run, and
the outputs are held at VOCM, so the CMFB capacitors reach their working
charge. PM falls inside Phi1 after A is reset and before Phi3 rises, and K
returns to VREF on the same edge.

Cells
-----

Switch network
~~~~~~~~~~~~~~

``lodica::switches`` sizes each switch at slow_cold from the capacitance it
drives and the time constant it must reach (designs/ossa.tcl, section
SWITCHES). It measures the on-resistance per um of each type at its level in
an ngspice run, sizes the width, then runs each sized switch at its own width
and widens it while it is still slower than its time constant (narrow
devices are slower than the per-um figure says). It also reports the channel
charge that each switch leaves on its node when it opens; no switch exceeds
the 2 mV budget (the largest step is 0.16 mV at slow_cold, on the PD clamps).

==========  ====  ========  ======================  ===========  ==========================
Switch      Type  Level     Drives                  tau (ns)     Width (um), NMOS / PMOS
==========  ====  ========  ======================  ===========  ==========================
a_reset     n     0 V       A, 11.9 pF at 4 pF      40           0.30
b_hold      n     0.15 V    CH, in the hold loop    4            0.30
b_convert   n     0.15 V    CH to VCMI              40           0.30
ci_out      TG    0.55 V    Ci to the output        13           1.46 / 2.92
ci_reset    TG    0.55 V    Ci to VOCM              40           0.58 / 1.16
out_wake    TG    0.55 V    the output to VOCM      100          1.04 / 2.08
pd_clamp    n     0 V       every node to VSS       1000         0.30
pm_high     TG    0.6 V     PM to VREF, 1.9 pF      10           6.62 / 13.24
pm_low      n     0 V       PM to VSS               10           0.30
k_high      TG    0.6 V     K to VREF, 2.96 pF      10           10.32 / 20.64
k_low       n     0.15 V    K to VK2                10           0.49
==========  ====  ========  ======================  ===========  ==========================

Figures from ``lodica size ossa`` (``make``). Both halves of a TG are below
threshold at 0.55 and 0.6 V at slow_cold (114.8 and 34.7 kOhm um), so the
output TGs are wider than their loads suggest.

References
~~~~~~~~~~

VOCM and VCMI are taps of one rppd divider behind a PMOS header (2/0.5 um,
gate PD), so PD cuts the divider through an off PMOS of L 0.5 um. The taps
sit at 0.458 and 0.125 of VDD (0.55 and 0.15 V at 1.2 V; 0.495 and 0.135 V
at slow_cold, 0.605 and 0.165 V at fast_hot). The divider draws 1.5 uA at
tt (800 kOhm: 843, 518.5 and 194.5 um of rppd). Each tap has a MIM decap that
brings its Thevenin time constant to 0.2 us: 21 units on VOCM (199 kOhm) and
46 units on VCMI (87.5 kOhm).

Input common-mode loop, PM and K drivers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

K, the common plate of both Ccomp, sits at VREF in Phi1 and at VK2 in Phi2.
With VA,cm held at VSS, K must step by VR C_rest/Ccomp, so
VK2 = VREF - VR C_rest/Ccomp. LODICA picks the Ccomp count whose VK2 stays
inside 0.12 to 0.28 V over the cap corners: 27 units, VK2 0.154 V at
fast_hot (cap bcs), 0.198 V at tt and 0.234 V at slow_cold (cap wcs). The
plan's 0.10 to 0.19 V is met by no whole count at every corner (24 units give
0.098 to 0.188 V), and the larger level leaves the loop's output more room
above VSS.

The loop is a switched-capacitor integrator on a two-stage amplifier with
PMOS inputs whose reference input sits on VCMI. In Phi4 a sampling
capacitor of 4 units on each A is connected to the integrator's summing node
X. In Phi3 its A plate is reset to VSS and its far plate to VCMI, so each
period VK2 moves by -(2 Cs/Cf) (VA,cm - Vos) with Cf of 2 units, and the loop
holds VA,cm at the amplifier's input offset Vos. With the pair's gates at
VCMI the pair keeps about 0.2 V from source to drain. The integrator's
output drives K through the K-low switch, so K's charge (about 1.1 pC) lands
on VK2 at each Phi2 start. The output stage therefore runs at four times the
tail current (MP3 8/2 um against the tail's 2/2 um), so that the integrator
settles sooner after that charge (review Q1); at slow_cold it has still not
settled when Phi4 ends (Results below). The first stage's NMOS loads have an
eighth of the W/L of the output stage's NMOS at the same length (2 um), so
the stages balance when VK2 sits at the diode's level. For the wake count
the amplifier follows VCMI and Cf's far plate sits on VCMI, so VK2 starts
from VCMI when the count ends. We
state the loop's output range as 0 to 0.9 V: the NMOS output stage pulls to
VSS, and its PMOS load from the rail behind the header needs some 0.2 V at
slow_cold's 1.08 V. The range was not swept. The ossa_vk2_range row holds VK2
at least 0.1 V inside it.

LODICA's loop model (``lodica::top::loop_model``) takes Vos as the offset
that holds VK2 away from the diode's level VD1, (VD1 - VK2) over the DC gain.
Each stage's gain is gm over the sum of its two devices' gds at gm/ID 20
from the tables. It gives +0.10 mV at tt, +0.23 mV at slow_cold and
-0.04 mV at fast_hot (gains of 554, 563 and 478). This VA,cm enters
``lodica predict ossa`` in the transfer bench's post script. The review of
the loop found the offset's form and sign different (row Q3 of
``doc/design_review.rst``).

PM is driven between VREF (TG, gate PM timing) and VSS (NMOS), K between
VREF (TG) and VK2 (NMOS), both from the clock generator's PM timing signal,
so PM's rising edge and K's falling edge share one edge with time constants
of 9.6 ns into 1.9 pF and 9.6 ns into 2.96 pF at slow_cold (review T4). K's
VREF switch is gated by a NOR of PM timing and PD and its inverter (stacked
NMOS), so K sits at VSS in power-down.

Wake sequence
-------------

PD falls at 1 us in the transfer bench. The clock generator's header turns
on, its delayed internal reset clears the wake counter, and Phi1 is held for
eight periods with Phi3 and Phi4 running and the outputs at VOCM. Then
conversions start, the input common-mode loop settles from its preset, and
STROBE starts with the fifth held output.

In the transfer runs the held output (read at each fall of Phi3) last
enters its 1 % band 12.5, 12.5 and 11.5 us after PD falls at tt, slow_cold
and fast_hot, with no STROBE pulse before that. The first STROBE rises at
13.2 us, with the fifth held output.

Results on the schematic
------------------------

The transfer bench (``benches/transfer.sp``) releases PD at 1 us with dC of
+40 fF and then steps dC to 0, +40, 0 and -40 fF, nine periods apart, each
step in Phi1 while PM and A sit at VSS. It reads the held output at STROBE's
fall with 0.2 pF on each output switched by STROBE (reset to VSS while
STROBE is low), takes Videal from Ci as the kit's MIM model gives it on a
replica in the same run, and prints the figures below. It also reads the
same steps at the end of the Phi2 before each of those falls, which tells
the conversion's error from what the hold phase adds. Its post script
(``benches/transfer_post.tcl``) divides ``lodica predict ossa`` at the run's
corner, with VA,cm from LODICA's loop model, by the simulated gain error.

=========================================  ==============  ==============  ==============
Figure                                     tt              slow_cold       fast_hot
=========================================  ==============  ==============  ==============
gain_error_pct, limit 2                    0.23            1.54            0.04
\+ step / - step (%, output low)           0.00 / 0.23     1.39 / 1.54     -0.04 / 0.04
the same at the end of Phi2 (%)            -0.81 / -0.68   0.16 / 0.33     -0.89 / -0.80
predicted_ratio, limit 0.667 to 1.5        0.821           0.146           4.65
LODICA's prediction (%, output low)        0.187           0.225           0.201
wake_us, limit 15                          12.5            12.5            11.5
active_ua, limit 120                       67.2            42.5            101.6
steps_to_90pct (stretch), limit 3          1               1               2
va_cm_mv, own limit 2 in magnitude         -5.11           +2.60           -5.44
LODICA's loop model, VA,cm (mV)            +0.10           +0.23           -0.04
least VA,cm inside the last Phi2 (mV)      -29.1           -30.2           -22.8
greatest V(B) inside the last Phi2 (V)     0.285           0.253           0.300
vk2_v, own limit 0.1 to 0.8                0.189           0.237           0.147
strobe_early, own limit 0                  0               0               0
output common mode at STROBE's fall (V)    0.587           0.539           0.635
Ci of the replica (fF)                     150.0           164.7           135.3
=========================================  ==============  ==============  ==============

With the extracted amplifier and clock generator the gain_error row fails at
slow_cold: the shorter STROBE of the extracted clock generator leaves the
hold phase unsettled when STROBE falls.

Run: ``signoff sim signoff/ossa.toml transfer --corner CORNER --schematic``
on the tree of this note's commit, one ngspice thread a run (about 14 min
a run, with eight runs sharing the machine's cores). ``signoff run`` in CI makes the
same runs, and ngspice repeats them to the last digit.

At slow_cold the conversion itself is close to LODICA's figure: 0.16 and
0.33 % at the end of Phi2 against its 0.22 %. The hold phase then loses
another 1.2 % before STROBE falls. Review P4 found that the 0.2 pF loads,
reset to VSS while STROBE is low, are not settled when STROBE falls at
slow_cold (0.26 % on the first sizing of the loop), and review N1 that C2's
switches inject charge when Phi3 ends. The no_load variant (below) loses
0.44 % in the hold phase without the loads, so the loads cost about 0.8 %
and the hold phase itself the rest. LODICA's prediction has no term for
the hold phase, so the ratio is 0.146. VA,cm reads +2.60 mV
against LODICA's +0.23 mV: the integrator is still settling from K's charge
when Phi4 ends (review Q1), less than before the output stage was sized up
but still over the 2 mV of the own row.

At tt and fast_hot the end of Phi2 reads 0.7 to 0.9 % high and the hold
phase takes about as much away, so the held output lands within 0.23 % of
Videal. LODICA's prediction of 0.19 and 0.20 % is then compared with the
difference of two errors, and the ratio (0.82 and 4.65) says little about
the model. VA,cm reads -5.1 and -5.4 mV there; its cause has not been
worked out yet.

Simulation notes
----------------

* The clock generator's schematic makes the top cell's runs fragile. ngspice
  can stop with "timestep too small" at a sharp edge (a Schmitt trigger
  flipping 0.15 us after CLK falls, or a CLK edge), and names whichever
  node the deck declares first that no source drives (``pm`` in the
  transfer bench, ``na`` in the minimal deck of review P7), so the whole
  solution fails there, not one node. Which edge stops a run changes with
  every option, netlist and corner, and the run is otherwise reproducible
  to the last digit. With the present netlist the runs reach their end at
  all three corners, but moving one device in the netlist is enough to
  bring a stop back.
* The bench puts 20 fF on every node (``.option cshunt``), 1 Tohm to ground,
  second-order Gear, a reltol of 3e-4 and a step limit of 2 ns. Scratch
  copies of the deck (not kept) also stopped with each of these changed:
  itl4 of 100, vntol of 10 uV, first-order Gear, reltol of 1e-3 or 1e-4,
  100 fF shunts, newtrunc, the trapezoidal method, a step limit of 10 ns or
  none, 2 ns CLK edges, and a charge tolerance of 0.1 fC. The last let one
  fast_hot run finish, but at slow_cold it read the held output 1.4 % lower
  on the -40 fF step than the default tolerance (2.92 against 1.54 %, with
  0.33 % at the end of Phi2 in both), so the bench keeps the default. They also stopped
  with the Schmitt triggers' feedback devices removed, with PM driven by an
  ideal source, with ideal resistors for every rppd, with ideal capacitors
  for the MOS capacitors, and with the amplifier, the loop, the switches or
  the references left out. The transfer variant header_short, with all four
  power-down headers shorted, stops at 32.2 us at tt (commit 85d5d11). The
  clock generator alone, in its own testbench stretched to 60 us with these
  options, ran to the end at three corners (scratch runs, not kept). A second transient after a stop, in the same
  deck, is no way round it: signoff reads the first stop in the log and
  gives no figure.
* The node shunts load every node the bench drives, so the bench reads
  the currents of the Ci replica and of the sensor's 1 pF copies on their
  grounded sides, which the shunts do not reach (150.0 fF at tt for Ci).
  Read on the driven side, the copies took 20 fF more and made dC 2 % too
  large; test bench-sensor-1 holds the sensor at 945 and 865 fF, and
  bench-sensor-2 plants the old reading, which gives 1.02.
* The sensor's dC part is a current dC times dV/dt taken from a 1 pF copy
  of the voltage across the sensor, so dC changes with no voltage across it
  and with no alter of the deck.
* The plan's sequence ends with two more steps (0 and +40 fF) that no row
  reads. The bench stops after the -40 fF step, at 53.3 us, to cut its time
  and its edges by a quarter.

Runs outside CI
---------------

``make study-loop`` (``benches/study/loop.tcl``) runs a reduced bench of the
input common-mode loop: the schematic netlists of ``ossa_loop`` and
``ossa_references`` with ideal phases at the clock generator's tt edges,
the sensor's rest capacitance, the parasitic on each A, Ccomp, CC into
1.1 pF and Ci from the size dictionary, and the A reset switches. It runs
8 wake periods and 20 conversions at each corner and parasitic, and gives
the period after the wake count from which VA,cm stays within 2 mV (0 when
it never leaves that band). At commit 78e6a1a it printed:

=========  ========  ===========  ======================  =================  =======  ============================
Corner     Cp (pF)   VA,cm (mV)   least VA,cm, Phi2 (mV)  greatest V(B) (V)  VK2 (V)   within 2 mV from period
=========  ========  ===========  ======================  =================  =======  ============================
tt         0.5       -1.70        -38.4                   0.161              0.193    5
tt         2.2       -1.11        -26.2                   0.096              0.193    4
tt         4.0       -0.22        -19.2                   0.067              0.197    3
slow_cold  0.5       +0.13        -34.7                   0.141              0.234    4
slow_cold  2.2       +1.75        -22.4                   0.084              0.240    3
slow_cold  4.0       +1.46        -15.5                   0.058              0.241    4
fast_hot   0.5       -1.49        -31.5                   0.161              0.150    0
fast_hot   2.2       -1.62        -22.0                   0.096              0.147    0
fast_hot   4.0       -1.31        -16.6                   0.067              0.147    0
=========  ========  ===========  ======================  =================  =======  ============================

Every case stays within 2 mV, but with little margin, and the reduced bench
is not the block: at slow_cold and 2.2 pF it reads +1.75 mV where the
transfer bench reads +2.60 mV with the real clock generator's phases. With
the output stage at the tail current (the first sizing of the loop change)
the same bench read +3.68 mV at tt and 2.2 pF and +7.50 mV at slow_cold and
0.5 pF.

``make transfer-variants`` (``benches/study/transfer_variants.tcl``) runs
the transfer bench on the schematic of ``ossa`` with one change each
(``tclsh benches/study/transfer_variants.tcl JOBS NAME ...`` runs a few):

==========================================  =============  ===============
Figure                                      clock_load     preset_wake
==========================================  =============  ===============
corner                                      tt             slow_cold
gain_error_pct                              88.5           1.54
\+ step / - step (%, output low)            88.5 / 88.4    1.36 / 1.54
wake_us                                     12.5           12.5
strobe_early                                0              0
va_cm_mv                                    -5.64          +2.62
vk2_v                                       0.187          0.237
==========================================  =============  ===============

* clock_load: the 0.2 pF loads are connected while CLK is high and reset to
  VSS while it is low, and the held outputs are read at CLK's fall, as an
  ADC clocked by CLK would. It reads 88 % low, where the bench with the
  loads on STROBE stopped at tt at that commit and read 1.5 % at slow_cold. The plan's
  estimate for an ADC sampling from CLK was 13 to 20 % low; here the load
  joins at the start of Phi2 and is read before Phi2 ends. The waveforms of
  this run have not been taken apart. Note that this run reached its end at
  tt where the bench itself stopped at 5.2 us at that commit.
* preset_wake: PD falls 5 ns into the run with the wake counter preset to
  seven, one step short of its terminal count of eight, as the header turns
  on (review T5). The delayed internal reset clears it, and the wake takes
  12.5 us, as in the bench at slow_cold, with no early STROBE.

Run: ``make transfer-variants`` at commit 78e6a1a, two runs at a time, one
thread a run.

Three variants came later and ran at commit 418eb41 (no_load, vocm_load) and
85d5d11 (header_short), each with ``tclsh benches/study/transfer_variants.tcl
JOBS NAME ...``:

==========================================  ==============  ======================  ======================
Figure                                      no_load         vocm_load               header_short
==========================================  ==============  ======================  ======================
corner                                      slow_cold       slow_cold               tt
gain_error_pct                              0.78            run stops at 14.2 us    run stops at 32.2 us
\+ step / - step (%, output low)            0.62 / 0.78
the same at the end of Phi2 (%)             0.18 / 0.34
wake_us                                     12.5
va_cm_mv                                    +2.60
==========================================  ==============  ======================  ======================

* no_load: the loads are never connected. The held output still loses
  0.44 % against the end of Phi2, where the bench with the loads loses
  1.2 %, so the loads cost about three quarters of a percent at slow_cold
  and the hold phase itself the rest.
* vocm_load: the loads are reset to the block's VOCM instead of VSS while
  STROBE is low. The run stops before the steps are read.
* header_short: every power-down header (clock generator, amplifier, loop,
  references) is replaced by a short to VDD, to see whether the headers
  set off the stops (Simulation notes). The run still stops.

Open points
-----------

* The review of the top cell (rows P1 to P7 of ``doc/design_review.rst``)
  found the loop's amplifier offset, K's weak drive in Phi2, VOCM pulled
  during the wake count, the strobed load's settling at slow_cold, the
  drivers' overlap, the leakage into the integrator and the runs' stops.
  The loop's reference now sits on VCMI (P1); the others stand in
  ``signoff/pending``, with the loop's mismatch and model (Q2, Q3) and the
  split of Ccomp that went to a design review and was not built (K1 to K3).
* The transfer runs reach their end at three corners with the present
  netlist only; the clock generator's schematic can still stop them
  (Simulation notes).
* VA,cm misses its own 2 mV at every corner (-5.11, +2.60 and -5.44 mV).
  LODICA has no term for the hold phase, which costs 1.2 % at slow_cold
  and cancels the conversion's error at tt and fast_hot, so
  predicted_error misses at slow_cold and fast_hot.
* With the extracted amplifier and clock generator the gain_error row fails
  at slow_cold: the shorter STROBE of the extracted clock generator leaves
  the hold phase unsettled when STROBE falls.
* The top cell has no layout, so every row of the table is still open on
  the extracted netlist.
* The parasitic, standby, offset and noise benches are not built yet.
