.. ----------------------------------------------------------------------------
.. ci_budget.rst  Measured cost of each part of CI
.. ----------------------------------------------------------------------------

=========
CI budget
=========

1. Parts of CI
==============

``.ci/run`` runs the unit tests, rebuilds every generated file and compares it with the committed one, netlists and draws every cell, runs ``signoff run signoff/dll.toml`` and checks the predicted cell delay against the extracted cell. The characterisation is the largest part, because the committed sweep tables are rebuilt and compared byte for byte.

The following table gives the times of a run of ``.ci/run`` on a clean clone of main at the commit that added this file, with an empty HOME, on the 8-core machine. The wall times are those that ``.ci/run`` prints. The CPU time of the characterisation comes from its own timing file (``build/run/characterise/timing.txt``).

=====================  ==========  =========================================
Part                   Wall        Contents
=====================  ==========  =========================================
Unit tests             68 s        Eight tcltest suites, 78 cases
Rebuild and compare    274 s       ``montage characterise`` (about 25 CPU min on 7 runs at once), ``size cell``, schematic, netlist and layout
signoff                10 s        drc, lvs and pex of ``gdc``, lock, spec rows (all pending)
check-cell             3 s         One fixture run with the extracted ``gdc``
Whole ``.ci/run``      5 min 54 s  25 min 23 s of user CPU
=====================  ==========  =========================================

2. Two cores
============

The same run under ``taskset -c 0,1`` is recorded in section 3 once it has been made. On two cores the characterisation runs one ngspice at a time, so it takes about 25 minutes, and the whole run is expected near 30 minutes, inside the 60 minutes that CI allows.
