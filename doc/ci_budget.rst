CI budget
=========

CI must end within 60 minutes on a 2-core machine. The figures below are from
one ``.ci/run`` on a clean clone of main on this machine (8 cores), run of
2026-12-20. In that run one layout test failed (a GDS reader case that has
since been fixed), which does not change the times. The stage times come
from the stamps that ``make check`` prints, the check times from signoff's
own report, and the bench times from the run folders under
``build/signoff/ossa/spec``. The last green run on a clean clone took 140 s
in all, with drc at 13 s and spec at 124 s.

Stages
------

==================================================  ==========
Stage                                               wall time
==================================================  ==========
``make all``: gm/ID sweeps, sizing, schematic,      11 s
netlist, Magic layout
``signoff run signoff/ossa.toml``                   138 s
tcltest suites (``tests/all.tcl``)                  about 5 s
whole ``.ci/run``                                   154 s
==================================================  ==========

Sign-off checks
---------------

==========  ==========  ==============================================
Check       wall time   what runs
==========  ==========  ==============================================
drc         18 s        KLayout deck on ``ossa_amp``
lvs         2 s         Magic extraction and Netgen
pex         5 s         rc extraction, 859 wiring resistors
spec        136 s       six bench runs, three at a time
==========  ==========  ==============================================

Bench runs on the extracted netlist, one ngspice thread each:

============  =====  =========  ========
Bench         tt     slow_cold  fast_hot
============  =====  =========  ========
amp_ac        92 s   131 s      70 s
amp_startup   16 s   20 s       18 s
============  =====  =========  ========

The gm/ID sweeps take 6 s with three runs at a time, and 11 s one run at a
time. On two cores the spec check would run its six benches two at a time,
which sums to about 220 s of bench time against the 60 minutes. Most of the
amp_ac time is its operating point: it holds six copies of the extracted
cell, and the nodesets of the testbench are what keep Newton's iteration from
falling back to the slow transient operating point.
