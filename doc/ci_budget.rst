.. ----------------------------------------------------------------------------
.. ci_budget.rst  Measured cost of each part of CI
.. ----------------------------------------------------------------------------

=========
CI budget
=========

1. Parts of CI
==============

``.ci/run`` runs the unit tests, rebuilds every generated file and compares it with the committed one, netlists and draws every cell, runs ``signoff run signoff/dll.toml`` and checks the predicted cell delay against the extracted cell. The characterisation is the largest part, because the committed sweep tables are rebuilt and compared byte for byte.

The following table gives the times of a run of ``.ci/run`` on a clean clone of main at the commit that put the charge-pump bench into CI, with an empty HOME, on the 8-core machine while other work shared it. The wall times are those that ``.ci/run`` prints.

=====================  ==========  =========================================
Part                   Wall        Contents
=====================  ==========  =========================================
Unit tests             162 s       Thirteen tcltest suites, 174 cases, with the Magic runs of the layout rule cases
Rebuild and compare    255 s       ``montage characterise`` (24 CPU min on 7 runs at once), ``size cell``, ``size dll``, schematics, netlists, layouts, layout rule check
signoff                100 s       drc, lvs and pex of four cells, the ``accuracy`` bench at five corners with the runs at VDD and at the pump's floor, the ``no_dummy`` fault
check-cell             4 s         One fixture run with the extracted ``gdc`` and ``tbuf``
cp-bench               26 s        Fifteen pump runs, four at a time
Whole ``.ci/run``      9 min 7 s   32 min 52 s of user CPU
=====================  ==========  =========================================

2. Two cores
============

The same script under ``taskset -c 0,1`` at the commit that added the line ``vcdl`` took 29 min 37 s (tests 118 s, rebuild 1541 s, signoff 114 s, check-cell 4 s), because the characterisation runs one ngspice at a time there. The runs added since (the range spans at VDD and at the floor, about 7 CPU minutes, and the pump bench, about 1.5 CPU minutes) bring a two-core run near 35 minutes, inside the 60 minutes that CI allows. The characterisation is the part to watch as the sweeps grow.
