CI budget
=========

CI must end within 60 minutes on a 2-core machine. The figures below are from
one ``.ci/run`` on a clean clone of main at commit ede49f5, run of
2026-12-21 on this machine (8 cores) with the run held to two cores by
``taskset -c 0,1``. The stage times come from the stamps that ``make check``
prints, the check times from signoff's own report, and the bench times from
the run folders under ``build/signoff/ossa/spec`` (deck written to log last
written). The run was green in 709 s (SIGNOFF OPEN, 207 tests passed).

Stages
------

==================================================  ==========
Stage                                               wall time
==================================================  ==========
``make all``: gm/ID sweeps, sizing of the           61 s
amplifier, the network and the clock generator
(nine delay runs), schematics, netlists, Magic
layouts
``signoff run signoff/ossa.toml``                   615 s
tcltest suites (``tests/all.tcl``)                  33 s
==================================================  ==========

Sign-off checks
---------------

==========  ==========  ==============================================
Check       wall time   what runs
==========  ==========  ==============================================
drc         24 s        KLayout deck on ``ossa_amp`` and ``ossa_clkgen``
lvs         5 s         Magic extraction and Netgen
pex         15 s        rc extraction of ``ossa_amp``, c of ``ossa_clkgen``
spec        614 s       nine bench runs, two at a time
==========  ==========  ==============================================

Bench runs on the extracted netlist, one ngspice thread each:

============  =====  =========  ========
Bench         tt     slow_cold  fast_hot
============  =====  =========  ========
amp_ac        94 s   126 s      89 s
amp_startup   13 s   12 s       13 s
clkgen        219 s  215 s      216 s
============  =====  =========  ========

The clkgen testbench simulates 18 us of the 345-device cell with a 2 ns
step limit; with the rc netlist it ran 13 times slower than on the
schematic, which is why the cell is extracted with capacitance only
(``doc/clkgen.rst``).

The gm/ID sweeps take 6 s with three runs at a time, and 11 s one run at a
time. The behavioural OSSA bench takes about 0.2 s a run. Most of the
amp_ac time is its operating point: it holds six copies of the extracted
cell, and the nodesets and the 10 Gohm shunts of the testbench are what keep
Newton's iteration from falling back to the slow transient operating point.

Transfer bench on the schematic
-------------------------------

The transfer bench simulates 74.3 us of the whole block (481 device and
sub-cell lines in its schematic netlist) on the schematic of ``ossa``,
with 20 fF node shunts, second-order Gear and a 2 ns step limit
(``doc/ossa.rst``). Each run below was one ``signoff sim signoff/ossa.toml
transfer --corner CORNER --schematic`` on a core of its own, on this
machine:

==========  =============================================
Corner      wall time
==========  =============================================
tt          31 min
slow_cold   31 min
fast_hot    5 min, then "timestep too small" at 13.2 us
==========  =============================================

The plan allows 4 minutes a run. With two runs at a time beside the nine
cell runs above, the transfer runs add about 34 minutes to the sign-off
stage, so a CI run comes to about 47 minutes, against 60. A fast_hot run
that reached its end would add another 26 minutes and overrun, so the bench
must get faster before that corner runs through: the step limit and the
reltol of 3e-4 are the first things to lift once the Schmitt trigger
simulates (review P7), and the last two dC steps are needed by no row.
