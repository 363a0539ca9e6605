.. ----------------------------------------------------------------------------
.. ci_budget.rst  Measured cost of each part of CI
.. ----------------------------------------------------------------------------

=========
CI budget
=========

1. Parts of CI
==============

``.ci/run`` runs the unit tests, rebuilds every generated file and compares it with the committed one, netlists and draws every cell, runs ``signoff run signoff/dll.toml`` and checks the predicted cell delay against the extracted cell. The characterisation is the largest part, because the committed sweep tables are rebuilt and compared byte for byte.

The following table gives the times of a run of ``.ci/run`` on a clean clone of main at the commit that added the check of the extracted pump, with an empty HOME, on the 8-core machine while other work shared it. The wall times are those that ``.ci/run`` prints.

=====================  ==========  =========================================
Part                   Wall        Contents
=====================  ==========  =========================================
Unit tests             114 s       Fifteen tcltest suites, 182 cases, with the Magic runs of the layout rule cases
Rebuild and compare    318 s       ``montage characterise`` (24 CPU min on 7 runs at once), ``size cell``, ``size dll``, schematics, netlists, five layouts, layout rule checks
signoff                88 s        drc, lvs and pex of five cells, the ``accuracy`` bench at five corners with the runs at VDD and at the pump's floor, the ``no_dummy`` fault
check-cell             8 s         One fixture run with the extracted ``gdc`` and ``tbuf``
cp-bench               24 s        Fifteen runs of the schematic pump, four at a time
check-cp               40 s        Ten runs of the extracted pump
Whole ``.ci/run``      9 min 52 s  39 min 59 s of user CPU
=====================  ==========  =========================================

2. Two cores
============

The same script under ``taskset -c 0,1``, at the commit that put the pump bench into CI (before the check of the extracted pump), took 31 min 12 s: tests 134 s, rebuild 1481 s, signoff 170 s, check-cell 4 s, and the pump bench. The characterisation runs one ngspice at a time there and takes most of it. The check of the extracted pump adds about 3 CPU minutes, so a two-core run is expected near 34 minutes, inside the 60 minutes that CI allows. The characterisation is the part to watch as the sweeps grow.
