.. ----------------------------------------------------------------------------
.. cp_report.rst  Charge pump: circuit, charge bench and results
.. ----------------------------------------------------------------------------

=====================
Charge pump ``cp``
=====================

1. Design
=========

``cp`` is a current-steering charge pump. The UP source (a PMOS on VCP) and the DN sink run all the time, and each one is steered by a pair of switches either into VCTRL or into a dump node. A follower holds the dump node at VCTRL, so the source and sink drains stay at the same voltage whichever way their current flows, and switching moves no charge between the pump and the loop capacitor. A half-width dummy switch, driven by the complementary signal and shorted on VCTRL, sits beside each VCTRL-side switch and takes up the channel charge that switch releases (design review DR4).

The pump current is a copy of the replica current of the line (design review OR1). The UP source and a reference PMOS have equal sizes and both take their gate from VCP. The reference current flows into a diode-connected NMOS, which the DN sink mirrors. The reference diode is narrow, so that its gate sits close to the lock VCTRL at every corner. The reference PMOS then works at the drain voltage of the UP source, and the diode at that of the DN sink. A copy of each on-switch is placed in the reference branch, so the switch drops are matched as well. This keeps UP and DN equal at the lock point even where the UP source leaves saturation (section 3.3).

The follower is a symmetrical OTA with an NMOS input pair. Both input devices see the same drain voltage, because each drives a diode load, so the drain-induced threshold shift of the kit's devices gives no offset. The output NMOS mirror is sized like the reference diode, so its drain and gate voltages are close at lock and the output mirrors add little offset. The OTA tail is biased from a third PMOS on VCP, through a wide NMOS diode in weak inversion, which leaves the tail room to work at VCTRL = 0.40 V. An NMOS gate capacitor on the dump node absorbs the charge of the dump-side switches.

RESETB low pulls VCTRL to VDD through two PMOS in series. The node between them is tied to the dump node by an NMOS while RESETB is high. The PMOS next to VCTRL then has almost no drain voltage and its gate is above its source, so it does not leak. A single switch would leak onto VCTRL at ff_hot, 2.9 nA for 1.0/0.13 um and still 80 pA for 0.3/1.0 um, which is 0.4 fC per cycle.

The ports are listed in the following table.

======  =========  =====================================================
Port    Direction  Description
======  =========  =====================================================
UP      input      From the detector, high to steer the UP current into VCTRL
UPB     input      Complement of UP
DN      input      From the detector, high to steer the DN current out of VCTRL
DNB     input      Complement of DN
RESETB  input      Active low, pulls VCTRL to VDD
VCP     input      PMOS bias of the line, from the replica
VCTRL   output     Pump output, to the loop capacitor
VDD     supply     1.2 V
VSS     supply     Ground and substrate
======  =========  =====================================================

The devices are listed below with the defaults of ``::montage::cp::defaults`` in ``lib/montage/cp.tcl``. Every device is ``sg13_lv_nmos`` or ``sg13_lv_pmos`` with its bulk on its supply rail.

=======  ====  ======  ======  ======  ======  ======  =====================
Device   Type  D       G       S       W um    L um    Function
=======  ====  ======  ======  ======  ======  ======  =====================
MPSRC    pmos  src     VCP     VDD     1.780   2.000   UP source
MPUP     pmos  VCTRL   UPB     src     1.000   0.130   UP switch
MPUPD    pmos  dump    UP      src     1.000   0.130   UP dump switch
MPUPX    pmos  VCTRL   UP      VCTRL   0.500   0.130   UP dummy
MNSNK    nmos  snk     ref     VSS     0.410   2.000   DN sink
MNDN     nmos  VCTRL   DN      snk     1.000   0.130   DN switch
MNDND    nmos  dump    DNB     snk     1.000   0.130   DN dump switch
MNDNX    nmos  VCTRL   DNB     VCTRL   0.500   0.130   DN dummy
MPREF    pmos  refp    VCP     VDD     1.780   2.000   Reference PMOS
MPREFS   pmos  ref     VSS     refp    1.000   0.130   Switch copy
MNREFS   nmos  ref     VDD     refn    1.000   0.130   Switch copy
MNREF    nmos  refn    ref     VSS     0.410   2.000   Reference diode
MPBIAS   pmos  bias    VCP     VDD     0.700   2.000   OTA bias
MNBIAS   nmos  bias    bias    VSS     4.000   1.000   OTA bias diode
MNTAIL   nmos  tail    bias    VSS     8.000   1.000   OTA tail
MNINP    nmos  pa      VCTRL   tail    8.000   1.000   OTA input, VCTRL
MNINM    nmos  pb      dump    tail    8.000   1.000   OTA input, dump
MPLA     pmos  pa      pa      VDD     8.000   1.000   OTA load
MPLB     pmos  pb      pb      VDD     8.000   1.000   OTA load
MPOA     pmos  dump    pa      VDD     8.000   1.000   OTA output, up
MPOB     pmos  nm      pb      VDD     8.000   1.000   OTA mirror
MNM      nmos  nm      nm      VSS     0.250   2.000   OTA mirror diode
MNO      nmos  dump    nm      VSS     0.250   2.000   OTA output, down
MNHOLD   nmos  VSS     dump    VSS     4.000   4.000   Dump capacitor
MPRST1   pmos  rst     RESETB  VDD     1.000   0.130   Reset
MPRST2   pmos  VCTRL   RESETB  rst     1.000   0.130   Reset
MNGRD    nmos  rst     RESETB  dump    0.300   0.130   Reset guard
=======  ====  ======  ======  ======  ======  ======  =====================

``::montage::cp::devices`` returns these devices as a dict in the form of ``cellfile::devices``, and ``::montage::cp::subckt`` the ``.subckt cp`` text with the ports in the order of the table above. A dict of sizes given to either replaces the defaults it names.

2. Bench
========

``benches/cp.tcl`` runs the ``cp`` bench of architecture section 4.1 at the five signoff corners, each with its process section of ``cornerMOSlv.lib``, its supply and its temperature. VCTRL is held by a voltage source at the lock VCTRL of ``design/vcdl.predict.csv``, and the net charge per cycle is the integral of that source's current. VCP comes from the bias replica of ``cellfile::bias_devices`` at the sizes of ``cells/gdc.tcl``, with the line's decoupling of ``cellfile::decap_devices``. The pump has its own supply source, so its current is measured alone.

UP and DN are switched on together once in each 5 ns cycle, for t_reset and for 2 t_reset. t_reset is taken as 150 ps, the reset path of the detector (AND gate and flip-flop clear), measured between 50% crossings. The edges are linear over 50 ps, and UPB and DNB are exact complements crossing at mid-supply. Each run lasts 8 cycles, and Q_net is the mean over cycles 4 to 8. The UP and DN currents are read from the source and the sink over the last cycle. The follower is checked in a DC sweep of VCTRL from 0.30 V to 0.10 V below VDD, with the replica following VCTRL and both switch pairs steering into the dump node. Its input range is where the dump node stays within 10 mV of VCTRL.

A run passes when abs(Q_net) is at most 0.1 fC per cycle. A follower sweep passes when its range covers 0.40 V (the lowest level of the pump) to 0.753 V (the highest lock VCTRL, at ss_cold). The bench prints each figure as ``name = value``, a result line per run and a last line ``cp: PASS`` or ``cp: FAIL``. It exits non-zero when a run fails, when ngspice fails or when a figure is missing. The measurement code is in ``lib/montage/cp.tcl`` (``figures``, ``verdict``, ``follow_range``).

3. Results
==========

All figures below come from the run of section 4 at the default sizes.

3.1 Pump current
----------------

The following table gives the pump current at each corner's lock VCTRL. The supply current is that of the whole pump (source, sink, reference, OTA and its bias), and it stays within the 40 uA that the plan gives the pump and its buffer.

=========  =========  ======  ======  ==========  ==========  ============
Corner     VCTRL V    UP uA   DN uA   UP-DN %     Supply uA   size dll uA
=========  =========  ======  ======  ==========  ==========  ============
tt         0.58579    4.995   4.977   +0.36       24.5        5.000
ss_hot     0.74512    6.128   6.067   +1.00       31.5        7.702
ss_cold    0.75329    7.154   7.189   -0.48       36.5        8.267
ff_cold    0.51052    4.829   4.804   +0.52       24.0        4.732
ff_hot     0.49300    4.512   4.464   +1.07       22.5        4.728
=========  =========  ======  ======  ==========  ==========  ============

The last column is the pump current that ``design/dll.tcl`` assumes (0.265 of the replica current). The simulated current is 20% lower at ss_hot and 13% lower at ss_cold. About 7% at ss_hot is the lost headroom of section 3.3. A 2 um source also follows the 0.3 um replica less closely, and at the same gate voltage it was about 5% weaker against a 0.3 um device at ss_hot than at tt. The remainder was not traced and may lie in the replica current that the sizer predicts. With the simulated current, the loop gain at ss_hot falls from 0.067 to about 0.053, still inside the band of 0.05 to 0.3.

3.2 Net charge per cycle
------------------------

The net charge into VCTRL per cycle is given below for both pulse widths. The limit is 0.1 fC, and every run passes. The spread over cycles 4 to 8 was at most 0.0008 fC in every run.

=========  ==================  ==================  ===========
Corner     Q_net fC, 150 ps    Q_net fC, 300 ps    Result
=========  ==================  ==================  ===========
tt         -0.0011             +0.0085             pass
ss_hot     -0.0078             +0.0217             pass
ss_cold    -0.0428             -0.0249             pass
ff_cold    -0.0117             +0.0004             pass
ff_hot     -0.0068             +0.0094             pass
=========  ==================  ==================  ===========

The largest figure is at ss_cold. Most of it does not depend on the pulse width, so it comes from the switching rather than from the current mismatch. The probable cause, not isolated by a run, is the DN switches. At the ss lock points their gates rise only 0.33 V above VCTRL and they drop about 0.27 V. Switches of 2 um instead of 1 um made the figure slightly larger.

3.3 Headroom
------------

The headroom below is the drain voltage of the device less its saturation voltage (``vdss`` of the PSP model), at the lock VCTRL with the current steered into the dump node.

=========  ================  ================
Corner     UP source V       DN sink V
=========  ================  ================
tt         +0.235            +0.223
ss_hot     -0.096            +0.044
ss_cold    -0.076            +0.061
ff_cold    +0.431            +0.209
ff_hot     +0.429            +0.126
=========  ================  ================

The UP source is in triode at both ss corners. Its gate is at VCP, which the replica drives to 0.25 V at the ss_hot lock point, so its saturation voltage is about 0.39 V against 0.335 V between VDD and VCTRL. The saturation voltage is set by the gate voltage, and a longer source only trims the loss. In a DC sweep of the source alone at the ss_hot VCP, with its drain at VCTRL, it delivered 12% less than at 0.78 V of drain voltage with L = 0.13 um, 6.7% less with L = 2 um (5.2% at ss_cold) and 5.9% less with L = 4 um. No size of the pump therefore restores the headroom. UP and DN still match within 1.1% at every corner, because the reference PMOS works at the same drain voltage, but the pump current at ss is lower by that amount than a saturated copy of the replica current.

3.4 Follower
------------

The input range of the follower, over which the dump node stays within 10 mV of VCTRL, is given below. The lower end is the start of the sweep. The dump node is within 1.6 mV of VCTRL at every lock point.

=========  ============  ============  ================
Corner     Low V         High V        Offset at lock mV
=========  ============  ============  ================
tt         0.30 or less  0.910         +0.56
ss_hot     0.30 or less  0.840         +1.36
ss_cold    0.30 or less  0.850         -0.20
ff_cold    0.30 or less  0.965         +0.62
ff_hot     0.30 or less  0.970         +1.57
=========  ============  ============  ================

4. Extracted pump
=================

``make check-cp`` extracts the drawn pump (``signoff extract signoff/dll.toml cp``) and runs the bench's charge decks on it (``montage check cp``). The extracted netlist renumbers the devices, so this run measures the net charge alone, without the device probes of section 3. The same decks with the schematic netlist in place of the extracted one gave the figures of section 3 to the last digit, which checks the path. The extracted pump gave the following net charge per cycle at each corner's lock VCTRL.

=========  ==============  ==============
Corner     150 ps fC       300 ps fC
=========  ==============  ==============
tt         -0.0114         0.0082
ss_hot     -0.0144         0.0161
ss_cold    -0.0549         -0.0330
ff_cold    -0.0132         0.0118
ff_hot     -0.0062         0.0223
=========  ==============  ==============

Every figure is within the 0.1 fC limit. The extracted devices without any wiring capacitance leave -0.041 to 0.019 fC, so the wiring now adds at most 0.014 fC. The figures were made by ``make check-cp`` with the layout generator as it now stands, in 45 s wall on 8 cores.

4.1 Switch coupling onto the source and sink drains
---------------------------------------------------

The first drawn pump left 0.091 to 0.400 fC per cycle, growing with the pulse width. The charge did not come from VCTRL or the dump node. It came from the gate edges of the switch pairs reaching the drains of the UP source (``src``) and the DN sink (``snk``). UP and UPB switch together, so their edges on ``src`` cancel only when both gates couple to it equally, and the same holds for DN and DNB on ``snk``. The drawn pump had 0.566 fF from UP to ``src`` against 0.036 fF from UPB, and 0.362 fF from DNB to ``snk`` against 0.070 fF from DN. UP and DNB also drive the dummies, so their tracks were the long ones, and the router laid them on the tracks next to ``src`` and ``snk``. The dummies are half as wide as the switches and stood against the rail side of their rows, which put their gate vias level with the drain column of the adjacent switch.

The cause was found by running ``montage check cp`` on edited copies of the extracted netlist. The range over the ten runs of each copy is given in the following table.

================================================  ===================
Extracted netlist                                 Qnet fC
================================================  ===================
As extracted                                      0.091 to 0.400
Devices with pre_layout=1                         0.081 to 0.391
No wiring capacitance                             -0.041 to 0.019
No capacitors on VCTRL                            0.098 to 0.404
No capacitors on the dump node                    0.094 to 0.403
No capacitors on UP, UPB, DN and DNB              -0.052 to 0.016
No capacitors on ``src`` and ``snk``              -0.039 to 0.023
No capacitors UP to ``src`` and DNB to ``snk``    -0.007 to 0.059
================================================  ===================

The pump moves about 1.2 fC per fF of difference between the two gates of a pair, with the UP pair and the DN pair acting in opposite directions.

4.2 Layout measures
-------------------

The generator now draws the switch pairs so that both gates of each pair face the drain alike. The ``src`` and ``snk`` tracks are taken as the outermost free tracks, over the rails, far from the gate tracks. The gate vias of the switches and dummies stand in the lanes on their right. Each dummy is placed level with its switch on the gate side, so its gate via faces the next drain column at the same height as the switch's gate via. Moving the tracks alone left -0.106 fC at ss_cold with 150 ps pulses, because the dummies' gate vias still stood beside the drain columns. The extracted coupling of the gates onto the drains is given in the following table.

=====================  ============  ============
Capacitor              Before fF     After fF
=====================  ============  ============
UP to ``src``          0.566         0.082
UPB to ``src``         0.036         0.059
DNB to ``snk``         0.362         0.085
DN to ``snk``          0.070         0.062
=====================  ============  ============

The outline, the device sizes and the schematic are unchanged. The schematic bench still passes 15 of 15 runs, and drc, lvs and pex of ``cp`` pass.

5. Run
======

The figures were made by ``tclsh benches/cp.tcl`` with the defaults above. Its 15 ngspice runs (10 charge runs and 5 follower sweeps) ran in ``build/run/cp_bench/``, 4 at a time with one thread each, on 8 cores. The bench took 28.8 s wall and 96.3 s of CPU (21.4 s and 71.0 s in an earlier run of the same decks, with the machine shared with other work in both). The transient uses Gear integration with a 2 ps step limit and a relative tolerance of 1e-4. tt and ss_cold were run again with a 0.5 ps step limit and 1e-5, and Q_net moved by at most 0.004 fC.

The reset was checked once outside the bench, with 1.75 pF on VCTRL starting from 0.40 V. VCTRL came within 20 mV of VDD in 33 ns (tt), 46 ns (ss_hot) and 25 ns (ff_hot) after RESETB fell.

6. Open points
==============

- The UP source has no headroom at ss_hot and ss_cold (section 3.3). Restoring it needs a higher VCP at the ss lock points, which is a change to the line's replica (for example a wider replica PMOS), not to the pump.
- The pump current at the ss corners is 13 to 20% below the figure that ``size dll`` uses, which leaves the loop gain at ss_hot near the lower edge of its band (section 3.1).
- The DN sink has only 44 mV of headroom at ss_hot, because the NMOS switches are weak there.
- Mismatch was not simulated. The bench covers the systematic charge at the five corners only.
- The pump is drawn by ``layout/cp.tcl`` and passes drc, lvs and pex (``layout/README.md`` section 11), but the bench runs on the schematic pump, because its probes use the schematic's device names. The closed loop with the detector and the loop capacitor has not been run.
- The bench drives exact complements. Skew between UP and UPB, or DN and DNB, as the detector will make it, is not covered.
