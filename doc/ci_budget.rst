CI budget
=========

CI must end within 60 minutes on a 2-core machine. The figures below are from
one ``.ci/run`` on a clean clone of main at commit 85f9c05, run of
2026-12-20 on this machine (8 cores) with the run held to two cores by
``taskset -c 0,1``. The stage times come from the stamps that ``make check``
prints, the check times from signoff's own report, and the bench times from
the run folders under ``build/signoff/ossa/spec``. The run was green
(SIGNOFF OPEN, 167 tests passed).

Stages
------

==================================================  ==========
Stage                                               wall time
==================================================  ==========
``make all``: gm/ID sweeps, sizing of the           14 s
amplifier and the network, schematic, netlist,
Magic layout
``signoff run signoff/ossa.toml``                   188 s
tcltest suites (``tests/all.tcl``)                  29 s
==================================================  ==========

The tests take longer than before because ``tests/ossa.test`` runs amp_ac
once on the schematic at tt (about 7 s) and the bias core at each corner.

Sign-off checks
---------------

==========  ==========  ==============================================
Check       wall time   what runs
==========  ==========  ==============================================
drc         22 s        KLayout deck on ``ossa_amp``
lvs         2 s         Magic extraction and Netgen
pex         11 s        rc extraction
spec        186 s       six bench runs, two at a time
==========  ==========  ==============================================

Bench runs on the extracted netlist, one ngspice thread each:

============  =====  =========  ========
Bench         tt     slow_cold  fast_hot
============  =====  =========  ========
amp_ac        86 s   117 s      90 s
amp_startup   11 s   13 s       13 s
============  =====  =========  ========

The gm/ID sweeps take 6 s with three runs at a time, and 11 s one run at a
time. The behavioural OSSA bench takes about 0.2 s a run. Most of the
amp_ac time is its operating point: it holds six copies of the extracted
cell, and the nodesets of the testbench are what keep Newton's iteration from
falling back to the slow transient operating point.
