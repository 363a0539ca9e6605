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
TAP0-TAP16   output     Buffered taps; TAP0 is the zero point, TAP16 is compared with the next TAP0 edge. Load every tap equally; the figures hold with 2 fF on each tap.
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

The ``tap`` bench (``lib/montage/tap.tcl``, ``benches/tap.tcl``) measures the closed loop of the extracted ``dll`` once it has settled. Every run starts from the external reset, released 20 ps into the run, so that the detector arms from tap 8 (review LR2), and every tap carries the fixture's 2 fF.

The bench first searches with the loop open. VCTRL is held by a source, through a copy of the netlist that has VCTRL among the ports of ``dll``, at three levels in one run of 16 cycles, 5 cycles each after the first, spaced so that the span moves by about 150 ps at the delay gain that ``size dll`` predicts, about the predicted lock VCTRL. The mean TAP0 to TAP16 span of both senses over the last four cycles of each level gives the level at which the line spans one period, by linear interpolation between the two levels that bracket it; a fourth level, in a run of its own, is tried where none do. The source's current over the same cycles is printed as the pump's charge, for information only: at the default time step it is not accurate enough to locate the lock.

The loop is then closed from that level. A closed run holds VCTRL at its start through a switch for the first 2 cycles, over the reset's release and the detector's arming, and then runs 8 cycles and 12 measured cycles on the loop capacitor. The cycle means of VCTRL after the switch opens are fitted by V + A r^n in groups of four cycles, the period of the lock counter's coupling; in the first run the rate r = 1 - g is fitted too, with g from 0.01 to 0.50 a cycle, and later runs keep it. The settling residual is the part of the measured cycles' mean VCTRL still to go, A times the mean of r^n over them, turned into span by the delay gain of the search. Each further run starts where the last did, moved by the fitted A, what was still to go in its first cycle after the switch opens; the first cycle's own mean would carry the lock counter's pattern into the start. The bench prints its figures once the residual, or the change of ``locked_ns`` from the run before, is within 2 ps; two runs differ only by the loop's approach, because the lock counter's coupling runs the same from the reset in both. After four closed runs it prints no figures, which fails the rows.

The figures average the measured cycles of the last run: ``locked_ns`` is the mean TAP0 to TAP16 delay over rising and falling edges, ``dnl_lsb`` the worst absolute DNL of the sixteen spacings over both senses with LSB = locked delay / 16, ``idd_ua`` the mean supply current, ``phase_rise_ps`` and ``phase_fall_ps`` TAP16 less the next TAP0 edge of each sense, and ``vctrl_ripple_mv`` VCTRL's swing within a cycle. The bench also prints the level that spans one period (``vctrl_period_v``), the delay gain (``kdl_ns_per_v``), the fitted loop gain (``loop_gain``), the residual and the number of closed runs.

ngspice solves with KLU, which took 0.59 of the default solver's CPU on a 41 ns run of the first ``dll`` at tt with tap edges within 0.7 ps of it, and starts the operating point with gmin stepping, because KLU's first Newton step found the matrix singular at the PSP models' noise nodes with VCTRL held. The search runs at ngspice's default step, which the 50 ps output step limits to 50 ps, and the closed runs at a 20 ps limit. At 50 ps the open line at ff_cold spanned 5.0822 ns at 0.4918 V of VCTRL against 5.0537 ns at a 10 ps limit, 28 ps apart (scratch runs on 22 December 2026).

4.2 Figures
-----------

The ``.ci/run`` on a clean clone of main at 6597908, the commit that brought the settled bench, on 22 December 2026 (CI budget, section 7), gave the figures of the following table for the five corners and the ten mismatch samples of the ``_mc`` rows (tt with the kit's mismatch models and signoff's fixed seeds 1 to 10). No run restarted. The residual is the settling residual of the last closed run, or the change of ``locked_ns`` from the run before where that is smaller, and the gain is the loop gain a cycle that the first closed run's fit found.

==============  =========  ========  ========  =========  =========  ========  ========  =======  ======  ======
Run             locked ns  DNL LSB   Idd uA    Rise ps    Fall ps    Ripple    Residual  Closed   Gain    CPU s
                                                                      mV        ps        runs
==============  =========  ========  ========  =========  =========  ========  ========  =======  ======  ======
tt                5.03926    0.1130    390.35       80.0       -3.6     8.568      0.31        4   0.072   711.0
ss_hot            5.04122    0.0383    368.11       48.4       33.4     7.234      1.15        4   0.032   685.8
ss_cold           5.05532    0.0483    371.65       70.1       39.8     7.598      1.57        4   0.048   677.5
ff_cold           5.03309    0.1156    441.14      101.1      -38.4     9.904      1.95        2   0.074   435.5
ff_hot            4.99906    0.1020    456.83       66.5      -71.0     9.375      0.70        3   0.066   593.6
tt sample 1       4.87161    0.1349    393.68      -71.6     -187.1     6.915      1.80        3   0.058   575.8
tt sample 2       4.97393    0.1407    390.94        8.1      -62.2     7.597      0.53        4   0.084   753.3
tt sample 3       4.94200    0.2152    389.67       74.2     -192.2     8.440      1.60        2   0.122   430.1
tt sample 4       5.05373    0.1599    389.79      144.3      -34.7     9.021      0.33        3   0.082   552.9
tt sample 5       4.96320    0.1619    389.10       42.3     -117.9     7.720      0.46        4   0.090   757.0
tt sample 6       4.94975    0.1501    390.03       22.3     -124.8     7.524      1.59        3   0.106   598.9
tt sample 7       5.10407    0.1375    389.17      162.1       48.0     9.289      0.86        3   0.072   571.7
tt sample 8       5.09257    0.1224    390.51       74.6      108.4     7.662      0.86        4   0.086   735.6
tt sample 9       5.03377    0.1678    389.81       70.9       -5.4     9.037      0.56        4   0.072   727.9
tt sample 10      5.07445    0.2847    391.32       95.1       51.6     8.510      0.08        4   0.070   733.6
==============  =========  ========  ========  =========  =========  ========  ========  =======  ======  ======

signoff's verdict on the rows was as follows. ``dnl_lsb`` and ``dnl_mc_lsb`` are met: at most 0.116 LSB over the corners (ff_cold) and 0.285 LSB over the samples (sample 10), against 0.3. ``lock_ns`` fails at ss_cold once the loop settles (5.0553 ns) and is met at tt, ss_hot, ff_cold and ff_hot (4.999 to 5.041 ns). ``lock_mc_ns`` is met on samples 2, 5 and 9 and missed on the other seven (4.872 to 5.104 ns). ``idd_ua`` is missed at every corner (368.1 to 456.8 uA, against 300 uA).

The rising edges, which the detector aligns, settle 48 to 101 ps late over the corners, against the 25 ps of static phase error that the plan budgets. The falling edges run from 71 ps early (ff_hot) to 40 ps late (ss_cold), so the mean that ``locked_ns`` takes lies inside the band at the ff corners only because the late rising edges make up for the early falling ones, and outside it at ss_cold, where both senses are late. The pump's switch pairs are far from complementary at its pins: the switch into VCTRL follows the flop's inner node and its dump twin the flop's output, so at tt both conduct for about 600 ps of each pulse (an open-loop run of the extracted ``dll`` with VCTRL held near lock) and the pump's charge balances with TAP16 late. On the samples the rising edges lie from 72 ps early to 162 ps late and the falling edges from 192 ps early to 108 ps late.

The loop settles slowly: the first closed run's fit gives 0.032 to 0.074 of the remaining distance a cycle over the corners, against the 0.071 to 0.211 that ``size dll`` predicts (*Loop sizing*, section 4), so 2 to 4 closed runs were needed. In that run each further closed run started at the fitted V less the first cycle's own step, which carries the lock counter's pattern, and most runs needed a fourth; the bench now moves the start by the fitted A. The cycle means of VCTRL also repeat with a period of four cycles, by about 1 mV, at every corner, which is the period of the detector's lock counter's second stage; it comes from the lock counter, which keeps counting after LOCKED and couples onto VCTRL, and it alone fails the jitter row at tt and at both ff corners.

4.3 First cycles
----------------

The first 30 cycles of one run from the external reset, closed from the start, were taken with ``signoff sim signoff/tap.toml tap_start --corner C --samples 0`` at tt and ss_hot on 21 December 2026 (``tclsh benches/tap.tcl start``: the deck of the ``tap`` bench, started at the lock VCTRL that ``size dll`` predicts, 199 and 180 CPU s). It prints VCTRL and RESETB as cycle means and the rising phase error of each cycle, TAP16 less the next TAP0:

* tt: VCTRL 0.5900, 0.5900, 0.5884, 0.5866, 0.5846, 0.5831, 0.5815, 0.5802, 0.5788, 0.5777, 0.5766, 0.5757, 0.5747, 0.5739, 0.5735, 0.5733, 0.5737, 0.5728, 0.5713, 0.5711, 0.5716, 0.5710, 0.5697, 0.5696, 0.5703, 0.5697, 0.5684, 0.5685, 0.5691, 0.5686 V; rising error -342, -436, -444, -416, -376, -345, -315, -282, -259, -232, -209, -186, -169, -144, -134, -127, -132, -123, -91, -78, -85, -79, -46, -37, -48, -44, -18, -6 ps.
* ss_hot: VCTRL 0.7306, 0.7319, 0.7323, 0.7330, 0.7326, 0.7312, 0.7310, 0.7315, 0.7311, 0.7298, 0.7296, 0.7303, 0.7299, 0.7286, 0.7284, 0.7290, 0.7287, 0.7275, 0.7274, 0.7281, 0.7278, 0.7265, 0.7265, 0.7271, 0.7268, 0.7257, 0.7257, 0.7264, 0.7262, 0.7250 V; rising error -9, -24, -36, -43, -41, -29, -34, -32, -30, -24, -16, -29, -23, -17, -14, -17, -16, -11, -8, -12, -11, -5, -1, 0, -9, 2, 5, -1 ps.

RESETB's cycle mean is VDD in every cycle but the first (1.199 V at tt, 1.079 V at ss_hot, where it rises just after the external reset), and neither run restarted. The jump of review LL9 leaves the tt line 444 ps short in its third cycle, far inside the period, and its size then shrinks to 6 ps, with steps back of at most 11 ps; at ss_hot the start lies closer and the error stays within 44 ps. No error moves by a period, so neither run slips to another pairing of TAP16 and TAP0 edges (review LR2). VCTRL at tt is still falling at the end of the 30 cycles, which is why the ``tap`` bench closes the loop more than once before it measures. These runs set VCTRL by ``.ic`` on the dll's inner net. ``tap_start`` now sets the same net through the copy of the netlist that has VCTRL among its ports, and was not run again.

4.4 Step control
----------------

``signoff sim signoff/tap.toml tap_step10 --corner C --samples 0``, the same bench with the step held at 10 ps in the search and the closed runs, was run at tt and ff_cold on 22 December 2026, with the bench at 4 cycles of settling after the switch opens (8 now). The following table compares it with the bench at its 20 ps limit in the closed runs, from a ``signoff sim`` run of the same day with the same bench.

==========  ==================  ==================  ==============  ==============  =======
Corner      locked ns, 20 ps    locked ns, 10 ps    DNL, 20 ps      DNL, 10 ps      CPU s
                                                                                    10 ps
==========  ==================  ==================  ==============  ==============  =======
tt          5.03984             5.0393              0.1130          0.1136          1073
ff_cold     5.03422             5.0323              0.1156          0.1188          940
==========  ==================  ==================  ==============  ==============  =======

The locked delay differs by 0.5 and 1.9 ps and the DNL by 0.001 and 0.003 LSB, inside the 5 ps and 0.02 LSB that the check allows (architecture 4.2). ff_cold, where the line is fastest, is the corner that a coarse step errs at most.

4.5 Against size dll
--------------------

The comparison with the predictions of ``size dll`` at tt (*Loop sizing*, section 4) is given in the following table.

=======================  ==============  ==================  ====================================
Figure                   size dll        tap bench, tt       Note
=======================  ==============  ==================  ====================================
Static phase error       39.0 ps         80.0 ps rising      the model's error is for rising edges; the pump's switch pairs overlap (section 4.2)
Supply current           230.4 uA        390.4 uA            the detector's wiring and pump drivers (misses:pfd-current-model, misses:pfd-power)
VCTRL ripple             0.338 mV        8.568 mV            the model is the pump's charge on the loop capacitor only
Loop gain a cycle        0.138           0.072               the first closed run's fit
=======================  ==============  ==================  ====================================

The ripple that the bench measures is VCTRL's whole swing within a cycle, which holds the kicks of every starving gate on VCTRL as the line switches, and was not split into its parts. The supply current's miss was foretold by the extracted detector alone (*Phase detector and guard of the line*, section 4).

4.6 Decoupling and the pump's dummy
-----------------------------------

Two faults of a random draw passed every check of CI: both decoupling capacitors of ``vcdl`` removed, and the pump's DN dummy switch removed. Each was taken out of the extracted ``dll`` of section 3 (the devices deleted from the netlist, their wiring kept), and the ``tap`` bench of that time, which trimmed VCTRL twice and did not measure the settled loop, was run at tt on it outside signoff, with signoff's environment variables pointing at the edited netlist, one run each. The following table gives the figures with those of the committed line.

=========================  =========  ========  =========  =========  ========
Line                       locked ns  DNL LSB   Rise ps    Fall ps    Swing mV
=========================  =========  ========  =========  =========  ========
Committed                  4.9653     0.1006    -0.9       -73.4      7.61
Without the decoupling     4.9883     0.1194    +23.2      -51.1      8.37
Without the DN dummy       4.9726     0.1009    +7.3       -66.4      8.04
=========================  =========  ========  =========  =========  ========

The decoupling keeps VCTRL's swing within a cycle 10% lower and the DNL 0.02 LSB lower, and moves the rising edges by 24 ps, so it earns a little; whether it earns its area against the jitter row is left to the ``jitter`` bench of step 6. The DN dummy moves the rising edges by 8 ps and leaves the DNL as it is. No case was found in which it matters more at these sizes, so the pump keeps the half-width dummy of *Charge pump cp*, section 1, and both faults stay listed (``misses:vcdl-decap-removed``, ``misses:cp-dn-dummy-removed``).

4.7 Planted fault ``tap9_half_nmos``
------------------------------------

The fault draws the ninth cell (XC9, between TAP8 and TAP9) with one starving NMOS at half width, in the schematic and layout generators (``tests/faults/tap9_half_nmos.patch``), and the ``faults`` check of signoff builds it in a copy and runs the ``dnl_lsb`` row there. Two variants were built, on a clean clone of main with the patch applied (``tclsh bin/montage bench cells && make netlist layout``, then ``signoff sim signoff/dll.toml tap --corner C --samples 0``, one run a corner, on 21 December 2026 for MN2S and in the CI run of section 3 for MN1S). The following table gives ``dnl_lsb`` in LSB.

==================================  ======  ======  =======  =======  ======
Halved device of the ninth cell     tt      ss_hot  ss_cold  ff_cold  ff_hot
==================================  ======  ======  =======  =======  ======
None, bench of that time            0.101   0.043   0.047    0.102    0.083
MN2S, second stage                  0.505   0.307   0.335    0.480    0.466
MN1S, first stage                   0.254   0.176   0.186    0.262    0.288
None, settled bench (section 4.2)   0.113   0.038   0.048    0.116    0.102
MN2S, settled bench                 0.514   none    0.357    0.481    0.468
==================================  ======  ======  =======  =======  ======

The last two rows come from the CI run of section 4.2, whose ``faults`` check caught the fault. Under the fault at ss_hot the loop had not settled after four closed runs (residual 2.23 ps), so that run printed no figures and the row failed on the missing figure there.

MN1S starves the first stage, whose output X carries the second stage's input and a short wire (about 2.9 fF, estimated from the 0.98 fF of wiring that the extracted line gives it and the devices on it). MN2S starves the second stage, whose output carries the next cell's input, the tap buffer's input and the tap wire (about 4.7 fF, with 1.87 fF of wiring, estimated the same way). Half the current of the heavier stage moves tap 9 twice as far, and only that variant lifts the row over its 0.3 LSB, at every corner, with the least margin at ss_hot (0.307). The fault of the specification is therefore drawn on MN2S, the output stage's starving NMOS, and the ``faults`` check of ``.ci/run`` on a clean clone at 04fdc71 passed with it (2 of 2 faults caught). The MN1S variant is kept as ``tests/faults/tap9_half_mn1s.patch``, a ``[[fault]]`` of ``signoff/tap.toml`` outside CI, and stands as ``misses:tap9-first-stage``: the ``dnl_lsb`` row does not see a first-stage device at half width. The balance of section 4.8 would give both stages the same load, and with it the same weight in the DNL.

4.8 Rise and fall balance of the line
-------------------------------------

The falling edges run early at the ff corners (section 4.2), and ``locked_ns``, the mean of both senses, misses there. The cause was traced on the extracted ``vcdl`` in open loop. A rising input edge crosses the cell as an NMOS-starved fall of X and a PMOS-starved rise of OUT, and a falling one as a PMOS-starved rise of X and an NMOS-starved fall of OUT. With X lighter than OUT (about 2.9 against 4.7 fF, section 4.7), any difference between the NMOS and PMOS currents of a stage shows as a difference of the two spans; with equal loads it cancels to first order.

The runs used the deck of the ``accuracy`` bench (``::montage::accuracy::deck``: 5 ns reference at 50% duty, the third edge of each sense, 2 fF on each tap, a 5 ps step limit) on ``signoff extract signoff/dll.toml vcdl`` of the committed layout, with devices added to or changed in the netlist of every cell and both dummies. A secant search on VCTRL of at most six runs, from the corner's predicted lock VCTRL, made the rising TAP0 to TAP16 span 5.000 ns within 4 ps, and the table gives the falling span less the rising span in ps. Where the search did not reach 5.000 ns, because it passed VDD (at the ss corners with a load added) or was stopped, the figure is its last point, with its rising span in ns in brackets. The runs were scratch scripts on 21 December 2026, one ngspice process each, and are not committed.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Line
     - tt
     - ff_hot
     - ff_cold
     - ss_hot
     - ss_cold
   * - As drawn
     - -73.0
     - -138.4
     - -139.4
     - -12.9
     - -27.4
   * - 1.8 fF linear capacitor from each X to VSS
     - -23.5
     - -29.6
     - not run
     - -23.3 (5.25)
     - not run
   * - 2.5 fF linear capacitor from each X to VSS
     - -12.2
     - -8.2
     - -14.7
     - +11.3 (5.11)
     - +6.2 (5.08)
   * - NMOS 0.40/0.30 um gate to VSS and PMOS 0.40/0.30 um gate to VDD
     - -20.2 (5.10)
     - -1.8
     - -13.3
     - -11.0 (5.19)
     - -14.2 (5.05)
   * - NMOS 0.50/0.40 um gate to VSS alone
     - -299.5 (4.88)
     - not run
     - not run
     - not run
     - not run
   * - NMOS 0.40/0.30 um gate to VSS and NMOS 0.40/0.30 um with its gate on VDD and its diffusions on X
     - +71.1
     - +136.1
     - +125.3
     - +54.7 (5.14)
     - not run
   * - First stage's starving pair at 0.6 of its width
     - +39.7
     - +134.3
     - +117.1
     - +131.1
     - not run
   * - Second stage's input pair at 1.20/0.60 um
     - -39.2
     - -44.0
     - -36.6
     - -80.3
     - not run
   * - Second stage's input pair at 1.20/0.90 um
     - -297.0
     - -305.9
     - -273.2
     - -498.1
     - not run
   * - Replica PMOS at 1.27 um, cells' at 1.40 um
     - +36.4
     - -30.4
     - -23.1
     - +22.5
     - +12.0
   * - Replica PMOS at 1.25 um, cells' at 1.40 um
     - +54.3
     - -12.4
     - -3.8
     - +28.5
     - +18.4
   * - Replica PMOS at 1.17 um, cells' at 1.40 um
     - +128.6
     - +62.7
     - +77.7
     - +53.3
     - +46.2
   * - Replica with a copy of each series switch (PMOS 0.60, NMOS 0.30 and 0.60 um) in its branch
     - -133.7
     - -213.0
     - not run
     - -197.8
     - not run

A load on X of about 2.5 fF brings the difference within about 20 ps at every corner, from up to 139 ps, whether it is a linear capacitor or a pair of MOS gates, one NMOS to VSS and one PMOS to VDD, which load X over its whole swing as the tap buffer's input loads OUT. An NMOS gate to VSS alone loads X only while X is high, which slows the fall of X on a rising edge, and made the difference worse (-300 ps at tt, from the sweep of VCTRL that the search began with). With a second NMOS whose gate is VDD and whose diffusions are X, which loads X while it is low, the difference over-corrected to +55 to +136 ps. Scaling the first stage's current instead moved the ff and ss corners by different amounts (+113 to +273 ps). Doubling the second stage's input pair (1.20/0.60 um) helped at ff and hurt at ss_hot, and skewing it (1.20/0.90 um) moved every corner 134 to 485 ps the wrong way, which points to that stage's switching threshold. Neither holds over the corners.

The load has a price: the line needs more current for the same span (at tt 0.643 V of VCTRL with 2.5 fF against 0.567 V as drawn), and at the ss corners it does not reach 5 ns within VDD. The starving devices would have to be sized up, which widens the cell and with it the line and the detector (the cell's width is 1.65 um plus twice the starving PMOS width), and the outline has 313 um2 left under the specification's 10000 um2. The PMOS gate also needs room in the cell's NWell, where it has none free at the present height. The load was therefore not drawn.

The replica moves the balance without touching the cell. A narrower replica PMOS needs a lower VCP for the NMOS's current, so the cells' PMOS-starved transitions carry more current than the NMOS-starved ones, and the falling span grows against the rising one. From 1.40 to 1.25 um the shift is 126 to 136 ps at tt and the ff corners and 41 to 46 ps at the ss corners, where the difference was already small, so the corners close up: the spread of the difference fell from 126 to 67 ps. A copy of the cell's series switches in the replica's branch moved every corner the wrong way. The pump would keep its balance, because its DN sink mirrors a reference PMOS on VCP as its UP source does (*Charge pump cp*, section 1).

The replica at 0.89 of the cells' PMOS width was then carried through the whole flow on the working tree (21 December 2026): the width in the line's bias, its layout and the characterisation fixture, and the ratio in the analytic model's VCP. The sweeps were run again (``make characterise``, delay fits within 2.3% at ss_hot and 4.3% at ss_cold), and ``size cell`` moved the least-area cell from 0.70/1.40 to 0.50/1.00 um, now bound by the range rule at ss_hot (4.239 ns predicted against 4.25 ns) instead of the loop-gain window (0.222 against 0.200). The ``dll`` built and passed drc, lvs and pex at 127.56 x 66.34 um (8462 um2), but the ``accuracy`` bench of that ``signoff run`` read the extracted line 6.7% slower than predicted at ss_hot and 6.2% at ss_cold (1.7% and 0.2% at the committed sizes), and ``tau_min_ns`` 4.572 ns at ss_hot and 4.431 ns at ss_cold, over the range rule's 4.25 ns. The same error came without the skew: a line of 0.50/1.00 um cells with the replica of the cell's own sizes, drawn on a scratch copy and extracted, ran 4.1% slower than the committed model predicts at the ss_hot lock VCTRL and 6.5% at ss_cold, and spanned 4.603 ns at ss_hot and 4.458 ns at ss_cold at VDD against 4.387 and 4.068 ns predicted, while tt agreed within 0.8%. The sweeps characterise the widths 0.3, 0.6 and 1.2 um, and a cell of 0.50 um lies between two of them, where the blended model errs at the ss corners; at 0.70 um the ``accuracy`` bench in CI read 1.7% at ss_hot and 0.2% at ss_cold. The run was stopped there, before the ``tap`` rows, and the change was not kept: the committed line is the one of section 3.

The third attempt put the same skew into the cells instead, on a scratch copy: the cells' starving PMOS at 2.25 times the NMOS width (on the 5 nm grid), the replica's PMOS kept at twice the NMOS width, the ratio in the model as before, and the sweeps run again with their PMOS at 2.25 times. ``size cell`` chose 0.46/1.035 um, again bound by the range rule at ss_hot (4.226 ns predicted) with the loop-gain window at 0.222, and ``size dll`` gave an outline of 8472 um2. The extracted line of that cell, with the ``accuracy`` deck as above, gave a falling less rising span of +11.1 ps at tt, -37.9 ps at ff_hot, -29.9 ps at ff_cold, -58.8 ps at ss_hot and -53.4 ps at ss_cold, so the balance holds. But it ran 7.8% slower than predicted at the ss_hot lock VCTRL and 7.3% at ss_cold, and spanned 4.621 and 4.472 ns at VDD, over the range rule, as the 0.50 um cell of the second attempt did. It was not carried further.

Three attempts are therefore recorded on the falling edges: the load on X, not drawn for its area; the replica's PMOS and the cells' PMOS, each of which balances the edges but lets the sizer choose a cell near 0.5 um, where the model errs by 4 to 8% at the ss corners and the extracted line misses the range rule. The obstacle the last two share is the model between the characterised widths (0.3, 0.6 and 1.2 um), not the balance. The next step is sweeps at more widths (0.45 and 0.9 um, about two thirds more characterisation time in CI), so that the sizer stops where the line meets the range rule, with one of the two skews (review LL14).

5. Bench cost
=============

The extracted ``dll`` holds 1084 transistors (939 after lvs merges the fingers) and 4048 wiring capacitors. Its runs of section 4.2 took 68 to 114 cycles, 16 of them in the search at the default step and the rest in 2 to 4 closed runs of 23 cycles at a 20 ps limit, and 430 to 757 CPU s, with eight runs at once on eight cores. The 15 runs took 9541 CPU s (159 minutes), twice what the bench cost when it measured 20 cycles after two trims, and the planted fault ``tap9_half_nmos`` runs five more (*CI budget*, section 7). The closed runs are the cost: the loop closes only 3 to 12% of its distance a cycle, so each run after the first gains about a factor of four.

6. Open items
=============

The following items are not done and stand on ``signoff/pending``.

* ``lock_ns`` at ss_cold, from the overlap of the pump's switch pairs (review SL1, section 4.2), and ``lock_mc_ns`` on seven samples, from the falling edges (reviews LL11 and LL14, section 4.8) and the detector's offset (review DV5).
* The supply current, over the 300 uA of the specification at every corner (review DV3).
* The first-stage variant of ``tap9_half_nmos``, which the ``dnl_lsb`` row does not catch (section 4.7, ``misses:tap9-first-stage``).
* The decoupling's worth against the jitter row (section 4.6, step 6).
* The changes of review LL3 to LL5 (the channel, the pump's supplies and VCP's decoupling) and of DV4, DV5 and DV8 (the reset's length, the detector's two sides and its release).
