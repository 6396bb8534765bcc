CI budget
=========

CI must end within 60 minutes on a 2-core machine. The figures below are from
one ``.ci/run`` on a clean clone of main at commit 78e6a1a, run of
2026-12-21 on this machine (8 cores) with the run held to two cores by
``taskset -c 0,1``. The stage times come from the stamps that ``make check``
prints, the check times from signoff's own report, and the bench times from
the run folders under ``build/signoff/ossa/spec`` (deck written to log last
written). The run was green in 2213 s (SIGNOFF OPEN, 328 tests passed).

Stages
------

==================================================  ==========
Stage                                               wall time
==================================================  ==========
``make all``: gm/ID sweeps, sizing of the           91 s
amplifier, the network, the clock generator and
the top cell's new cells, schematics, netlists,
Magic layouts
``signoff run signoff/ossa.toml``                   2054 s
tcltest suites (``tests/all.tcl``)                  68 s
==================================================  ==========

Sign-off checks
---------------

==========  ==========  ==============================================
Check       wall time   what runs
==========  ==========  ==============================================
drc         174 s       KLayout deck on ``ossa_amp`` and ``ossa_clkgen``
lvs         4 s         Magic extraction and Netgen
pex         25 s        rc extraction of ``ossa_amp``, c of ``ossa_clkgen``
spec        2052 s      twelve bench runs, two at a time
==========  ==========  ==============================================

Bench runs on the extracted netlist, one ngspice thread each:

============  =====  =========  ========
Bench         tt     slow_cold  fast_hot
============  =====  =========  ========
amp_ac        116 s  143 s      121 s
amp_startup   13 s   16 s       16 s
clkgen        288 s  277 s      261 s
============  =====  =========  ========

The clkgen testbench simulates 18 us of the 345-device cell with a 2 ns
step limit; with the rc netlist it ran 13 times slower than on the
schematic, which is why the cell is extracted with capacitance only
(``doc/clkgen.rst``). Most of the amp_ac time is its operating point: it
holds six copies of the extracted cell, and the nodesets and the 10 Gohm
shunts of the testbench are what keep Newton's iteration from falling back
to the slow transient operating point.

Transfer bench on the schematic
-------------------------------

The transfer bench simulates 53.3 us of the whole block (about 480 device
and sub-cell lines in its schematic netlist) on the schematic of ``ossa``,
with 20 fF node shunts, second-order Gear and a 2 ns step limit
(``doc/ossa.rst``). In the ``.ci/run`` of commit 78e6a1a (a clean clone,
``taskset -c 0,1``, green in 37 min, SIGNOFF OPEN, 328 tests passed) the
runs took:

==========  =============================================
Corner      wall time
==========  =============================================
tt          2.6 min, then "timestep too small" at 5.2 us
slow_cold   29.8 min
fast_hot    11.8 min, then "timestep too small" at 21.7 us
==========  =============================================

That run spent 91 s building, 34 min in sign-off (the transfer runs beside
the nine cell runs, two at a time) and 68 s in the test suites. The plan
allows 4 minutes a transfer run. A tt and a fast_hot run that reached their
end would take about 30 minutes each, and CI would overrun 60 minutes, so
the bench must get several times faster before every corner runs through.
The step limit and the reltol of 3e-4 are the first things to lift once the
schematic simulates (review P7); the run's own length was cut from 74.3 to
53.3 us already.
