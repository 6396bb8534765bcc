Clock generator
===============

``ossa_clkgen`` makes the switch phases of the OSSA converter from a 1 MHz
CLK of 50 % duty. Phi1 is the hold and reset phase and lies in the CLK-low
half, Phi2 is the conversion phase in the CLK-high half, each late by one
line delay Td. Phi3 is nested in Phi1 and Phi4 in Phi2. Every gate is drawn
from our own transistors; the gate list is in ``lodica/clkgen.tcl`` and the
schematic ``xschem/ossa_clkgen.sch`` is written from it by
``make draw-clkgen`` and sized by ``make``.

Ports
-----

======== ========= =====================================================
port     direction meaning
======== ========= =====================================================
VDD, VSS supply    1.2 V +/-10 %
CLK      input     1 MHz, 50 % duty; Phi1 follows CLK low, Phi2 CLK high
PD       input     power-down, active high. Hold PD high while VDD ramps;
                   the wake counter is cleared only when PD is released.
PH1      output    Phi1, hold and reset; held high for the wake count
PH2      output    Phi2, conversion; held low for the wake count
PH3      output    Phi3, nested in Phi1, runs during the wake count
PH4      output    Phi4, nested in Phi2, runs during the wake count
PM       output    proof-mass drive timing, high from the start of Phi2
                   until just before Phi3 rises; low for the wake count
WAKE     output    high for the wake count after PD falls
STROBE   output    output sampling strobe: within Phi3 from the fifth held
                   output on, falls before Phi3
PH1B ... output    complements of PH1 to PH4, PM and WAKE
======== ========= =====================================================

In power-down every true output is held at VSS and every complement at
VDD, so no transmission gate of the switch network conducts.

Operation
---------

CLK enters one NOR gate with PD, so the clock stops at the first gate in
power-down. Each CLK edge starts an RC line (a PMOS and an rppd resistor
charging an NMOS gate capacitor, discharged at once by an NMOS) whose
Schmitt trigger gives a rising edge Td after the CLK edge. The two delayed
edges set and clear a cross-coupled NOR pair. Each latch output passes a
gap stage, a slow rising edge of a weak PMOS into a gate capacitor, so
the outgoing phase falls before the incoming one rises. Two nest stages
after each outer phase start Phi3 and Phi4 later still. Phi3 ends one late
stage after the CLK edge that ends Phi1 one line delay later, so Phi3 ends
Td less the late stage before Phi1; the hold loop settles the charge that C2's switches inject
in that window. Phi4 ends the same way inside Phi2.

PD release first turns on the header, then a slow stage releases the
internal reset about 10 ns later, so the counter always starts from zero.
The slow stage's output RDY is clamped to VSS in power-down, so every
release makes the reset pulse, however short the power-down was.
A four-bit ripple counter of six-NAND flip-flops counts the falling edges
of Phi3. Until it reaches eight, Phi1 is held high, Phi2 and PM are held
low and Phi3 and Phi4 run, so the CMFB capacitors reach their working
charge. From eight on, normal operation runs, and from twelve STROBE is
enabled and the count stops.

Each output pair has two pre-driver inverters and two final inverters. The
complement's final stage is on VDD with a two-NMOS pull-down and its input
clamped to VSS in power-down. The true output's final stage sits behind
the header and is clamped to VSS.

Sizing
------

``lodica clkgen size`` (``make``) sizes the cell from the design file
(``designs/ossa.tcl``, clkgen section) and writes
``build/lodica/ossa_clkgen.sizes``:

* Loads: the planned switch gates of each output and the amplifier's own
  CMFB switches on Phi3 and Phi4, at the gate capacitance of the slow_cold
  tables, plus 20 fF of wiring.
* Final drivers: the width that moves the heavier output of the pair by
  80 % of VDD in 1 ns at the saturated current of the slow_cold tables;
  pre-drivers at a taper of 4. With the planned switches every driver comes
  out at the least width (0.3 and 0.5 um).
* Header: three times the PMOS width of the drivers behind it, L 0.5 um.
* Decap on VDDC: the true outputs' loads over a 10 % droop.
* Line length: the window from the end of Phi3 to the end of Phi1, Td
  less the late stage, must hold five hold-loop time constants (design
  review N1 and C2), and Phi3, half a period less Td, the gap and two nest
  stages plus the late stage, must last four. LODICA runs the line with its
  Schmitt trigger and one of each slow stage at each corner, with 150 fF
  of wiring on every node, at two lengths. It fits Td, takes the least
  length that holds the window at every corner, rounded up to 10 um, and
  confirms both bounds at that length with a third run, together with
  gap, nest and late stages of at least twice the 3 ns margin.
* Slow stages: gap, nest, late and reset stages are a 0.3/0.5 um PMOS
  into a 4/4 um NMOS gate capacitor, fixed in the design file.

The hold-loop time constants are 1/(2 pi f) at the hold-loop crossover of
amp_ac on the extracted amplifier (``doc/amplifier.rst``): 39, 46 and 33 ns
at tt, slow_cold and fast_hot. They were read with CH of 10 units (0.5 pF).
CH is now 8 units (0.4 pF, ``doc/ossa_analysis.rst``); the window figures of
this note were not worked again with it (``lodica:review:phi3_end``).

Timing and currents
-------------------

The clkgen testbench (``benches/clkgen.sp``) drives CLK at 1 MHz with 2 ns
edges, holds PD high for 2 us and loads each output with LODICA's planned
load rounded up to 5 fF. It reads the edges at half VDD in the period that
starts after 15 us, when the wake count is over and STROBE runs at every
corner. It then asserts PD again from 17.95 to 18.85 us, so the release
comes late in a Phi2 after 0.9 us of power-down, and counts the wake
periods and the STROBE pulses after that release. The figures below are
from ``signoff sim signoff/ossa.toml clkgen`` on the extracted cell (wiring
capacitance, see Layout), on the sources of the commit that brings this
table.

========================================  =======  =========  ========  ===========
figure                                    tt       slow_cold  fast_hot  row
========================================  =======  =========  ========  ===========
Phi1/Phi2 non-overlap (ns)                13.93    20.02      11.10     at least 3
Phi3 rises after Phi1 (ns)                34.60    49.28      27.98     at least 3
Phi3 falls before Phi1 (ns)               186.68   230.72     166.70    at least 3
Phi4 rises after Phi2 (ns)                29.84    42.28      24.02     at least 3
Phi4 falls before Phi2 (ns)               188.39   234.43     167.56    at least 3
edge overhead per half period (ns)        22.92    30.67      19.04     at most 50
Phi3 width (ns)                           263.46   196.87     293.73
PM margin (ns)                            15.91    22.89      13.21     at least 3
STROBE falls before Phi3 (ns)             13.08    17.49      10.40     at least 3
wake count (periods)                      8        8          8         exactly 8
Phi2 pulses before the first STROBE       5        5          5         exactly 5
wake count after the second release       8        8          8         exactly 8
STROBE pulses in 9.5 us after it          0        0          0         none
current, PD high, CLK running (uA)        0.00013  0.000024   0.0103    at most 0.15
current at 1 MHz, four periods (uA)       15.93    12.60      22.77
========================================  =======  =========  ========  ===========

Phi3 lasts at least four hold-loop time constants at every corner (263.5,
196.9 and 293.7 ns against 156, 184 and 132 ns). The window after Phi3
holds five at slow_cold and fast_hot (230.7 and 166.7 ns against 230 and
165 ns) but 4.79 at tt (186.7 ns against 195 ns), so the hold loop leaves
0.83 % of the charge that C2's switches inject there, against 0.67 % at
five. This stands in ``signoff/pending`` (``lodica:clkgen:window``). The two
bounds leave little room: Td spreads by 1.25 from tt to slow_cold on the
extracted cell (210.2 and 263.0 ns from CLK to DA, ``make
clkgen-reading``), and the hold-loop time constant by 1.18.

The first Phi3 after PD release is short (about 65 ns at tt), because PD
falls 250 ns into the CLK-low half. The counter counts it, and the wake
count row, which counts Phi3 rising edges before the first Phi2, holds the
two to each other.

The clock generator draws 12.6 to 22.8 uA at 1 MHz, against the plan's 3 uA
for the clocks. About 6.2 pF of wiring in the layout (signoff's wiring
figure), the two line capacitors of 1 pF and the eleven slow-stage
capacitors are charged every period, and the slow edges draw crossover
current in the gates they drive. This stands in ``signoff/pending``
(``lodica:budget:clock_current``).

LODICA against the extracted cell
---------------------------------

LODICA's own runs of one line, Schmitt trigger and slow stage (``tclsh
lodica/lodica clkgen size``, after ``make``) against the testbench on the
extracted cell, at the same sources:

========================================  ======  =========  ========
figure                                    tt      slow_cold  fast_hot
========================================  ======  =========  ========
LODICA: Td (ns)                           215.3   272.6      187.4
LODICA: window Td less late stage (ns)    201.0   253.2      175.7
testbench: Phi3 falls before Phi1 (ns)    186.7   230.7      166.7
ratio LODICA / testbench                  1.08    1.10       1.05
LODICA: Phi3 (ns)                         266.8   209.4      295.3
testbench: Phi3 width (ns)                263.5   196.9      293.7
========================================  ======  =========  ========

LODICA's window leaves out the path from the CLK edge to the fall of the
other line's sense output (CK, the line's discharge and the Schmitt
trigger), which the late edge of Phi3 also takes, so it reads 5 to 10 %
long.

An earlier sizing (commit 05605d1) put no wiring on the Schmitt trigger's
output SA in LODICA's runs, and chose 270 um. On the extracted cell the
line was then 25 % slower at slow_cold (314 ns from CLK to DA against 251
ns) and Phi3 lasted only 145 ns there. The ramp on the line node was the
same in both within 30 mV; the Schmitt trigger tripped later. With a slow
input its output falls slowly at first, and the feedback device holds the
trip point up while it does, so the load on SA moves the trip point, and
the layout puts wiring on SA. LODICA's runs now put the same 150 fF on SA
as on every other node and chose 220 um. At slow_cold the line then takes
263.0 ns from CLK to DA on the extracted cell (``make clkgen-reading
CORNER=slow_cold``) against 272.6 ns in LODICA's run. A trip point near the
top of a slow ramp stays sensitive to such loads; a sense stage with its
trip point near half VDD, where the ramp is twice as steep, would be the
next step.

Power-down
----------

In power-down the header MPHDR (31.52/0.5 um, gate PD) is off and an NMOS
pulls VDDC to VSS. A node behind the header that was high discharges only
until its PMOS turns off and can hold a few hundred mV for microseconds at
slow_cold. The true outputs and the reset stage's slow node RDY are
therefore clamped to VSS, and the reset pulse at the release clears the
counter whatever the flip-flops still hold. The
complement outputs stay high through their last stages on VDD, so their
stacked NMOS stand off between VDD and VSS. ``lodica::clkgen::pd_rule``
checks on the gate list that every PMOS on VDD is the header or such a last
stage, and that every NMOS is of minimum length, stacked or a capacitor.

The leakage sum takes each device that stands off between VDD and VSS at
its width times the off current per um of the fast_hot table (VGS 0,
VDS 0.9 V). A stack is counted as its lower device alone, which leaks
more than the stack. From ``tclsh lodica/lodica clkgen size``:

============  =======  ======  ===========  =========
device        w (um)   l (um)  nA per um    nA
============  =======  ======  ===========  =========
MPHDR         31.52    0.50    0.250        7.87
MNPH1X2       0.32     0.13    2.155        0.69
MNPH2X2       0.30     0.13    2.155        0.65
MNPH3X2       0.30     0.13    2.155        0.65
MNPH4X2       0.30     0.13    2.155        0.65
MNPMX2        0.30     0.13    2.155        0.65
MNWAKEY2      0.30     0.13    2.155        0.65
sum                                         11.8
============  =======  ======  ===========  =========

The testbench reads 10.3 nA at fast_hot with PD high and CLK running, 0.87
of the sum, against the 150 nA row. At tt and slow_cold it reads 0.13 nA
and 0.02 nA.

Second reading of the testbench's figures
-----------------------------------------

The testbench computes the non-overlap, the nesting margins, the overhead,
the PM margin, the STROBE lead, the wake count and the STROBE start from
the edges that its .meas lines find, with its own control-language lines,
and counts the pulses after the second release from the run's points.
``make clkgen-reading`` runs the same testbench at tt on the extracted cell
with the ports written to a file, and reads the edges at half VDD from
that file by linear interpolation (``lodica::clkgen::crossings``, not
ngspice's .meas). The figures below are worked out from those edges by
subtraction and comparison, written out in the table, and set against what
the testbench printed in the same run.

Edges of the steady period (ns): Phi1 rises at 15987.11 and falls at
16471.85, Phi2 rises at 16496.11 and falls at 16973.19, Phi1 rises again at
16987.12. Phi3 rises at 16021.71 and falls at 16285.17, and next rises at
17021.78. Phi4 rises at 16525.95 and falls at 16784.80. PM rises at
16499.31 and next falls at 17005.87. STROBE falls at 16272.09.

After the second release at 18860 ns Phi3 rises at 19026.77 and then every
microsecond from 20021.22 to 28021.62, Phi2 first rises at 26496.46, and
STROBE does not rise before the run ends at 28400 ns.

==========================  ===============================  =========  ==========
figure                      worked from the edges            result     testbench
==========================  ===============================  =========  ==========
non-overlap                 smaller of 24.26 and 13.93       13.93      13.93
Phi3 rises after Phi1       16021.71 - 15987.11              34.60      34.6
Phi3 falls before Phi1      16471.85 - 16285.17              186.68     186.68
Phi4 rises after Phi2       16525.95 - 16496.11              29.84      29.84
Phi4 falls before Phi2      16973.19 - 16784.80              188.39     188.39
overhead                    500 - smaller of 484.74, 477.08  22.92      22.92
Phi3 width                  16285.17 - 16021.71              263.46     263.46
PM margin                   smaller of 27.46, 18.75, 15.91   15.91      15.91
STROBE lead                 16285.17 - 16272.09              13.08      13.08
wake count                  Phi3 rises before 9496.52        8          8
STROBE start                Phi2 rises before 14022.97       5          5
wake count, second release  Phi3 rises from 18860 to         8          8
                            26496.46
STROBE, second release      STROBE rises from 18860 to       0          0
                            28400
==========================  ===============================  =========  ==========

Both readings agree to the last digit printed. Before this reading, the PM
edges showed a dip of 3.6 ns at the end of each Phi2, which the testbench
did not see because it took PM's fall after Phi1 rose. PM is now an SR
latch set by Phi2 and cleared by the first nest stage, and the testbench
takes PM's fall as the first one after its rise.

Layout
------

``layout/clkgen.tcl`` draws the cell in Magic with the project's row
engine (``layout/cells.tcl``): the resistor pieces, the capacitors, then
an NMOS row and a PMOS row for each of the front end, the decode gates,
two pairs of flip-flops and the drivers with the header. Each NMOS row has
its own p+ ring, because LU.b asks for a substrate tie within 20 um of
every n+ diffusion and the routing channels are taller than that. The cell
is 62158 um2 and passes drc, lvs and pex in ``signoff run``.

The cell is extracted with wiring capacitance only (``parasitics = "c"``).
With resistance as well, the 2761 wire resistors made the testbench 13
times slower than on the schematic (the first 2 us at tt on an earlier
version of the cell: 651 s against 48 s), over an hour a corner, while a
wire's RC is a few ps against margins of 3 ns.

Simulation notes
----------------

The testbench runs in about four minutes a corner on the extracted cell
with a 2 ns step limit. On the schematic netlist the transient stops with
"timestep too small" at PD release or at the counter's first edges, with
trapezoidal and Gear integration alike; with VDDC fed from a source instead
of the header it runs through. The extracted cell, with its wiring
capacitance, runs through at all three corners. The schematic is therefore
not used for the rows.
