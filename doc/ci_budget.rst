.. ----------------------------------------------------------------------------
.. ci_budget.rst  Measured cost of each part of CI
.. ----------------------------------------------------------------------------

=========
CI budget
=========

1. Parts of CI
==============

``.ci/run`` runs the unit tests, rebuilds every generated file and compares it with the committed one, netlists and draws every cell, runs ``signoff run signoff/dll.toml`` and checks the predicted cell delay against the extracted cell. The characterisation is the largest part, because the committed sweep tables are rebuilt and compared byte for byte.

The following table gives the times of a run of ``.ci/run`` on a clean clone of main at the commit that added the line ``vcdl``, with an empty HOME, on the 8-core machine. The wall times are those that ``.ci/run`` prints. The CPU time of the characterisation comes from its own timing file (``build/run/characterise/timing.txt``).

=====================  ==========  =========================================
Part                   Wall        Contents
=====================  ==========  =========================================
Unit tests             112 s       Eleven tcltest suites, 119 cases, with 9 Magic runs of the layout rule cases
Rebuild and compare    271 s       ``montage characterise`` (24 CPU min on 7 runs at once), ``size cell``, schematics, netlists, layouts, layout rule check
signoff                29 s        drc, lvs and pex of ``gdc``, ``tbuf`` and ``vcdl``, the ``accuracy`` bench at five corners (about 25 CPU s each), the ``no_dummy`` fault
check-cell             4 s         One fixture run with the extracted ``gdc`` and ``tbuf``
Whole ``.ci/run``      6 min 56 s  30 min 14 s of user CPU
=====================  ==========  =========================================

2. Two cores
============

The same script under ``taskset -c 0,1``, at the commit before the line was added, took 26 min 2 s (tests 78 s, rebuild 1470 s, signoff 11 s, check-cell 3 s), because the characterisation runs one ngspice at a time there. The line adds about 3 CPU minutes, so a two-core run is expected near 30 minutes, inside the 60 minutes that CI allows. The characterisation is the part to watch as the sweeps grow.
