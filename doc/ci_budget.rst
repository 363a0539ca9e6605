.. ----------------------------------------------------------------------------
.. ci_budget.rst  Measured cost of each part of CI
.. ----------------------------------------------------------------------------

=========
CI budget
=========

1. Parts of CI
==============

``.ci/run`` runs the unit tests, rebuilds every generated file and compares it with the committed one, netlists and draws every cell, runs ``signoff run signoff/dll.toml`` and checks the predicted cell delay against the extracted cell. The characterisation is the largest part, because the committed sweep tables are rebuilt and compared byte for byte.

The following table gives the times of a run of ``.ci/run`` on a clean clone of main at the commit that put the guard's ``acquire40`` case at ff_cold (issue 8), with an empty HOME, on the 8-core machine with nothing else running. The wall times are those that ``.ci/run`` prints; the CPU times are user CPU.

=====================  ===========  ==============================================================
Part                   Wall         Contents
=====================  ===========  ==============================================================
Unit tests             156 s        Nineteen tcltest suites, 301 cases, with the Magic runs of the layout rule cases
Rebuild and compare    347 s        ``montage characterise`` with the logic chain (8 runs at once), ``size cell``, ``size dll``, schematics, netlists, the logic cells, the detector's placement and routing by OpenROAD, six layouts, layout rule checks
signoff                575 s        drc, lvs and pex of six cells, the ``accuracy`` bench at five corners, the 21 ``guard`` runs, the ``no_dummy`` fault
check-cell             17 s         One fixture run with the extracted ``gdc`` and ``tbuf``
cp-bench               25 s         Fifteen runs of the schematic pump
check-cp               64 s         Ten runs of the extracted pump
Whole ``.ci/run``      19 min 44 s  106 min 17 s of user CPU and 56 s of system CPU
=====================  ===========  ==============================================================

2. Benches
==========

The following table gives the CPU time of each bench in that run: for ``guard`` the ngspice CPU that the bench prints (``cpu_s``, read from /proc), for ``accuracy`` and the characterisation the sum of ngspice's own elapsed time over the runs (at most eight at once on eight cores, so close to their CPU), and for the pump benches, which print neither, the wall time of their part.

=============================  ==============  ===============================================================
Bench                          CPU             Runs
=============================  ==============  ===============================================================
``guard``                      3559 s          21 runs of the extracted detector, 15 to 63 cycles each, 2.9 to 8.4 CPU s a cycle
``montage characterise``       1819 s          572 ngspice runs of the sweep tables and the logic chain
``accuracy``                   412 s           15 runs of the extracted line: five corners at the lock VCTRL, at VDD and at the pump's floor
``cp`` bench                   25 s wall       fifteen runs of the schematic pump, four at a time
``check cp``                   64 s wall       ten runs of the extracted pump
``check cell``                 1 s             one fixture run
=============================  ==============  ===============================================================

The ``guard`` bench is 56% of the CPU of ``.ci/run``, against 8 CPU minutes in the plan (architecture 4.2). The plan assumed about 2 s a cycle; the extracted detector has 725 devices (641 after lvs merges the fingers) and costs 5.2 CPU s a cycle in ``correct50`` at tt, with eight runs sharing the machine. Run alone, the same case took 244 CPU s (6.4 s a cycle) in an earlier run, so sharing does not change the figure much. The detector's devices are the lever: keeper latches in place of the flops' clocked feedback would save about 70 devices (review PD6), and the ``tap``, ``lock`` and ``jitter`` benches of the whole line pay for every one of them at each time step.

The make file now starts as many characterisation runs as there are cores (``JOBS`` defaults to ``nproc``, not ``nproc`` less one), so a 2-core machine runs two at a time.

3. Two cores
============

The same script under ``taskset -c 0,1``, on a clean clone of the next commit, which changed only documents, with an empty HOME, while other work used the other six cores, took 46 min 55 s: tests 168 s, rebuild 825 s, signoff 1643 s, check-cell 19 s, cp-bench 79 s and check-cp 81 s, with 84 min 51 s of user CPU and 47 s of system CPU. It ended SIGNOFF OPEN with ``301 passed, 0 failed``. The make file ran two characterisation runs at a time there (``JOBS`` is ``nproc``), and signoff two guard runs at a time, so the 59 CPU minutes of the ``guard`` bench take about 30 minutes of the wall time. The run is inside the 60 minutes that CI allows by 13 minutes, and the ``guard`` bench is the part to watch: every case added at two corners costs 2 to 4 more minutes on two cores. The user CPU is lower than on 8 cores because eight runs at once share the machine's caches and memory bandwidth.

4. Locked line
==============

The locked line adds to CI its layout (one Magic run, a few seconds), its drc, lvs and pex in signoff (909 devices, a few seconds each), the layout rule check of ``dll.gds`` with its seven test cases, the ``montage layout`` and ``tap`` test suites, and the ``sizing`` bench, which reads one number. Their times were not measured apart. ``.ci/run`` on a clean clone of the commit that added the locked line, with an empty HOME on 8 cores, took 20 min 18 s: tests 134 s (349 cases), build 341 s, signoff 601 s, check-cell 25 s, cp-bench 36 s and check-cp 81 s, with 96 min 22 s of user CPU. Scratch ngspice runs used one or two of the cores during it. It ended SIGNOFF OPEN with ``349 passed, 0 failed``.

The ``tap`` bench is not in CI. ``signoff sim signoff/tap.toml tap --corner tt`` on 20 December 2026 gave the CPU times of the following table, as the bench prints them (``cpu_s``), with one ngspice run at a time while other work, two CI runs among it, shared the machine. The eleven runs took 7144 CPU s (1 h 59 min).

==================  ======  ==========  ================
Run                 Cycles  CPU s       CPU s a cycle
==================  ======  ==========  ================
tt                  46      644.1       14.0
tt, 10 samples      46      561 to 756  12.2 to 16.4
==================  ======  ==========  ================

A scratch run of the extracted ``dll`` alone at tt took 571.8 CPU s for 40 cycles (14.3 s a cycle). At about 13 CPU s a cycle the bench's five corners and ten samples cost about 2.5 CPU hours, twice the whole budget, which is why its rows stay open (review LL6).

5. Locked line with the tap bench
=================================

The ``tap`` bench now runs in CI at the five corners and on the ten mismatch samples, and the planted fault ``tap9_half_nmos`` runs its ``dnl_lsb`` row at the five corners again. The following table gives the times of ``.ci/run`` on a clean clone of main on 21 December 2026, with an empty HOME, on the 8-core machine, at the commit that added the pending row of ``tap9_half_nmos``. A ``signoff sim`` run of one ngspice process shared the machine during the first 13 minutes.

=====================  ===========  ==============================================================
Part                   Wall         Contents
=====================  ===========  ==============================================================
Unit tests             186 s        374 cases
Rebuild and compare    355 s        ``montage characterise`` (574 delay runs, 1677 CPU s), ``size cell``, ``size dll``, schematics, netlists, layouts, layout rule checks
signoff                1733 s       drc, lvs and pex, the ``accuracy``, ``tap`` and ``guard`` benches (1141 s), the faults ``no_dummy`` and ``tap9_half_nmos`` (591 s)
check-cell             21 s         One fixture run with the extracted ``gdc`` and ``tbuf``
cp-bench               32 s         Fifteen runs of the schematic pump
check-cp               61 s         Ten runs of the extracted pump
Whole ``.ci/run``      39 min 49 s  203 min 25 s of user CPU and 82 s of system CPU
=====================  ===========  ==============================================================

It ended SIGNOFF OPEN with ``374 passed, 0 failed``. The CPU time of the benches of that run, as they print it (``cpu_s``), is given in the following table.

==========================  =======  ==========================================================
Bench                       CPU s    Runs
==========================  =======  ==========================================================
``tap``                     4273     15 runs of 44 cycles, 240 to 308 s each, 5.5 to 7.0 s a cycle
``tap`` under the fault     1325     5 runs of 44 cycles, 228 to 329 s each
``guard``                   3733     21 runs, 4.4 to 8.9 s a cycle
``montage characterise``    1694     574 ngspice runs of the sweep tables and the logic chain
==========================  =======  ==========================================================

The next run of ``.ci/run`` on a clean clone (f9bc04c, which changed only documents and the pending list), with nothing else on the machine, took 34 min 58 s with 180 min 27 s of user CPU: tests 127 s, build 282 s (the characterisation's delay runs 1466 CPU s), signoff 1556 s, check-cell 22 s, cp-bench 33 s and check-cp 78 s. Its benches took 3976 CPU s for the ``tap`` runs (230 to 299 s each), 1413 s for the ``tap`` runs under the fault and 2867 s for the ``guard`` runs, and every figure of the rows came out as in the first run. It ended SIGNOFF OPEN with ``374 passed, 0 failed``.

The whole run takes 180 to 203 CPU minutes, against the 120 that would let a machine of two cores finish within the 60 minutes of CI. On 8 cores it ends in 35 to 40 minutes. The ``tap`` bench and its fault take 89 to 93 CPU minutes and the ``guard`` bench 48 to 62. This is over the budget and stands as ``misses:ci-budget``. The plan's estimate assumed about 450 devices in the extracted ``dll`` and 25 cycles a run, while the line has 1084 and each run needs two trim runs and 28 measured cycles to settle (``misses:tap-settling``). The detector's devices remain the lever (review LL7): it holds 761 of the 1084, and every closed-loop and guard run pays for each of them at each step. KLU, which the ``tap`` and ``guard`` decks now use, and the 50 ps step limit in place of 20 ps brought a cycle of the ``dll`` from 14 to 16 CPU s to 5.5 to 7.0 CPU s. On 8 cycles of the first ``dll`` at tt, KLU alone took 0.59 of the default solver's CPU at a 20 ps step, and KLU with a 50 ps step 0.37. The ``guard`` runs took 3733 CPU s against 3559 s before, with KLU and the pump (27 more devices) added; KLU's share there was not measured apart. The run under ``taskset -c 0,1`` was not made.

6. Two cores and six
====================

The run under ``taskset -c 0,1`` was made on a clean clone of b0408fb with an empty HOME, while a second clean clone of the same commit ran ``.ci/run`` under ``taskset -c 2-7`` (``nproc`` then reads 6, so the make file and signoff start six runs at once). The two shared the machine's memory and caches for the first 37 minutes. The following table gives both runs.

=====================  ===============  ===============
Part                   Two cores        Six cores
=====================  ===============  ===============
Unit tests             131 s            141 s
Rebuild and compare    918 s            379 s
signoff                4528 s           1614 s
check-cell             19 s             16 s
cp-bench               95 s             18 s
check-cp               110 s            55 s
Whole ``.ci/run``      96 min 41 s      37 min 2 s
User CPU               161 min 58 s     170 min 22 s
=====================  ===============  ===============

Both ended SIGNOFF OPEN with ``380 passed, 0 failed``. On six cores the ``tap`` bench took 4030 CPU s for its 15 runs (229 to 300 s each), the ``tap`` runs under ``tap9_half_nmos`` 872 s for five (148 to 211 s each) and the ``guard`` bench 2571 CPU s for 21 runs. On two cores the whole run took 96 min 41 s, 37 minutes over the 60 that CI allows, and signoff alone 75 min 28 s. The user CPU was lower there than on six cores (162 against 170 minutes), which points to the caches and memory bandwidth that more runs at once share. The budget stays over, as ``misses:ci-budget``, and the ``tap`` bench with its fault (82 CPU minutes here) and the ``guard`` bench (43) are the parts to cut.

The runs outside CI of this step took the following CPU times: ``tap_start`` 199 s at tt and 180 s at ss_hot (30 cycles each, 6.0 to 6.6 s a cycle), and ``pfd_figures.tcl`` on the present detector 175 s at tt, 161 s at ss_hot and 190 s at ff_cold. The run of ``.ci/run`` on a clean clone of 04fdc71, which brought ``tap9_half_nmos`` on MN2S into CI, took 43 min 37 s and 196 min 23 s of user CPU on 8 cores, with a characterisation of four runs at a time and scratch simulations beside it.

7. Settled tap bench
====================

The ``tap`` bench now measures the settled loop, with a search of 16 cycles and 2 to 4 closed runs of 23 cycles at a 20 ps step limit (*Locked line dll*, section 4.1). The following table gives the times of ``.ci/run`` on a clean clone of main at 6597908, with an empty HOME, on the 8-core machine, on 22 December 2026, with nothing else running but the scratch runs of one or two ngspice processes for the first 20 minutes.

=====================  ===========  ==============================================================
Part                   Wall         Contents
=====================  ===========  ==============================================================
Unit tests             117 s        393 cases
Rebuild and compare    211 s        characterisation, sizing, schematics, netlists, layouts, layout rule checks
signoff                2998 s       drc, lvs and pex; the ``accuracy``, ``tap`` and ``guard`` benches (1528 s); the faults ``no_dummy`` and ``tap9_half_nmos`` (1469 s)
check-cell             18 s         One fixture run
cp-bench               20 s         Fifteen runs of the schematic pump
check-cp               45 s         Ten runs of the extracted pump
Whole ``.ci/run``      56 min 50 s  284 min 9 s of user CPU and 83 s of system CPU
=====================  ===========  ==============================================================

It ended SIGNOFF OPEN with ``393 passed, 0 failed``. The ``tap`` bench took 9540 CPU s for its 15 runs (430 to 757 s each, 68 to 114 cycles), against 4273 s before, the ``guard`` bench 1988 CPU s for 21 runs, and the ``tap`` runs under ``tap9_half_nmos`` 621 to 822 s each. signoff runs a fault's copy on four cores, so the five runs of the fault take two rounds and the fault check as long as the whole ``spec`` check. The run is inside the 60 minutes of CI by about 3 minutes on eight cores and far outside it on two, which was not run; it stands as ``misses:ci-budget``. The levers are the closed runs: each run after the first costs 23 cycles and the loop closes only 3 to 12% of its distance a cycle (*Locked line dll*, section 4.2).

The runs outside CI took the following CPU times: ``tap_step10`` 1073 s at tt (92 cycles) and 940 s at ff_cold (79 cycles).
