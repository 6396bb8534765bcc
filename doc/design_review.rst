Design review
=============

Rows R1 to R13 are the findings of the design review that came with the
plan. Two further cases (S1, S2) came from a second reading of the plan
against the specification, in which nothing was simulated. Rows T1 to T5
are the cases of the plan's second review. Each row gives the failing case, its severity, the
fix and the test or run that covers it. Where no test covers a row yet, it
says so, and the open part stands in ``signoff/pending``.

The amplifier runs named below are the ``amp_ac`` testbench of
``signoff run signoff/ossa.toml`` on the extracted (rc) netlist of
``ossa_amp`` at tt, slow_cold and fast_hot (run of 2026-12-20, the run that
``doc/ci_budget.rst`` times).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The loop zeroes only the difference at A. Ccomp (MIM, +/-10 %) against
       the fixed sensor leaves up to +/-20 mV of VA,cm, a gain error of
       -2.9 % and a parasitic shift of 2.4 % at fast_hot.
     - serious
     - An input common-mode loop sets the Phi2 level of K so that VA,cm
       stays within 2 mV of VSS. Benches print VA,cm.
     - The input common-mode loop of ``ossa_loop`` trims K's Phi2 level each
       period (``doc/ossa.rst``). The transfer bench prints VA,cm at the end
       of Phi2 on the schematic of ``ossa`` (ossa_va_cm row, set up at three
       corners; only the slow_cold run reaches its end, review P7).
       The pcrr bench is not built yet.
   * - R2
     - The held output carries the holding error Vo/(1+A0). At A0 = 200 it
       reads -0.53 % where the end of Phi2 reads -0.02 %. A prediction from
       eq. 24 and 25 alone is off by about 3.
     - serious
     - A0 at least 50 dB at every corner. The prediction is for the held
       output with the circuit's own noise gain, recovery residue, VA,cm and
       coupling terms.
     - A0 part: amp_gain row, 54.1 to 59.9 dB. The behavioural testbench
       ``benches/ossa_behav.sp`` against the procs at 20 to 50 dB and 0.5 to
       4 pF (``doc/ossa_analysis.rst``): the held output of eq. 24 misses
       the first steps, LODICA's recursion agrees within 0.5 % (tests
       simulate-carry, ossa-steps-1). ``lodica predict ossa`` gives 0.18 to
       0.21 % and is 1.13 times the behavioural testbench at tt (test
       predict-7). The predicted_error row is measured by the transfer
       bench on the schematic at slow_cold only, with a ratio of 0.146
       (``ossa:spec:predicted_error/schematic``).
   * - R3
     - Pump wells tied to the stage source forward-bias the drain junction by
       about 1.5 V; the output stays at 1.2 V.
     - serious
     - Each well switched to the higher of its two nodes.
     - Not covered yet: the pump is not built.
   * - R4
     - An unregulated pump reaches 4.2 to 5.4 V at fast_hot.
     - serious
     - Divider and comparator gate the oscillator near 3.2 V.
     - Not covered yet: the pump is not built.
   * - R5
     - rhigh spreads 2.2 times over the corners, so a gm sized at slow_cold
       costs 110 to 150 uA at fast_hot.
     - serious
     - rppd only in the constant-gm bias.
     - amp_current and amp_current_typical rows. See the note below the
       table: the bias runs in weak inversion, so its current is close to
       PTAT and spreads 2.7 times even with rppd.
   * - R6
     - With B at 0.3 V the input pair's tail has 85 mV at slow_cold; gm drops
       35 %.
     - serious
     - VCMI at 0.15 V for the PMOS-input folded cascode.
     - amp_ac at slow_cold with B at 0.15 V, where A0 is the highest of the
       three corners. The tail has 0.49 V across it at slow_cold (operating
       point of the schematic netlist, run of 2026-12-20).
   * - R7
     - CI time: 120 offset runs of the whole block would take 40 minutes.
     - serious
     - Short offset bench, noise from 64 held samples, bench times recorded.
     - ``doc/ci_budget.rst`` times the amp_ac bench; the offset bench is
       not built yet.
   * - R8
     - A-plate to output-plate coupling in one array adds to Ci.
     - serious
     - Units kept apart by grounded dummies or a shield; LODICA adds the
       extracted coupling.
     - Not covered yet: the capacitor array is not built.
   * - R9
     - Long-L NMOS in the logic leak 13 to 26 nA/um at fast_hot.
     - moderate
     - Every VDD-to-VSS path in power-down passes an off PMOS of L at least
       0.5 um. Logic NMOS are minimum length or stacked. Each cell gives its
       leakage sum.
     - In ``ossa_amp`` every PMOS source on VDDA sits behind the header
       XMP14 (20/0.5 um, gate PD), and the start-up PMOS XMP13 (0.5/20 um)
       is gated by PD. In ``ossa_clkgen`` the logic sits behind the header
       MPHDR (gate PD, L 0.5 um). The complement outputs must stay high in
       power-down (C1 below), so their last stages sit on VDD with a stacked
       NMOS pull-down, an exception to the rule that the leakage sum counts.
       ``lodica::clkgen::pd_rule`` checks both forms on the gate list (tests
       ``clkgen-pd-*``), and the clk_standby row holds the cell to 0.15 uA at
       three corners (``doc/clkgen.rst``). The block's standby bench is not
       built yet.
   * - R10
     - Waking from all-VSS, the CMFB needs about 21 periods.
     - moderate
     - Reset state at VOCM with Phi3/Phi4 running during the wake count.
     - The clock generator holds Phi1 and runs Phi3 and Phi4 for eight
       periods after PD falls (clk_wake_count row at three corners,
       ``doc/clkgen.rst``), and the top cell holds the outputs at VOCM
       meanwhile. The transfer bench measures the wake on the schematic of
       ``ossa`` (wake_time row, ``doc/ossa.rst``).
   * - R11
     - The fold node has a gain of 2.5 to 3.7, so the input capacitance is
       330 to 370 fF, not Cgg.
     - moderate
     - LODICA uses Cgg + (1 + gm_in/gm_cas) Cgd for the CC rule and beta.
     - LODICA's form from the tt tables (548 fF) against amp_ac on the
       schematic at tt: 1.41 times the 10 MHz figure of 389 fF (test
       ossa-cin-bench-1, bound 1.35, a listed miss) and 0.51 times the
       10 kHz figure of 1082 fF (test ossa-cin-bench-2, a listed miss).
       The settled figure is the new case below the table. CC is sized by
       the rule on the form at every corner (98 units, 4.90 pF).
   * - R12
     - A0 of 46 dB gives sigma_d/A0^2 of 0.13 % with the CC/(CC+Cin) factor.
     - moderate
     - A0 at least 50 dB at every corner.
     - amp_gain row at three corners, 54.1 to 59.9 dB.
   * - R13
     - The pump's diode drop moves 0.1 V a decade; a fixed-threshold formula
       misses 10 %.
     - moderate
     - LODICA uses the drop at the computed stage current.
     - Not covered yet: lodica::pump is not written.
   * - S1
     - A switched output load must follow Phi3, but the block gives its user
       neither phase, and no text says which CLK level is Phi1. An ADC
       sampling from CLK takes 13 to 20 % of the output at the end of Phi2,
       which CH then holds, against a 2 % limit. Every bench uses a fixed
       0.2 pF load, so every row passes.
     - serious
     - The top cell gets a buffered Phi3 output as the sampling strobe, and
       its port table states the CLK polarity and the largest switched load.
       The transfer bench switches its load with that strobe.
     - The clock generator has the STROBE port: high within Phi3 of each
       conversion period once the count has released four held outputs,
       and falling before Phi3 (clk_strobe_start and clk_strobe_lead rows).
       The top cell's port table (``doc/ossa.rst``) states the CLK polarity
       and the largest switched load, and the transfer bench switches its
       0.2 pF loads with STROBE and reads at STROBE's fall. The run with the
       loads switched by CLK is ``make transfer-variants``.
   * - S2
     - The predicted_error row takes A0 and gm from the extracted netlist it
       predicts. Tables that say 56 dB for an amplifier that has 46 dB would
       still give a ratio near 1.0, so wrong tables or procs are never
       caught.
     - serious
     - The prediction takes A0, gm and the VA,cm term from the corner's
       gm/ID tables and the size dictionary, and only parasitic capacitances
       from the extraction.
     - ``lodica predict ossa`` takes A0, gm and the input capacitance from
       the corner's tables, the unit current and R2 from an ngspice run of
       the bias core with the sized resistors, and the capacitors from the
       size dictionaries. VA,cm and the coupling are inputs. The transfer
       bench's post script (``benches/transfer_post.tcl``) passes in only
       VA,cm from LODICA's own loop model, none from the run (tests
       ``top-transfer-*``). The extracted parasitics wait for the top layout
       (``lodica:review:prediction_inputs``).
   * - T1
     - Ccomp equal to the 905 fF sensor needs a K step of 0.548 V at cap wcs
       and 0.670 V at cap bcs. Stepped down from VREF, K would need -70 mV
       at fast_hot, the loop stops at VSS, and VA,cm stays at 21, 12.9 and
       9.2 mV for 0.5, 2.2 and 4 pF of parasitic.
     - serious
     - K at VREF in Phi1 and at a loop-set VK2 in Phi2, Ccomp of about 24
       units, the loop's range stated, VK2 printed by the benches.
     - ``ossa_loop`` sets VK2 and LODICA picks 27 units, VK2 at 0.154 to
       0.234 V over the cap corners (test top-loop-vk2, ``doc/ossa.rst``).
       The transfer bench prints VK2 (ossa_vk2_range row; only the
       slow_cold run reaches its end, review P7).
       The pcrr bench at fast_hot with 0.5 and 4 pF is not built yet.
   * - T2
     - Phi2 recovery at slow_cold and 4 pF with the settled input
       capacitance of 1.1 pF and 0.5 pF of load: 1.42 % at the end of Phi2
       against 0.14 % at 0.5 pF, a parasitic shift of 1.28 %.
     - serious
     - A recovery budget of at most 0.4 % at slow_cold and 4 pF. LODICA
       chooses CH, CC and the input current from its settling model of both
       phases.
     - LODICA's settling model keeps CH at the largest count within the
       budget: 8 units, 0.38 % (tests pick-5 to pick-8,
       ``doc/ossa_analysis.rst``). CC stays at 98 units and the input
       current is unchanged. The pcrr bench that checks the model against
       the schematic is not built yet.
   * - T3
     - STROBE pulses during the wake count and the first conversions, and PM
       returning inside Phi3 puts charge on A while STROBE is high. The
       output is off 1.07 % 5 ns after STROBE rises.
     - moderate
     - STROBE low in power-down, during the wake count and the first
       conversions. The output is read at STROBE's fall, and PM and K are
       back before Phi3 rises.
     - The clock generator holds STROBE low until the fifth held output
       (clk_strobe_start row), and PM and K fall on one edge inside Phi1
       before Phi3 (``doc/ossa.rst``, Phases). The transfer bench reads the
       output at STROBE's fall and counts STROBE pulses before the output is
       valid (ossa_strobe_early row; only the slow_cold run reaches its
       end, review P7).
   * - T4
     - K through 1 kOhm and PM through 5 kOhm pull VA,cm to -170 mV at the
       start of Phi2, and the off A switches then conduct. The opposite skew
       lifts B by 0.18 V at slow_cold.
     - moderate
     - K and PM on the same edges through matched drivers. Benches print the
       least VA,cm and the greatest V(B) in Phi2.
     - PM and K switch on one timing signal, and the transfer bench prints
       the least VA,cm and the greatest V(B) in the last Phi2. K's Phi2 level
       comes from the integrator alone, so K does not follow PM's edge
       (review P2 below, ``lodica:review:k_drive``).
   * - T5
     - Started at its terminal count the wake counter skips the reset count,
       and the wake takes about 24 us against 15 us. PM and K were not held
       in power-down.
     - moderate
     - Counter and latches released by a delayed internal PD once the
       header's rail is up. PM and K at VSS in power-down.
     - The clock generator's delayed reset (``doc/clkgen.rst``), and PM and
       K held at VSS in power-down (``doc/ossa.rst``, Phases). The run with
       the counter preset one step short of its terminal count at PD's
       release wakes in 12.5 us at slow_cold, as the bench does
       (``make transfer-variants``, ``doc/ossa.rst``).

Findings of the amplifier work
------------------------------

* The input capacitance that sets the increment degradation is the settled
  one. Near settling the fold node follows the output through the cascode,
  with a gain of about A0 over gm/gds of XMN3 (21.6 at tt), so the input
  capacitance at 10 kHz is 1.05 to 1.23 pF, against 404 to 432 fF at 10 MHz.
  With CC of 2.75 pF the feedback factor in Phi2 then falls to about 0.021.
  The CC rule of eq. 28 (CC at least 8 Cin) would ask for about 9 pF. LODICA
  sizes CC on the plan's form instead (4.90 pF). With the settled figure the
  predicted error at tt rises 1.35 times (``doc/ossa_analysis.rst``), which
  the transfer bench must settle.
* The constant-gm bias runs in weak inversion, so its current follows
  n UT ln(K) / R1. It is close to PTAT and spreads from 26.9 uA at slow_cold to
  71.5 uA at fast_hot, not 0.7 to 1.4 times typical. gm at
  slow_cold stays at about 340 uS per side because gm/ID rises in the cold.
  The cell meets 56 uA at tt and 78 uA at fast_hot with that spread.

Review of the capacitor network
-------------------------------

The network of ``doc/ossa_analysis.rst`` (unit of 50 fF, CC 4.85 pF at the
time, now 4.90 pF, CH 0.5 pF, C2 across C1 in Phi3) went to a fresh reviewer with the
requirements and the change only. The reviewer worked each case in
written calculations and with ngspice on a linear half-circuit with the change's gm and A0, a
fold-node model fitted to amp_ac, and kit models for the switches. The real
amplifier was not part of those runs. Rows N1 to N7 are its findings as
reported, with our fix and what covers them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - The hold loop has tau of 35 ns at slow_cold (feedback factor 0.086).
       Charge that C2's output switches inject when Phi3 falls, 10 ns
       before Phi1 ends, is still on the output when CC stores its error.
       With 0.37 fC at slow_cold and 0.84 fC at fast_hot (a 4/0.13 and
       8/0.13 um gate assumed) the reading moves 0.46 % and 2.1 %, and the
       fast_hot gain error reaches about 2.2 %.
     - serious
     - Phi3 must end at least five hold time constants (about 180 ns)
       before Phi1 falls, which goes to the clock generator's nesting
       margins. C2's switches stay at minimum size (0.5/0.13 and
       1/0.13 um in ``ossa_amp``).
     - The clock generator ends Phi3 166 to 230 ns before Phi1 on the
       extracted cell (clk_nest_ph3_fall, ``doc/clkgen.rst``): five
       hold-loop time constants at slow_cold and fast_hot, 4.79 at tt
       (``lodica:clkgen:window``), counted with the time constants of CH of
       10 units; CH is now 8 units (``doc/ossa_analysis.rst``). The transfer
       bench reads the held output at STROBE's fall, after C2's switches
       have acted. At slow_cold the held output loses 0.44 % against the
       end of Phi2 with the output loads never connected (transfer variant
       no_load, ``doc/ossa.rst``); a run that isolates C2's charge within
       that is not made yet (``lodica:review:phi3_end``).
   * - N2
     - LODICA's recovery residue is low: 0.37 % at slow_cold and 4 pF
       against 0.63 % in the reviewer's model, which adds the output and
       fold-node capacitance and the PM step delay. With the 0.2 pF load
       kept in Phi2 the parasitic shift is 1.02 %, over the 1 % row; with
       the load on the Phi3 strobe it is 0.61 %.
     - moderate to serious
     - The strobe of S1 keeps the load out of Phi2. The phase-2 crossover
       by LODICA is 1.09 to 1.20 times amp_ac's on the schematic and 1.32
       to 1.45 times on the extracted netlist, so the extracted output and
       B capacitances must enter the prediction, and CH may go below
       10 units (the reviewer found 0.57 % at 6 units with the load kept).
       The choice waits for the transfer and pcrr benches.
     - Test ossa-crossover-1 (LODICA against amp_ac on the schematic at
       tt). The parasitic row is not covered yet
       (``lodica:review:recovery_residue``).
   * - N3
     - Without the input loop VA,cm runs from -17.9 to +19.8 mV. The K step
       must run from 0.550 to 0.669 V over the MIM spread, which K cannot
       make between VREF and VSS.
     - moderate
     - K is driven from the references between a Phi1 level of about
       0.8 V and a Phi2 level that the loop trims over 0.08 to 0.3 V,
       so it never needs VREF. Otherwise Ccomp grows to 21 units.
     - K runs between VREF in Phi1 and a loop-set VK2 in Phi2 with Ccomp of
       27 units, so VK2 lies at 0.154 to 0.234 V over the cap corners
       (``lodica::size::ccomp_units``, tests ``top-ccomp-*``). The transfer
       bench prints VK2 (ossa_vk2_range row).
   * - N4
     - A prediction that adds VA,cm at the loop's 2 mV bound reads about
       2 times the simulated error when the loop holds 0.2 mV.
     - moderate
     - ``lodica predict`` takes VA,cm as a signed input (the transfer bench
       prints it) and is zero by default. Only the budget table uses the
       2 mV bound.
     - Test predict-9 (both signs against VA,cm/VR).
   * - N5
     - If Phi4 ran only inside Phi2, C2 would never be refreshed during the
       wake count, and the CMFB would need 10 to 12 periods after release.
       With the bias and the input loop the wake would take 15 to 21 us.
     - moderate
     - Phi3 and Phi4 run during the wake count while Phi1 is held, as the
       plan and the clock generator issue state. The CMFB node may also be
       precharged to VBREF during power-down.
     - The clock generator runs Phi3 and Phi4 through the eight periods of
       the wake count (clk_wake_count row), and the transfer bench measures
       the wake of the whole block on its schematic (wake_time row): 12.5 us
       at slow_cold; the tt and fast_hot runs stop before it is read.
   * - N6
     - 262 units (CC at 97 units, the count the reviewer had), about 360
       with dummies and spacers, take 19000 to 37000 um2 depending on the
       top-plate routing, against 40000 um2 for the whole block (stretch
       row). CC is 194 of the units. CC of 60 units raised the error by
       only 0.03 % in the reviewer's model.
     - minor
     - CC keeps the plan's rule (at least 8 Cin by the tables' form). The
       area trade is taken up with the capacitor array.
     - Not covered yet (``lodica:stretch:area``).
   * - N7
     - CC meets 8 Cin at fast_hot with 1 % to spare, and only 3.6 Cin
       against the settled 1.23 pF.
     - minor
     - CC is the least count that meets the rule. ``doc/ossa_analysis.rst``
       states which Cin the rule uses and gives the settled figure.
     - Tests ossa-ccrule-1 and ossa-ccrule-2; ossa-cin-bench-2 (listed
       miss).

Cases that the reviewer found fine: the hold loop settles the step of C2
and the strobed load at the start of Phi3 to 1 uV within 365 ns at
slow_cold, the B switch is 288 Ohm there, kT/C on CH gives about 0.23 aF in
100 Hz, the settled input capacitance does not worsen the residue, the
holding error at tt is 0.16 %, and the output reaches 90 % in two held
outputs.

Review of the clock generator
-----------------------------

The clock generator's plan (gate list, power-down states, wake count and
the Phi3 window) went to a fresh reviewer with the requirements and the
change only. The reviewer worked the cases in written calculations from
the plan and the amplifier's amp_ac figures; the cell was not built then. Rows C1 to C4 are its findings, with our fix and what
covers them. Row C5 is a fault reported later on the built cell.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - With every output at VSS in power-down, the complements drive the
       transmission gates' PMOS on, so the switch network connects VREF and
       the outputs to the held nodes while the block is meant to be off.
     - serious
     - The complements stay at VDD in power-down. Their last stage sits on
       VDD with a two-NMOS pull-down and a PD clamp on its input. Their off
       NMOS enter the leakage sum.
     - clk_standby_state row (PH1B above 90 % of VDD and PH1 below 10 % in
       power-down, three corners); tests clkgen-pd-unstacked and
       clkgen-pd-unclamped.
   * - C2
     - The hold loop's time constant on amp_ac is 1.4 to 1.56 times
       LODICA's model of it, so a line sized for five of LODICA's time
       constants leaves Phi3 too short or the window too short at
       slow_cold.
     - moderate
     - LODICA sizes the line with the time constants from amp_ac's
       hold-loop crossover (39, 46 and 33 ns), for a window of five and a
       Phi3 of four of them.
     - ``lodica clkgen size`` (bounds at each corner, tests ``clkgen-line-*``);
       nest_ph3_fall and nest_ph4_fall on the clkgen bench
       (``doc/clkgen.rst``).
   * - C3
     - The input common-mode loop trims K only from samples of conversion
       phases, and the wake count holds Phi1, so the loop starts its
       settling only after the wake.
     - moderate
     - The references cell must sample the loop during the wake count as
       well, or its settling must fit in the wake_time row.
     - The loop cannot sample during the wake count, since A is held at
       VSS. Instead its integrator is preset so that VK2 starts from VCMI
       when the count ends, and the transfer bench measures the wake with
       the loop settling in it (wake_time and ossa_va_cm rows,
       ``doc/ossa.rst``).
   * - C4
     - Td is fixed, so the phase lengths follow CLK's duty cycle. The
       reviewer found that a duty error of about 3 % uses up the room that
       the overhead row leaves.
     - minor
     - The port table states CLK at 50 % duty. A bench at the duty limits
       is to follow with the top cell's clock input.
     - Not covered yet (``lodica:review:clk_duty``).
   * - C5
     - A 0.9 us PD pulse ending late in Phi2 leaves RDY at 0.43 V at
       slow_cold, so the counter is not reset.
     - minor
     - RS6 clamps RDY to VSS in power-down.
     - clk_rewake_count and clk_rewake_strobe rows.

The reviewer also asked that STROBE fall before Phi3 and carry no runt
pulse, and that the lines discharge through an NMOS rather than the
resistor. The late stages on the line outputs give the first (clk_strobe_lead
row), and the lines were drawn with the NMOS.

Review of the top cell
----------------------

The top cell as first drawn (switch network, references, input common-mode
loop, Ccomp of 27 units against the plan's 24) went to a fresh reviewer with
the requirements and the change. The reviewer ran the transfer bench on the
schematic of ``ossa`` at the three corners (with 0.5 and 4 pF of input
parasitic at slow_cold and fast_hot), a reduced bench of the loop, a DC
sweep of the loop's amplifier and a 40-sample mismatch operating point at
tt. Every transfer run stopped with "timestep too small" between 15 and
71 us (P7), so the figures come from the waveforms up to the stop. Rows P1
to P7 are its findings; none is fixed yet, and each stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - The loop holds VA,cm at its amplifier's input offset, not at VSS.
       The PMOS pair has its gates at VSS and only 55 to 83 mV of Vsd, its
       gain is 76 to 357 and its systematic offset -28, -7.1 and -1.7 mV
       (fast_hot, tt, slow_cold), with 3.5 mV of mismatch at one sigma.
       VA,cm reads -25.4 and -21.1 mV at fast_hot (0.5 and 4 pF) and
       -4.0 mV at tt; the gain error is 4.9 % and 3.6 % at fast_hot.
     - serious
     - Put the loop's reference input and the sampling capacitors' reset
       on a level where the pair saturates (VCMI), match the first stage's
       drain levels, and size the pair or compensate its offset for under
       1 mV at three sigma. A mismatch transfer run at fast_hot must print
       VA,cm.
     - The pair's reference input and the sampling capacitors' far-plate
       reset now sit on VCMI, and the first stage's loads match the output
       stage's current density. With the first sizing of that change the
       reviewer read 236 to 297 mV from source to drain on the pair and
       -0.38 to -0.50 mV of systematic offset (rows Q1 to Q4 below); the
       output stage was then sized up for Q1. The transfer bench prints
       VA,cm (ossa_va_cm row; only the slow_cold run reaches its end). The mismatch part is row Q2
       (``lodica:review:loop_mismatch``); no mismatch transfer run exists.
   * - P2
     - In Phi2 K is driven only by the integrator's 2 uA output stage, so
       it no longer steps on PM's edge (case T4): VA,cm peaks at +259 and
       +307 mV (slow_cold, fast_hot, 0.5 pF), B rises to 0.36 to 0.40 V,
       and VA,cm at the end of Phi2 depends on the parasitic.
     - serious
     - Step most of Ccomp (about 16 units) from VREF to VSS through a
       driver matched to PM's, and let the loop drive only a trim part
       (about 8 units), which cuts its charge per edge from 1.1 pC to under
       0.25 pC. This changes the plan's K levels and needs its own review.
     - Not fixed (``lodica:review:k_drive``).
   * - P3
     - During the wake count the outputs, shorted to VOCM, pull the 200 kOhm
       divider tap: VOCM reads 0.57 to 0.63 V at slow_cold, 0.71 to 0.75 V
       at tt and 0.97 V at fast_hot, and the CMFB samples the pulled level.
       The output common mode starts the conversions 0.15 to 0.4 V high.
     - serious
     - Reset the outputs from a low-impedance VOCM (a buffer, or a stiff
       divider used only for the wake), with VCMI off that path.
     - Not fixed (``lodica:review:wake_vocm``).
   * - P4
     - The 0.2 pF load, reset to VSS while STROBE is low, is not settled
       when STROBE falls at slow_cold: the reading is 0.26 % low with the
       nominal pads and 0.3 to 0.4 % at 4 pF.
     - moderate
     - Give the hold loop with the load a time constant of about 45 ns at
       slow_cold, or state the load's precharge level in the port table.
     - Not fixed (``lodica:review:strobe_settling``). The transfer bench
       now also reads each step at the end of Phi2: at slow_cold the held
       output loses 1.2 % against that reading (``doc/ossa.rst``), more
       than this row's 0.26 %. With the loads never connected (transfer
       variant no_load) it loses 0.44 %, so the loads cost about 0.8 % and
       the rest, C2's charge at Phi3's end among it (network review N1),
       comes without them.
   * - P5
     - K's and PM's low and high switches overlap at the edges (make before
       break), about 0.1 pC a period from the netlist; not simulated
       separately.
     - moderate
     - Gate each low-side switch from a signal that changes only after the
       opposite switch is off.
     - Not fixed (``lodica:review:driver_overlap``).
   * - P6
     - At fast_hot about 0.7 nA leaks into the integrator's summing node,
       about -1.7 mV of VA,cm.
     - minor
     - A T-switch for the preset switch, or a larger Cs.
     - Not fixed (``lodica:review:loop_leakage``).
   * - P7
     - The transfer bench stops with "timestep too small" at a Schmitt
       trigger's edge in the clock generator's schematic. One Schmitt
       trigger of the cell on an RC ramp stops alone at 23.2 us at
       slow_cold (``benches/study/schmitt_timestep.sp``); without its NMOS
       feedback device, or with 10 fF on every node, it runs 2000 edges.
       The whole cell alone, with 10 fF on every node, still stops at
       15.3 us at slow_cold over a 74 us run.
     - moderate
     - Change the Schmitt trigger so that its schematic simulates, or find
       the model's fault; until then the bench runs with node shunts and
       second-order Gear (``doc/ossa.rst``).
     - Not fixed (``lodica:review:schmitt_timestep``). Later scratch runs
       of the whole top cell found stops at other sharp edges too, with
       the Schmitt triggers' feedback devices removed, with PM driven by an
       ideal source, with ideal resistors for rppd, with ideal capacitors
       for the MOS capacitors, and with any one sub-cell other than the
       clock generator removed. With every power-down header shorted the
       tt run still stops, at 32.2 us (``make transfer-variants``, variant
       header_short; ``doc/ossa.rst``, Simulation notes). The clock
       generator alone, in its own testbench stretched to 60 us with the
       transfer bench's options, ran to the end at three corners in scratch
       runs, so the stops need the rest of the top cell around it.

Cases that the reviewer found fine: the loop's error shrinks by 0.3 to 0.55
a period without overshoot at every corner and parasitic, the preset leaves
VK2 at 0.161 to 0.184 V at the end of the wake count, the VK2 arithmetic of
the 27 units holds, A is within 0.22 mV of VSS at the end of Phi1, the
amplifier's tail keeps about 0.3 V with B at 0.35 V, the static references
are 0.493, 0.548 and 0.602 V (VOCM) and 0.135, 0.149 and 0.164 V (VCMI),
and the loop and references draw 27 nA in power-down at fast_hot.

Review of the loop's reference change
-------------------------------------

Fix P1 moved the loop amplifier's reference input and the sampling
capacitors' far-plate reset from VSS to VCMI, and gave MN1 and MN2 half of
MN3's W/L at MN3's length (w 2, l 0.5 um). A fresh reviewer with the
requirements and that change ran the loop amplifier's operating point and
offset sweep at three corners, 200 mismatch samples at tt, its loop gain,
and a reduced transient bench of ``ossa_loop`` and ``ossa_references`` with
ideal phases. That reduced bench is now ``make study-loop``
(``benches/study/loop.tcl``, ``doc/ossa.rst``); the reviewer's own decks were
scratch files and are not kept. Rows Q1 to Q4 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Q1
     - The integrator is not settled when Phi4 ends. K's 1.08 pC lands on
       VK2 at the start of Phi2, VK2 jumps to 0.281 V and falls to 0.136 V,
       and only MP3's 1.6 uA pulls it back, so X is still 5.7 mV off when
       Phi4 ends. VA,cm reads +3.61 mV at tt and 2 pF, +2.58 mV at
       slow_cold; with K fed from an ideal copy of VK2 it reads -0.39 mV.
     - serious
     - Drive K from a separate buffer, or take most of K's charge off the
       loop (review P2), or give the output stage more pull-up.
     - The output stage now runs at four times the tail current (MP3
       w 8 um, MN3 w 16 um at l 2 um, MN1 and MN2 at l 2 um). The reduced
       bench (``make study-loop``) reads VA,cm within 1.75 mV at three
       corners and 0.5, 2.2 and 4 pF (``doc/ossa.rst``), but the transfer
       bench on the whole cell reads -5.11, +2.60 and -5.44 mV at tt,
       slow_cold and fast_hot, over the ossa_va_cm row. Not fixed
       (``ossa:spec:ossa_va_cm/schematic``); the split of Ccomp (rows K1 to
       K3 below) was not built.
   * - Q2
     - The loop drives VA,cm to the amplifier's offset, so mismatch goes
       straight into VA,cm. With MN1 and MN2 at w 2, l 0.5 um the offset
       has a sigma of 7.26 mV at tt (200 samples), against 3.43 mV with the
       earlier w 1, l 2 um loads; the hand figure from the kit's Pelgrom
       coefficients is 7.2 mV.
     - serious
     - Auto-zero the loop amplifier in Phi3 (X to VK2, Cf's far plate
       floating, the sampling capacitors' far plates on X), which leaves
       only the change of the offset with VK2.
     - Not fixed. MN1 and MN2 went to w 2, l 2 um and MN3 to l 2 um, which
       keeps the drains matched and doubles the loads' area; the auto-zero
       is an architecture change and waits for its own review
       (``lodica:review:loop_mismatch``).
   * - Q3
     - LODICA's offset model has the wrong sign and about 300 times the
       gain of the circuit's. The offset comes from MN3's drain-induced
       barrier lowering, D2 sitting 5.9 mV below D1 with VK2 below VD1, so
       Vos = (VD2 - VD1)/A1: -0.44, -0.38 and -0.50 mV at tt, slow_cold and
       fast_hot, where the model gave +0.39, +0.63 and +0.10 mV.
     - moderate
     - Take gds at the devices' own drain voltages and the (VD2 - VD1)/A1
       form.
     - Not fixed; the model's figure stays within 2 mV either way
       (``lodica:review:loop_model``).
   * - Q4
     - Charge injection of the X-side switches adds +0.35 mV at tt
       (+3.61 mV against +3.26 mV with ideal switches).
     - minor
     - The auto-zero of Q2 also cancels the part that repeats each period.
     - Not fixed (with Q2).

Cases that the reviewer found fine: the pair keeps 273, 236 and 297 mV
from source to drain against Vdsat of 123, 95 and 147 mV (tt, slow_cold,
fast_hot); the tail has 0.479 V at slow_cold; the preset leaves VK2 within
0.24 mV of VCMI at the end of the wake count; the loop converges within
about 10 periods at every case run; the phase margin with K on VK2 is 39 to
42.5 degrees and 49 to 56 degrees in Phi4; VCMI moves by 0.25 mV in Phi3
and by 1.5 to 2.3 mV in the first period after the wake count.

Review of a split of Ccomp
--------------------------

For review P2 we proposed to split each side's Ccomp into 16 units on a plate
KS, stepped from VREF to VSS by a TG and an NMOS gated by K's NOR gate and
its inverter, and 11 units on K, trimmed by the loop, so that the loop's
charge per period falls from 1.08 pC to 0.13 to 0.22 pC. A fresh reviewer
with the requirements and that change ran a reduced bench with ideal phases
at three corners and 0.5, 2.2 and 4 pF, a DC sweep of the loop amplifier and
a power-down operating point. Its decks were scratch files and are not kept.
The split was not built; rows K1 to K3 stand for the next attempt, and
review P2 stays open (``lodica:review:k_drive``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - KS does not step with PM. Its low switch comes two gates after PM's
       timing signal, so PM's TG is 6 to 11 ns ahead, and A peaks at +136
       to +186 mV early in Phi2 at 0.5 pF (+173 to +208 mV for the single
       K), B rising by 115 to 152 mV. A wider low switch at slow_cold runs
       ahead of PM's slow TG tail, and A dips to -72 mV.
     - serious
     - Drive PM's TG and KS's switches from the same nets or equal delays,
       set both time constants with matched series resistors, and size KS
       never faster than PM.
     - Not built (``lodica:review:k_drive``).
   * - K2
     - The preset leaves the trim level at VCMI, 0.2 to 0.4 V below where
       it must settle, and with 11 trim units the loop closes about 25 %
       of the error a period: VA,cm is still -6 to -9 mV at the fifth
       period after the wake count.
     - serious
     - Preset Cf's far plate from a divider tap near 0.48 V during the wake
       count.
     - Not built.
   * - K3
     - The loop amplifier balances with its output near 0.10 to 0.11 V.
       Held at the trim level of 0.38 to 0.57 V it needs -1.16 to -1.74 mV
       of offset, and VA,cm settles at -2.06 to -2.62 mV at tt and
       fast_hot.
     - serious
     - Balance the second stage near 0.45 V, or raise the DC gain to about
       1500.
     - Not built.

Cases that the reviewer found fine: the trim level settles at 0.35 to
0.57 V, within 30 mV of the charge balance; the loop's range keeps at least
0.25 V of margin at every corner; the loop's sign holds; PM, K and KS sit
within 1 uV of VSS in power-down. The reviewer would take 15 and 12 units,
which centres the trim level in the loop's range.
