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
PD       input     power-down, active high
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
gap stage, a slow rising edge of a long PMOS into a gate capacitor, so
the outgoing phase falls before the incoming one rises. Two nest stages
after each outer phase start Phi3 and Phi4 later still. Phi3 ends a few ns
after the CLK edge that ends Phi1 one line delay later, so Phi3 ends about
Td before Phi1; the hold loop settles the charge that C2's switches inject
in that window. Phi4 ends the same way inside Phi2.

PD release first turns on the header, then a slow stage releases the
internal reset about 10 ns later, so the counter always starts from zero.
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
* Line length: Td must be at least five hold-loop time constants (design
  review N1 and C2) and Phi3, half a period less Td and 30 ns of overhead,
  at least four. LODICA runs the line with its Schmitt trigger at each
  corner at two lengths, fits Td, takes the least length that holds the
  window at every corner, rounded up to 10 um, and confirms both bounds at
  that length with a third run.

The hold-loop time constants are 1/(2 pi f) at the hold-loop crossover of
amp_ac on the extracted amplifier (``doc/amplifier.rst``): 39, 46 and 33 ns
at tt, slow_cold and fast_hot.
