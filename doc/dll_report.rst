.. ----------------------------------------------------------------------------
.. dll_report.rst  Datasheet of the locked delay line
.. ----------------------------------------------------------------------------

======================
Locked line ``dll``
======================

1. Ports
========

``dll`` is the locked delay line of architecture 1: the open-loop line ``vcdl``, the detector ``pfd``, the pump ``cp`` and the loop capacitor ``loopcap`` in one drawn block. Its ports are given in the following table, in the order of its schematic's netlist (``xschem/dll.sch``, written by ``montage bench cells``).

===========  =========  ============================================================
Port         Direction  Description
===========  =========  ============================================================
CLK_REF      input      200 MHz reference, to the line's input stage and the detector's watchdog
RESET        input      Active-high start-up reset
VDD, VSS     supply     1.2 V and ground, also the substrate
TAP0-TAP16   output     Buffered taps; TAP0 is the zero point, TAP16 is compared with the next TAP0 edge
LOCKED       output     Lock flag
===========  =========  ============================================================

VCTRL, VCP and the detector's pump signals are inner nets. The line's bias makes VCP from VCTRL, and the pump and the detector's starved stages take both, so the block has no bias pin.

2. Floorplan
============

The line's row and the loop capacitor's strip, both 9.16 um high, form the top row. The detector stands 0.80 um under the line with its tap pins under the line's, so each tap wire is one straight 1.0 um Metal2 wire and TAP0's and TAP16's are equal. The pump stands right of the detector under the strip, placed so that its VCTRL riser lands in the gap between line and capacitor, and a channel of seven Metal3 tracks under the detector takes the detector's pump and bias pins to it. The outline is 164.80 x 58.78 um (9686.9 um2). The layout README (section 16) gives the places and the wiring.

``montage size dll`` predicts the outline from the same floorplan (``::montage::dll::outline``) and the detector's outline from its cells' drawn widths (``::montage::pfd::outline``): 164.8 x 58.78 um, 9686.9 um2. The first prediction, with the plan's 1500 um2 for detector and pump, was 4110 um2; the model was changed to the drawn floorplan, not the other way round.

3. Sign-off of the layout
=========================

The following figures come from ``signoff run signoff/dll.toml -j 8`` in ``.ci/run`` on a clean clone of main on 21 December 2026 (CI budget, section 5), on the layout above.

=========================  ====================================  =====================  ==========================================
Item                       Figure                                Limit                  Margin
=========================  ====================================  =====================  ==========================================
drc                        no violation                          none                   met
lvs                        939 devices and 22 ports match        none                   met
pex                        972.4 fF of wiring                    none
``area_um2``               9686.9 um2                            at most 10000 um2      313.1 um2 (3.1%)
``area_stretch_um2``       9686.9 um2                            at most 5000 um2       not met (stretch row)
``predicted_area``         9686.9 um2                            none
``area_error_pct``         0.00004%                              at most 15%            met
Layout rule check          pass                                  none                   row, dummies, ring, strip and tap wires
=========================  ====================================  =====================  ==========================================

Density and antenna rules were not run, and the wiring was extracted without resistance. The area grew by 238.5 um2 with the second enable switch of the delay cell, which widened the cell from 4.17 to 4.45 um (*Gated delay cell gdc*, section 1).

4. Closed loop
==============

4.1 Bench
---------

The ``tap`` bench (``lib/montage/tap.tcl``, ``benches/tap.tcl``) closes the loop of the extracted ``dll`` from the external reset, released 20 ps into the run, so that the detector arms from tap 8 (review LR2). VCTRL starts, by ``.ic``, at the lock VCTRL that ``size dll`` predicts. Two trim runs of 8 cycles each take the mean VCTRL of each cycle, extrapolate where it settles from the last three (Aitken's rule, at most ten last steps), and start the next run that far below it by the jump that the reset gives VCTRL in the first cycle (review LL9). The measured run lasts 28 cycles, and the figures average its last 20 whole cycles: ``locked_ns`` is the mean TAP0 to TAP16 delay over rising and falling edges, ``dnl_lsb`` the worst absolute DNL of the sixteen spacings over both senses with LSB = locked delay / 16, ``idd_ua`` the mean supply current, ``phase_rise_ps`` and ``phase_fall_ps`` TAP16 less the next TAP0 edge of each sense, and ``vctrl_ripple_mv`` VCTRL's swing within a cycle. Every tap carries the fixture's 2 fF. ngspice solves with KLU, which took 0.59 of the default solver's CPU on a 41 ns run of the first ``dll`` at tt with tap edges within 0.7 ps of it, and starts the operating point with gmin stepping, because KLU's first Newton step found the matrix singular at the PSP models' noise nodes with VCTRL held. The output step of 50 ps is also ngspice's step limit.

4.2 Figures
-----------

The run of section 3 gave the figures of the following table, the five corners and the ten mismatch samples of the ``_mc`` rows (tt with the kit's mismatch models and signoff's fixed seeds 1 to 10). The drift is the change of VCTRL over the measured cycles.

==============  =========  ========  ========  =========  =========  ========  =========  ========  ======
Run             locked ns  DNL LSB   Idd uA    Rise ps    Fall ps    Restarts  Drift mV   Ripple    CPU s
                                                                                          mV
==============  =========  ========  ========  =========  =========  ========  =========  ========  ======
tt                 4.9653    0.1006     393.4       -0.9      -73.4         0      -3.89      7.61     262
ss_hot             4.9839    0.0428     370.8      -10.8      -23.3         0      -4.70      6.90     240
ss_cold            4.9764    0.0470     374.8      -12.5      -38.7         0      -8.14      7.17     262
ff_cold            4.9495    0.1016     448.4       11.2     -118.0         0      -2.41      8.54     295
ff_hot             4.9165    0.0834     465.8      -19.5     -152.3         0      -1.83      8.33     297
tt sample 1        4.8590    0.1299     395.3      -86.6     -196.2         0      -0.51      6.84     283
tt sample 2        4.8873    0.1347     394.3      -87.0     -144.1         0      -4.54      7.05     267
tt sample 3        4.8818    0.1957     392.2        3.4     -244.1         0      -3.51      7.62     279
tt sample 4        4.9673    0.1474     392.4       44.8     -116.2         0      -4.95      8.05     308
tt sample 5        4.8913    0.1463     392.4      -36.8     -185.5         0      -3.11      7.15     300
tt sample 6        4.9070    0.1477     392.9      -28.3     -161.4         0      -2.68      7.14     296
tt sample 7        5.0612    0.1221     391.1      111.5        6.4         0      -2.80      8.99     304
tt sample 8        5.0634    0.1156     392.8       45.9       77.3         0      -1.92      7.46     301
tt sample 9        4.9949    0.1628     392.1       30.4      -44.1         0      -2.09      8.52     292
tt sample 10       4.9927    0.2664     395.0        3.9      -24.3         0      -4.52      7.70     288
==============  =========  ========  ========  =========  =========  ========  =========  ========  ======

signoff's verdict on the rows was as follows. ``dnl_lsb`` and ``dnl_mc_lsb`` are met: at most 0.102 LSB over the corners (ff_cold) and 0.266 LSB over the samples (sample 10), against 0.3. ``lock_ns`` is met at tt, ss_hot and ss_cold (4.965 to 4.984 ns) and missed at ff_cold, by 0.5 ps, and at ff_hot (4.916 ns). ``lock_mc_ns`` is met on samples 4, 9 and 10 and missed on the other seven (4.859 to 5.063 ns). ``idd_ua`` is missed at every corner (370.8 to 465.8 uA, against 300 uA). No run restarted.

The rising edges, which the detector aligns, settle within 20 ps of the next TAP0 edge at every corner (-19.5 to +11.2 ps), and within -87 to +112 ps on the samples. The falling edges run 23 to 152 ps early over the corners and up to 244 ps early on the samples. ``locked_ns`` is the mean of the two, so the rows miss where the falling edges run early: at the ff corners, where the cell's rise and fall difference is largest after the second enable switch, and on samples, where mismatch of the cells and of the shared replica can move the balance of PMOS and NMOS current (``misses:replica-mismatch``); the samples were not probed further. Before the second enable switch, in a run of the bench with one trim on the same detector at the earlier sizes, the falling edges ran 512 and 562 ps early at ss_hot and ss_cold and the rising edges 165 to 191 ps late, with ``locked_ns`` at 4.80 to 4.84 ns (review LL11).

VCTRL still drifts by 0.5 to 8.1 mV over the measured cycles, so the figures carry part of the loop's approach (``misses:tap-settling``). The cycle means of VCTRL also repeat with a period of four cycles, by about 1 mV, at every corner, which is the period of the detector's lock counter's second stage; the source of that pattern was not traced.

4.3 First cycles
----------------

The mean VCTRL of each of the 28 cycles of the measured run is given in the following list for tt and ss_hot, with the starts of the two trim runs and the measured run. No run restarted: the internal reset fell only with the external reset at the start of each run.

* tt: starts 0.56262, 0.54357, 0.54237 V; cycle means 0.5700, 0.5717, 0.5721, 0.5728, 0.5719, 0.5705, 0.5704, 0.5710, 0.5703, 0.5691, 0.5691, 0.5700, 0.5693, 0.5681, then 0.5680, 0.5687, 0.5681, 0.5670, 0.5671, 0.5681, 0.5675, 0.5664, 0.5665, 0.5674, 0.5669, 0.5660, 0.5661, 0.5671 V.
* ss_hot: starts 0.71001, 0.70954, 0.70915 V; cycle means 0.7298, 0.7311, 0.7315, 0.7322, 0.7318, 0.7304, 0.7303, 0.7308, 0.7304, 0.7291, 0.7289, 0.7296, 0.7293, 0.7280, then 0.7279, 0.7284, 0.7281, 0.7270, 0.7269, 0.7276, 0.7273, 0.7261, 0.7260, 0.7266, 0.7264, 0.7253, 0.7253, 0.7261 V.

The first cycle of each run sits above the start by the jump of review LL9 (27.6 mV at tt and 20.7 mV at ss_hot), which the trims start below the settled VCTRL to meet. The bench keeps 28 cycles of the measured run and 8 of each trim, not the 30 cycles of one run.

4.4 Step control
----------------

``signoff sim signoff/tap.toml tap_step20 --corner tt --samples 0``, the same bench with the step held at 20 ps, gave ``locked_ns`` 4.9590 ns, ``dnl_lsb`` 0.1027 LSB, rising and falling errors of -8.0 and -79.5 ps, in 527.5 CPU s. Against the bench at its 50 ps limit (4.9653 ns and 0.1006 LSB) the locked delay differs by 6.3 ps, over the 5 ps that the check allows, and the DNL by 0.002 LSB, inside its 0.02 LSB. Each run has its own trims and still drifts by about 4 mV, so the difference holds the trims' scatter as well as the step's effect; it stands as ``misses:tap-step-check``.

4.5 Against size dll
--------------------

The comparison with the predictions of ``size dll`` at tt (*Loop sizing*, section 4) is given in the following table.

=======================  ==============  ==================  ====================================
Figure                   size dll        tap bench, tt       Note
=======================  ==============  ==================  ====================================
Static phase error       39.0 ps         -0.9 ps rising      the model's error is for rising edges; the pump's charge zero on the detector alone is -24.2 ps
Supply current           230.4 uA        393.4 uA            the detector's wiring and pump drivers (misses:pfd-current-model, misses:pfd-power)
VCTRL ripple             0.338 mV        7.607 mV            the model is the pump's charge on the loop capacitor only
=======================  ==============  ==================  ====================================

The ripple that the bench measures is VCTRL's whole swing within a cycle, which holds the kicks of every starving gate on VCTRL as the line switches, and was not split into its parts. The supply current's miss was foretold by the extracted detector alone (*Phase detector and guard of the line*, section 4).

4.6 Decoupling and the pump's dummy
-----------------------------------

Two faults of a random draw passed every check of CI: both decoupling capacitors of ``vcdl`` removed, and the pump's DN dummy switch removed. Each was taken out of the extracted ``dll`` of section 3 (the devices deleted from the netlist, their wiring kept), and the ``tap`` bench was run at tt on it outside signoff, with signoff's environment variables pointing at the edited netlist, one run each. The following table gives the figures with those of the committed line.

=========================  =========  ========  =========  =========  ========
Line                       locked ns  DNL LSB   Rise ps    Fall ps    Swing mV
=========================  =========  ========  =========  =========  ========
Committed                  4.9653     0.1006    -0.9       -73.4      7.61
Without the decoupling     4.9883     0.1194    +23.2      -51.1      8.37
Without the DN dummy       4.9726     0.1009    +7.3       -66.4      8.04
=========================  =========  ========  =========  =========  ========

The decoupling keeps VCTRL's swing within a cycle 10% lower and the DNL 0.02 LSB lower, and moves the rising edges by 24 ps, so it earns a little; whether it earns its area against the jitter row is left to the ``jitter`` bench of step 6. The DN dummy moves the rising edges by 8 ps and leaves the DNL as it is. No case was found in which it matters more at these sizes, so the pump keeps the half-width dummy of *Charge pump cp*, section 1, and both faults stay listed (``misses:vcdl-decap-removed``, ``misses:cp-dn-dummy-removed``).

5. Bench cost
=============

The extracted ``dll`` holds 1084 transistors (939 after lvs merges the fingers) and 4048 wiring capacitors. Its runs of section 4.2 took 240 to 308 CPU s for 44 cycles, 5.5 to 7.0 CPU s a cycle with eight runs at once on eight cores, against about 5 s in the plan (architecture 4.2) and 14 to 16 s a cycle for the first ``dll`` with the default solver and a 20 ps step. The 15 runs took 71 CPU minutes, and the planted fault ``tap9_half_nmos`` five more runs of the ``dnl_lsb`` row, so the bench is the largest part of ``.ci/run`` (*CI budget*, section 5).

6. Open items
=============

The following items are not done and stand on ``signoff/pending``.

* ``lock_ns`` at the ff corners and ``lock_mc_ns`` on seven samples, from the falling edges (review LL11) and the detector's offset (review DV5).
* The supply current, over the 300 uA of the specification at every corner (review DV3).
* The planted fault ``tap9_half_nmos``, which the ``dnl_lsb`` row does not catch (review LL13).
* The trims' settling and the step check (``misses:tap-settling``, ``misses:tap-step-check``).
* The decoupling's worth against the jitter row (section 4.6, step 6).
* The changes of review LL3 to LL5 (the channel, the pump's supplies and VCP's decoupling) and of DV4, DV5 and DV8 (the reset's length, the detector's two sides and its release).
