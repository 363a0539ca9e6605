.. ----------------------------------------------------------------------------
.. dll_sizing.rst  Loop sizing of the locked line
.. ----------------------------------------------------------------------------

=================
Loop sizing
=================

1. Design
=========

``montage size dll -stages 16 -fref 200e6 -cell cells/gdc.tcl`` sizes the loop around the line of ``cells/gdc.tcl``. The charge pump's current is a copy of the replica current of the line's bias, so it follows the line across the corners, and its ratio is set to give 5 uA at the tt lock point. The loop capacitor is chosen so that the geometric mean of the least and greatest loop gain over the corners sits at the centre of the allowed band (0.05 to 0.3), and it is rounded up to whole ``cap_cmim`` units of a strip as high as the line's row. The loop gain of a corner is K_DL I_CP / C_loop, with the MIM at its corner's scale (+10% on the slow corners, -10% on the fast ones).

The lock time is found by stepping the loop cycle by cycle from VCTRL = VDD, the state after reset, with the fitted delay law over the whole VCTRL range. Each cycle the detector's pulse is the line's error, at most one period, and VCTRL moves by the pump current times the pulse over the loop capacitor, never below the pump's floor (0.40 V). The lock time is the time after which the error stays within 50 ps to the end of a 2000-cycle run. Cycles are counted from 1 at the first comparison after reset, and cycle n spans (n - 1) T to n T, so the lock time is the start of the first cycle of that last stay in the band.

The same command also models the detector ``pfd`` of ``lib/montage/pfd.tcl`` and the pump ``cp`` of ``lib/montage/cp.tcl`` at each corner: the reset pulse, the lock window, the static phase error, the ripple on VCTRL and the supply current of the whole block. The detector's sizes and stage counts are written to ``design/dll.tcl`` as the dict ``detector``, copied from ``::montage::pfd::defaults`` with the starving sizes of the cell file.

1.1 Guard in the stepper
------------------------

Every cycle of the stepper is also judged as the detector would judge it, at 40%, 50% and 60% reference duty on the same trajectory. Tap k is read high at the TAP0 edge when the reference phase (-k tau / 16 T) mod 1 lies below the duty. A correct lock reads taps 2, 3, 4 and 6 low and taps 10 and 14 high. The error is TAP16 less the TAP0 edge it is paired with, so a negative error is an early TAP16. The verdicts and counters are listed in the following table.

=================  ==============================================================
Figure             Rule
=================  ==============================================================
Window             The error lies between minus the early side and the late side
Late flag          The error is more than tau/2 (UP still high at the tap-8 edge)
Good               Correct pattern inside the window
Bad                Wrong pattern inside the window, or the late flag
LOCKED             Rises at the 32nd good cycle in a row, falls after any other
Restart counter    Cycles in a row that are bad or lack TAP0, a restart at 8
Watchdog           Cycles in a row without a TAP16 edge, part of the restart count
=================  ==============================================================

The line runs in every cycle of the stepper, so the watchdog stays at 0 there. A restart during the acquisition from reset fails the sizing with a message that names the corner, the duty and the cycle, and so does a LOCKED that is low at the end of the run.

``::montage::sizedll::acquisition corner duty ?options?`` returns the trajectory of the stepper for one corner and duty, so that a bench can drive the detector along it. It takes the pump ratio, the loop capacitor and the window of that corner from the sized loop. Its options are listed in the following table.

==========  ======================  ===========================================
Option      Default                 Meaning
==========  ======================  ===========================================
-design     ``design/dll.tcl``      Loop written by ``size dll``
-cell       ``cells/gdc.tcl``       Cell file of the line
-fit        the kit's ``fit.tcl``   Fit file
-cycles     2000                    Most cycles to step
-after      16                      Cycles kept after LOCKED rises
==========  ======================  ===========================================

The duty must lie between 0.40 and 0.60. The result is a list with one dict per cycle from cycle 1, which holds ``cycle``, ``vctrl`` (V), ``span`` (the line's span tau in s), ``error`` (s), ``good``, ``bad`` and ``locked``. The list ends 16 cycles after LOCKED rises, or at the last cycle stepped when LOCKED does not rise. A restart fails the call as it fails the sizing.

2. Detector and pump models
===========================

The models use the stage delay t_stage and the charge per stage Q_stage of the detector's inverter (section 3), the fitted devices and the pump's device sizes. They are listed in the following table.

===================  ==================================================================
Figure               Model
===================  ==================================================================
Reset pulse          t_reset = n_reset t_stage
Lock window          early = T/32 + (1 + 2 - setup_stages) t_stage,
                     late = T/32 + (late_stages - 2) t_stage
Net charge           Q_net = (abs(dI_sys) + 3 sigma_dI) I_CP t_reset
Static phase error   t_pe = Q_net / I_CP
Ripple               dV = (Q_net + 0.1 fC) / C_loop, and dV K_DL at tap 16
Line and dummies     2 (N + 2) C_node VDD f, with C_node = csum / 2 of the delay law
Tap buffers          (N + 2) Q_tap f, 17 tap buffers and the input stage
Bias                 Replica current at the lock VCTRL
Pump                 3.966 I_CP
Detector             n_sw Q_stage f
===================  ==================================================================

The reset loop is counted from the netlist of ``::montage::pfd::instances`` for the flops behind UP and behind DN, and the longer count is used. The clock reaches the output through the slave's transmission gate and NOR2 (2 stages), the NAND of UP and DN and the reset NAND follow (2 stages, plus any ``reset_stages`` inverters, of which there are none), and the clear acts through the slave's NOR2 (1 stage), so n_reset = 5.

The window's starved stage copies the first stage of a line cell, half a cell delay, which is T/32 at lock. The late side is set by the flop clocked by TAP0 through the starved stage and three inverters, which samples TAP16 after its receivers. The early side is set by the flop that samples TAP16 after the starved stage and one inverter, clocked by TAP0 through four inverters. A flop's setup time is taken as two stages, the master's transmission gate and its first gate. The receivers of TAP0 and TAP16 are alike and drop out. Each side must stay under the error at which the pattern turns at the duty limits, 0.04 T (200 ps, tap 10 at 40% duty) early and T/15 (333.3 ps, tap 6 at 60% duty) late, and must exceed t_pe by 30 ps, six sigma of the 5 ps jitter allowance at tap 16. ``::montage::sizedll::check_window`` refuses a side that breaks either rule and names the corner and the side.

The systematic difference dI_sys is found at the lock point from the fitted devices. The reference diode settles where the reference PMOS feeds it. The UP source then sees VCTRL on its drain against the reference PMOS at the diode's gate voltage, and the DN sink sees VCTRL against the diode itself. Switch drops are left out, because both branches carry one. The source, sink and reference devices are 2 um long, past the characterised 0.8 um, so the longest fitted device at their width is used with beta scaled to their own W/L. sigma_dI is the Pelgrom spread of the four devices MPSRC, MPREF, MNSNK and MNREF, from the fitted A_VT and A_beta and each device's gm/I at its operating point. The 0.1 fC of the ripple is the residual net charge of the pump's switching that the ``cp`` bench allows per cycle.

The pump's branch currents follow from the W/L ratios of ``::montage::cp::defaults``, as given in the following table. The DN sink returns the UP source's current, so it draws none of its own.

===================  ===========
Branch               I / I_CP
===================  ===========
UP source            1.000
Reference branch     1.000
OTA bias             0.393
OTA tail             0.787
OTA output branches  0.787
Total                3.966
===================  ===========

The detector's n_sw counts the nets that switch at lock, in full cycles per reference cycle, by these rules:

- Taps and the reference switch once a cycle. RESET, VCTRL, VCP and the tie cell are static, and the tap nets themselves are charged by the tap buffers.
- A gate output switches as often as its inputs together, at most once a cycle.
- The clock inverter of every flop switches with its clock.
- A flop with its data tied high that is cleared every cycle switches its four storage nets every cycle (the UP and DN flops).
- A toggle flop switches its four storage nets at half its clock (the lock counter and the watchdog's toggle). It does not switch when its clear switches (the restart counter, which is held clear at lock).
- Any other flop samples its data. Data that switches at least as often as the clock reads alike at every edge, so the output holds, while slower data is passed on at its own rate (the watchdog's sampler). The master follows the data on two nets.

With the defaults this gives 98 nets switching every cycle, 4.84 for the lock counter and 4 for the watchdog's toggle and sampler, so n_sw = 106.84. The second rule overestimates a gate whose inputs switch in alternate cycles, as in the watchdog's comparison of its toggle and sampler. Every net is taken at the Q_stage of a fanout-2 inverter. That is low for the eleven nets driven by the 4x tap drivers (``logic_inv4``) and for UP, UPB, DN and DNB, which drive the pump's switches.

3. Logic characterisation
=========================

``montage characterise`` runs a chain of twelve ``logic_inv`` (NMOS 0.30/0.13 um, PMOS 0.60/0.13 um, from ``::montage::pfd::cell_devices``), each output loaded by two ``logic_inv`` inputs, in one ngspice run per corner. The six middle stages (4 to 9) have a supply source of their own. Their delays are measured on both edges of the second cycle of a 4 ns input, and their supply charge over that whole cycle. A tap buffer on its own supply, loaded by one detector receiver and 2 fF as in the delay sweep, gives Q_tap. ``make characterise`` gave the following figures (``char/ihp-sg13g2/logic.csv``), which the fit copies into a ``logic`` entry of each corner of ``char/ihp-sg13g2/fit.tcl``.

=========  ==========  ==========  ============  ============  ============
Corner     Rise ps     Fall ps     t_stage ps    Q_stage fC    Q_tap fC
=========  ==========  ==========  ============  ============  ============
tt         43.2        45.6        44.4          5.63          11.29
ss_hot     69.8        73.2        71.5          4.89          9.95
ss_cold    70.3        73.4        71.9          4.91          9.99
ff_cold    29.1        30.6        29.9          6.44          12.74
ff_hot     30.4        32.6        31.5          6.49          12.81
=========  ==========  ==========  ============  ============  ============

The five runs took 10.6 s of CPU (3.4 s wall with 7 jobs on 8 cores) out of 1479 s that the five sweeps of the same run reported. A step limit of 5 ps moved the stage delays by less than 0.2% against 2 ps.

4. Results
==========

The figures of this section were printed by ``montage size dll -stages 16 -fref 200e6 -cell cells/gdc.tcl`` on 21 December 2026, after the delay cell gained its second enable switch and the detector its pump drivers, using the fit written by ``montage characterise`` on the same tree. Any change to the detector's netlist changes the counts of section 2, and ``make regenerated`` then asks for a new ``make dll``.

4.1 Loop
--------

The pump ratio is 0.280 of the replica current, and the loop capacitor is 0.873 pF typical in three units of 24.16 by 7.96 um. The loop at each corner is given in the following table.

=========  =======  ==========  =======  ========  =======  ========
Corner     Lock V   K_DL ns/V   Pump uA  C_loop    Gain G   Lock us
                                         pF
=========  =======  ==========  =======  ========  =======  ========
tt         0.563    24.06       5.00     0.873     0.138    0.180
ss_hot     0.710    8.56        7.97     0.960     0.071    0.325
ss_cold    0.727    9.87        8.74     0.960     0.090    0.270
ff_cold    0.489    35.71       4.64     0.786     0.211    0.125
ff_hot     0.468    30.09       4.68     0.786     0.179    0.155
=========  =======  ==========  =======  ========  =======  ========

Every gain lies in the band, and every predicted lock is inside the 1 us of the stretch row. The floorplan's bounding box is predicted at 164.8 by 58.78 um (9686.9 um2), from the floorplan that ``layout/dll.tcl`` draws (``::montage::dll::outline``): the line and the loop capacitor strip in one row, the detector under the line with its height from its cells' drawn widths (``::montage::pfd::outline``, 10 rows, 45.36 um), and the channel of the pump's wires under it. The drawn ``dll`` measured 9686.9 um2 (*Locked line dll*, section 3). The earlier prediction, with the plan's 1500 um2 for detector and pump, was 4110 um2.

4.2 Detector, phase error and ripple
------------------------------------

The reset pulse, the window, the static phase error and the ripple are given in the following table. The systematic and the 3 sigma figure are UP less DN over the UP current.

=========  ========  ========  ========  ========  ======  ======  ========  ========  ========  ========
Corner     t_stage   Reset     Early     Late      dI_sys  3 sig   Q_net     t_pe      Ripple    Tap 16
           ps        ps        ps        ps        %       %       fC        ps        mV        ps
=========  ========  ========  ========  ========  ======  ======  ========  ========  ========  ========
tt         44.4      310.8     156.2     245.0     1.11    11.45   0.195     39.0      0.338     8.14
ss_hot     71.5      500.3     156.3     299.2     6.09    8.51    0.582     73.0      0.710     6.08
ss_cold    71.9      503.2     156.3     300.0     4.42    9.51    0.613     70.1      0.742     7.32
ff_cold    29.9      209.0     156.2     216.0     0.98    12.94   0.135     29.1      0.299     10.69
ff_hot     31.5      220.4     156.2     219.2     1.44    10.73   0.125     26.8      0.287     8.63
=========  ========  ========  ========  ========  ======  ======  ========  ========  ========  ========

Every side is under the sizer's pattern thresholds (200 ps early, 333.3 ps late, those of a sample at TAP0 itself, which the drawn detector's shifted samples relax to 429 ps and 818 ps) and over t_pe + 30 ps. At every corner but the ff ones the static phase error exceeds the 30 ps that the plan gives it, because the reset loop now runs through the flops' masters (seven stages) and the model's systematic difference is large at ss (section 6).

4.3 Supply current
------------------

The supply current of the block and its parts are given in the following table.

=========  ========  ========  ========  ========  ==========  ========
Corner     Line uA   Taps uA   Bias uA   Pump uA   Detector    Total
                                                   uA          uA
=========  ========  ========  ========  ========  ==========  ========
tt         22.7      40.7      17.9      19.8      129.3       230.4
ss_hot     22.7      35.8      28.5      31.6      112.3       230.9
ss_cold    27.2      36.0      31.2      34.7      112.7       241.7
ff_cold    26.5      45.9      16.6      18.4      148.0       255.4
ff_hot     24.3      46.1      16.7      18.5      149.0       254.7
=========  ========  ========  ========  ========  ==========  ========

The modelled total stays under the 300 uA of the specification at every corner. The detector takes about half of it, five to seven times the 20 uA that the plan gives the detector and guard. The model counts the switching nets and not the pump drivers' wiring, and the whole line measured with the ``tap`` bench draws far more (*Locked line dll*, section 4).

4.4 Acquisition
---------------

The acquisition from reset is given in the following table. The band cycle is the first cycle of the last stay within 50 ps. LOCKED rises in the same cycle at every duty, because the early side of the window is shorter than the error at which the 40% pattern turns correct.

=========  ========  ==========  ==========  ==========  ========
Corner     Band      LOCKED      LOCKED      LOCKED      Restarts
           cycle     40%         50%         60%
=========  ========  ==========  ==========  ==========  ========
tt         37        60          60          60          0
ss_hot     66        81          81          81          0
ss_cold    55        73          73          73          0
ff_cold    26        52          52          52          0
ff_hot     32        57          57          57          0
=========  ========  ==========  ==========  ==========  ========

No corner restarts at any duty, and the watchdog counts 0 in every cycle.

5. Second simulation of K_DL
============================

The following check was run on the line with one enable switch a cell and the sizes of that time (0.63/1.26/0.30 um), and was not repeated for the present cell. The extracted open-loop line (``build/extracted/vcdl.spice`` from ``signoff extract signoff/dll.toml vcdl``) was driven at tt with the deck of the ``accuracy`` bench (``montage::accuracy::deck``, 200 MHz, 2 fF on every tap) at the lock VCTRL and 10 mV either side. The mean TAP0 to TAP16 delay over both edges was 5.3083 ns at 0.57579 V, 5.0583 ns at 0.58579 V and 4.8322 ns at 0.59579 V, so the line's delay gain over the 20 mV is 23.81 ns/V. The model gives 22.94 ns/V between the same points and 22.88 ns/V at the lock point. The ratio of 1.038 would catch a factor of 2 or a swapped sense.

6. Models against the extracted detector
========================================

The reset pulse, the lock window and the detector current were compared once with the extracted detector of an earlier layout (75.36 x 49.14 um, before the pump drivers of review LL10, with the reset taken from the flops' outputs), as the following table gives. The comparison was not repeated on the present detector; its pulse on the pump's current switches was about 850 ps at tt in a scratch run of the extracted detector with the pump as load (review DV4), against 310.8 ps from the model. The reset pulse and the current come from ``tclsh benches/checks/pfd_figures.tcl tt`` (50% duty at the lock VCTRL, cycles 20 to 30, the detector on a supply of its own), the schematic figures from ``tclsh benches/checks/pfd_figures.tcl tt schematic`` on the same deck, and the window from ``tclsh benches/checks/pfd_window.tcl tt 5``, a sweep of TAP16 against TAP0 in 25 ps steps (Phase detector and guard of the line, section 3).

=========================  ==========  ==================  ==================  ======
Figure (tt)                size dll    Extracted detector  Schematic detector  Ratio
=========================  ==========  ==================  ==================  ======
Reset pulse                222.0 ps    298.4 ps            194.0 ps            0.74
Window, early side         156.2 ps    150 to 175 ps       not run             about 1.0
Window, late side          245.0 ps    200 to 225 ps       not run             about 1.15
Detector supply current    122.6 uA    212.6 uA            124.2 uA            0.58
=========================  ==========  ==================  ==================  ======

The ratio is that of ``size dll`` to the extracted detector. Each agrees closely enough to catch a factor of 2 or a swapped edge. The models hold for the devices: the schematic detector's current is within 2% of the model and its reset pulse within 13%. What they leave out is the routed wiring of the detector (632.4 fF in all), which adds 88 uA and 104 ps. The current miss is listed as ``misses:pfd-current-model``. The window model counts the gate after a starved stage twice and takes the pair of starved cells as one stage of tau/32, both as measured on the extracted detector at tt (146 ps for the pair, 101 ps for the inverter after it against 44 ps for a stage).

At ss_hot and ff_cold the same bench gave a reset pulse of 519.7 ps and 203.7 ps (size dll: 357.4 ps and 149.3 ps) and a detector current of 184.4 uA and 244.3 uA (size dll: 106.4 uA and 140.3 uA). The static phase error that uses the pulse is therefore about 45% larger at ss_hot than the model's 50.7 ps; it is measured on the whole line by the ``tap`` bench of step 4.

The pump figures can be set against the ``cp`` bench of *Charge pump cp* (section 3.1, ``tclsh benches/cp.tcl`` at each corner's lock VCTRL). There UP less DN was +0.36% to +1.07% and -0.48% at ss_cold, against 1.0% to 6.0% here, so the systematic model is pessimistic at the ss corners, where the UP source is in triode and the length of its devices is extrapolated. The pump drew 24.5 uA at tt on that bench against 19.8 uA here. The mismatch spread has not been simulated.
