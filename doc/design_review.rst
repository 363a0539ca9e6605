.. ----------------------------------------------------------------------------
.. design_review.rst  Design review table of the locked line
.. ----------------------------------------------------------------------------

==============================
Design review of montage-delay
==============================

1. Findings
===========

The plan of the locked line was reviewed before design work started. Each finding below holds the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Findings DR1 to DR10 come from the first review of the plan. Findings SR1 to SR3 come from a second reading of the plan and the specification, in which nothing was simulated. A finding whose part is not built yet names the step of the order of work that covers it, and stays on ``signoff/pending`` until then.

1.1 First review
----------------

The following table holds the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 28 18

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - serious
     - The detector compared the buffered tap 16 with the raw reference, so the input stage and one tap buffer (about 200 ps at tt) sat inside the loop. The first spacing came out near 500 ps (DNL +0.6 LSB) and the sixteen cells spanned only 4.67 to 4.80 ns.
     - The front dummy drives a seventeenth tap buffer, TAP0, identical to the others. The detector pairs TAP16 edge k with TAP0 edge k+1 over wires of equal length, and every spacing is measured from TAP0.
     - The TAP0 path is built in ``vcdl``. The ``accuracy`` bench on the extracted line gave a first spacing within 0.8 ps of the mean (tt 315.4 ps against 316.1 ps, ss_hot 317.5 ps against 317.6 ps), with the input stage outside the taps (CLK_REF to TAP0 493.2 ps at tt, 561.2 ps at ss_hot), *Open-loop delay line vcdl*, section 3. The closed-loop check comes with the ``tap`` bench of step 4.
   * - DR2
     - serious
     - With the next cell alone as load, characterisation left out the tap buffer, and the line ran 16 to 23% slower than predicted at the same VCTRL. The accuracy row would have failed at every corner, and K_DL and the loop gain with it.
     - Every characterised cell drives the next cell and a tap buffer, whose output carries 2 fF. The node capacitance of the delay model therefore holds the buffer's gate.
     - ``montage characterise`` with the loaded fixture, and ``montage check cell`` against the extracted ``gdc`` in it (*Gated delay cell gdc*). The ``accuracy`` row on the extracted ``vcdl`` passes at every corner (0.0 to 2.4%), *Open-loop delay line vcdl*, section 3. The first line built showed that the tap wire adds about 0.8 fF to every cell output, so the fixture now carries the extracted tap buffer and the tap wire too.
   * - DR3
     - serious
     - A lock run of 170 cycles was shorter than the lock that the plan's own numbers give at ss_hot (about 220 cycles), so ``lock_us`` and ``idd_ua`` would print nothing for a design that meets 3 us.
     - The ``lock`` run ends 40 cycles after LOCKED rises, or at 3 us plus 40 cycles, which fails. ``idd_ua`` is measured in the ``tap`` bench. The sizer steps the loop over the whole VCTRL range and holds the loop gain at 0.05 or more at every corner.
     - The stop rule and the loop stepper are in ``montage size dll``, and ``tests/sizedll.test`` gives 2.0 us for a sequence that settles at cycle 400. The predicted lock from reset is 0.12 to 0.34 us (*Loop sizing*). The ``lock`` bench at ss_hot comes with step 4.
   * - DR4
     - serious
     - A plain switched pump left 0.48 fC (tt) to 0.81 fC (ff_cold) of net charge per cycle at the lock VCTRL, against 0.25 fC allowed for 50 ps, and its UP source lost 6 to 15% of its current at the ss_hot lock point.
     - Current-steering pump with its off branch held at VCTRL by a unity-gain buffer, half-size dummy switches, and a sizer constraint on UP headroom at ss_hot. The static phase error is budgeted per corner at the predicted lock VCTRL.
     - The pump is designed at transistor level (``lib/montage/cp.tcl``, *Charge pump cp*) and its own ``cp`` bench runs in CI at each corner's predicted lock VCTRL. The net charge per cycle is at most 0.043 fC (ss_cold) with both switches on for 150 ps and for 300 ps, against 0.1 fC, on the schematic. The pump is drawn by ``layout/cp.tcl`` and passes drc, lvs and pex in signoff. The bench on the extracted pump is not run yet (``misses:cp-extracted-bench``), and the ``tap`` rows come with step 4.
   * - DR5
     - serious
     - Transient noise and the longer lock runs pushed the CI cost to 280 to 360 CPU minutes, past 60 minutes on two cores.
     - ``lock_us`` and ``jitter_ps`` run at tt, ss_hot and ff_cold, jitter starts from the trimmed VCTRL with NT = 20 ps, and each bench's CPU time is recorded in *CI budget*.
     - Every step records its CPU times in *CI budget*. Step 1 holds the characterisation and signoff times.
   * - DR6
     - serious
     - A three-coefficient EKV current model missed the kit by 8 to 15% at VGS = VDD, so ``characterise`` would fail its own 5% gate.
     - The current model has mobility reduction and a drain term, and the gate applies over the range that the line uses (VCTRL from the pump's lowest level, 0.40 V, to VDD, on saturated points). The short starving devices also needed a second drain term, a threshold that falls with VDS (DIBL). Without it the fit left up to 15% at ss_cold near threshold.
     - Step 1: ``montage characterise`` fit report (``char/ihp-sg13g2/fit_report.txt``), and ``tests/fit.test`` on a committed sweep.
   * - DR7
     - serious
     - The edge pairing was set only at reset. A missing reference edge let the loop relock at 2T or 3T, and a runt could hold it at minimum delay. A flag from the phase error alone would rise on the harmonic.
     - LOCKED and a false-lock guard use taps sampled on TAP0. LOCKED needs the correct pattern and a small phase error for 32 cycles, and a wrong pattern for 8 cycles re-asserts the internal reset. See also SR1 to SR3, which found cases that this guard misses.
     - Step 3 (``pfd``) and step 4 (``disturb`` bench: reference stopped for 50 ns and 1 us, one 100 ps runt, at tt and ss_hot). Not built yet.
   * - DR8
     - minor
     - No bench read LOCKED, so a flag tied high or never rising passed every row.
     - The ``lock`` bench prints ``locked_flag_us``, and the project's own check requires lock_us <= locked_flag_us <= 3 us.
     - Step 4, with a planted fault that ties LOCKED high. Not built yet.
   * - DR9
     - minor
     - About 180 uV rms of bias noise on VCP inside the loop band gives about 2.2 ps at tap 16, as much as the switching nodes, and the bench had noise only at the switching nodes.
     - The jitter budget is split (switching nodes 3.5 ps, bias 2.5 ps, loop and pump 2 ps), VCN and VCP are decoupled, and the bench has noise sources on the bias devices.
     - Step 5 (``.noise`` on the ``vcdl`` bias and ``jitter`` with and without the bias sources). Step 1 holds the switching-node share in ``size cell``. Not built yet.
   * - DR10
     - minor
     - The area model summed parts, so a square MIM beside a thin row left about 2000 um2 empty and the prediction came out 35 to 50% low.
     - The predicted area is the floorplan's bounding box, with the MIM as a strip of the row's height.
     - ``montage size dll`` predicts the floorplan's bounding box with the loop capacitor as a strip of the row's height, and ``tests/sizedll.test`` compares the model with the drawn locked line (9448.4 um2), and CI's goal ``area_error_pct`` compares the prediction with the drawn ``dll`` on every build (0.02%).

1.2 Second reading
------------------

The cases below were found by reading the plan and the specification, and each was checked by the arithmetic given. The detector is drawn with each rule, and the ``guard`` rows of ``signoff/dll.toml`` show each case on the extracted detector.

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 28 18

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - SR1
     - serious
     - At a 3T lock, taps 2, 6, 10 and 14 lag TAP0 by 0.375T, 1.125T, 1.875T and 2.625T, so a TAP0 edge samples reference phases 0.625, 0.875, 0.125 and 0.375. These read low, low, high, high for any duty cycle from 40 to 60%, the pattern of a correct lock, so LOCKED rises and the guard never acts. The arithmetic holds.
     - Tap 4 is also sampled on each TAP0 edge and must read low. It samples phase 0.75 at a correct lock (low) and phase 0.25 at 3T (high). The sampler load is repeated on every tap, so the tap loads stay equal.
     - Built in ``pfd``. The ``guard`` rows ``guard_harmonic3_restart_cycles`` (a line held at 3T restarts within 8 reference cycles) and ``guard_correct*`` at tt and ss_hot, *Phase detector and guard of the line*, section 5. The ``disturb`` start at 3T comes with step 5.
   * - SR2
     - serious
     - A runt that toggles TAP0 but dies before tap 16 re-pairs TAP16 edge k with TAP0 edge k, so the detector asks for less delay and holds VCTRL at VDD. At ss_hot with a 3.5 ns minimum delay and a 60% duty cycle, taps 2, 6, 10 and 14 sample phases 0.913, 0.738, 0.563 and 0.388, which read low, low, high, high. At the permitted minimum of 0.85T the same holds at 50% duty. The guard sees the correct pattern and never restarts the line. The arithmetic holds.
     - The guard also re-asserts the internal reset when the detector has asked for less delay with TAP16 more than T/4 late for 8 cycles in a row. The ``disturb`` bench gains this case at 60% duty.
     - Built in ``pfd``, with the late flag taken on the tap-8 edge (PD3). The row ``guard_stuck60_recovery_cycles`` at tt and ss_hot, *Phase detector and guard of the line*, section 5. The ``disturb`` runt comes with step 5.
   * - SR3
     - serious
     - After the reference stops, the last edge leaves tap 16 and no TAP0 edge follows, so the detector keeps asking for more delay. At 5 uA into 1.75 pF VCTRL falls 2.9 V/us and reaches the pump's lowest level within about 0.1 us. When the reference returns, the starved front dummy may pass it late or not at all, and the samplers, clocked by TAP0, hold their last pattern, so the guard never counts a wrong cycle. Only an external RESET would recover the line. The case holds by reasoning. It depends on how slow the line is at the pump's lowest level, which the ``disturb`` bench will show.
     - A watchdog clocked from CLK_REF, ahead of the starved dummy, clears LOCKED and re-asserts the internal reset when TAP0 gives no edge for 8 reference cycles.
     - Built in ``pfd`` as a level watchdog (PD5). The row ``guard_tap0stop_restart_cycles`` at tt and ss_hot, *Phase detector and guard of the line*, section 5. The ``disturb`` stop of 1 us comes with step 5.

1.3 Findings of the project's own runs
--------------------------------------

The cases below came up while steps 1 and 2 were built. Each was found from the sizing tool's own predictions or from a measured run, as the last column says.

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 28 18

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - OR1
     - serious
     - At the first sizing (starving NMOS 0.52 um) the delay gain spanned 5.75 ns/V (ss_hot) to 29.26 ns/V (ff_cold). With the MIM at +10% on the slow corners and -10% on the fast ones, a loop gain of at least 0.05 at ss_hot needed I_CP/C_loop of at least 9.57e6 A/F, and at most 0.3 at ff_cold allowed at most 9.23e6 A/F, so no fixed pump current held the rule of the plan. A pump current copied from the replica did no better (least over greatest 0.145 against 0.167). The ss_hot gain was low because its lock VCTRL (0.80 V) drove VCP down to 0.21 V, where the replica NMOS is in triode, so the PMOS-starved edge (15.9 uA against 25.2 uA on the NMOS edge) stopped following VCTRL.
     - ``size cell`` holds a loop-gain window: with the pump current a copy of the replica current at lock, the least of K_DL I_rep / MIM scale over the corners must be at least 0.2 of the greatest (0.167 needed, 20% for the pump). The cell widened to 0.63/1.26 um, the ss_hot lock VCTRL fell to 0.745 V and the window came to 0.202, at 11% more line area. The pump itself and the check of G at every corner come with ``size dll``.
     - Unit cases of the window in ``tests/sizecell.test``. Step 3 (``size dll`` printout of G at every corner), pending as ``brief:command:size-dll``.
   * - OR2
     - minor
     - At the first sizing the extracted open-loop line ran 5.1% (ss_hot) and 5.9% (ss_cold) slower than the model, where the lock VCTRL was high and the replica NMOS near triode. At ss_hot the range rule bound (4.240 ns predicted against 4.25 ns), so the drawn line's minimum delay could have been near 4.45 ns.
     - The resizing of OR1 moved the ss lock points down. The ``accuracy`` bench now gives 1.6% (ss_hot) and 0.0% (ss_cold), and the minimum delay at ss_hot is predicted at 4.102 ns and simulated at 4.133 ns in the fixture.
     - ``accuracy`` at every corner (in CI), ``montage check cell -corner ss_hot -vctrl vdd``, and ``lock`` at ss_hot in step 4.

1.4 Pump headroom
-----------------

The following finding came from the ``cp`` bench.

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 28 18

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - OR3
     - serious
     - At the ss_hot lock point VCP is about 0.25 V, so the pump's UP source (a PMOS on VCP) needs about 0.39 V of headroom and has 0.335 V. It sits in triode at ss_hot and ss_cold (0.096 V and 0.076 V short). The reference branch copies the same switches, so UP and DN still match within 1.1%, but the pump current at ss_hot is 6.13 uA against the 7.70 uA that ``size dll`` assumes, and the ss_hot loop gain falls to about 0.053.
     - Not fixed. A longer source only trims the loss. The fix is a higher VCP at the slow corners, which is a change of the line's replica (a wider replica PMOS, with the cell's PMOS ratio kept), and ``size dll`` should take the pump current from the pump's own model.
     - ``cp`` bench (``up_headroom_v`` per corner). Listed as ``misses:cp-up-headroom-ss`` and ``misses:cp-current-ss``.

1.5 Extracted pump
------------------

The following finding came from the check of the extracted pump.

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 28 18

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - OR4
     - serious
     - The drawn pump, extracted, leaves 0.13 to 0.40 fC per cycle at the lock VCTRL of every corner but ss_cold with 150 ps pulses, against 0.1 fC and against at most 0.043 fC for the schematic pump. It grows with the pulse width, so the wiring brings in a current mismatch as well as switching charge. At 5 uA, 0.4 fC is a static phase error of 80 ps, past the 30 ps share.
     - Fixed in the layout. The cause was uneven coupling of the switch gates onto the source and sink drains (UP to the source drain 0.566 fF against 0.036 fF from UPB, DNB to the sink drain 0.362 fF against 0.070 fF from DN), found by removing groups of capacitors from the extracted netlist. The drain tracks now take the outermost Metal3 tracks, the switch gate vias stand in their lanes and the dummies are level with their switches. The extracted pump now leaves at most 0.055 fC (ss_cold, 150 ps).
     - ``make check-cp`` in CI, *Charge pump cp*, section 4.

1.6 Review of the changed sizing model
--------------------------------------

The sizing model of steps 1 and 2 differs from the plan (a two-edge delay law with a bias replica, DIBL and reverse terms in the current model, blending between characterised sizes, drawn and extracted cells in the sweeps). It was reviewed by a fresh reviewer who saw only the requirements, the plan and a description of the change, at the first sizing (0.52/1.04 um). The reviewer checked RV1 to RV6 with ngspice runs on a stand-in line (not the drawn cell, so its figures show trends) and RV7 by reasoning only. The status column gives what the project did with each.

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 28 18

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run
   * - RV1
     - serious
     - The predicted 4.240 ns minimum delay at ss_hot had no margin, and with the 5 to 6% model error then measured at ss the drawn line could exceed 0.85T. No bench measured the minimum delay.
     - Fixed by the resizing of OR1: the minimum delay at ss_hot is now predicted at 4.102 ns, and the ss accuracy errors fell to 1.6% and 0.0%. The ``accuracy`` bench also drives the whole extracted line at VCTRL = VDD and at the pump's floor, and the project's rows ``range_min_ns`` (at most 4.25 ns) and ``range_floor_ns`` (at least 5.75 ns) judge it at every corner. The worst figures are 4.160 ns (ss_hot) and 10.07 ns (ff_hot).
     - ``range_min_ns`` and ``range_floor_ns`` in ``signoff/dll.toml``, every corner, in CI.
   * - RV2
     - serious
     - Above about 0.7 V the replica NMOS is in triode, and the current model was fitted on saturated points only. Refitted that way, the stand-in's current was off by up to 31% at VDS of 0.1 to 0.2 V, and a 3% fit in delay can hide a far larger error in K_DL where the curve is flat.
     - The project's model keeps the EKV reverse term, so it has a triode region, but its fit and gate still use saturated points only. K_DL was compared with the fixture at tt (2.7%) and at ss_hot between the lock point and VDD (1.6%). A fit gate on the triode points is not built.
     - *Gated delay cell gdc*, section 6. Listed as ``misses:triode-fit``.
   * - RV3
     - minor
     - Blending delay linearly in log W is biased slow where delay goes as 1/W, by 2 to 6% on the stand-in between 0.3 and 0.6 um.
     - The committed width (0.63 um) lies close to a characterised width, and the fixture gave 0.2% (tt) and 0.9% (ss_hot) against the blend. No change made.
     - ``montage check cell`` at each new sizing.
   * - RV4
     - minor
     - The replica's own mismatch is common to every cell and outside the per-cell mismatch model. A 3 sigma offset (30 mV) moves the line delay at 0.40 V by up to 16%, near the whole 15% margin of the range rule.
     - ``size cell`` now evaluates the slow end of the range rule at the pump's floor plus 3 sigma of the replica pair's threshold offset (0.431 V at the committed sizes), where the least predicted span is 7.55 ns (ff_hot) against 5.75 ns.
     - ``tests/sizecell.test`` (the raised floor by hand). A Monte Carlo of the extracted line at 0.40 V is not run, listed as ``misses:replica-mismatch``.
   * - RV5
     - minor
     - The worst case at the VCTRL floor is ff at 1.08 V and 85 C, which no corner covers (11.72 ns against 13.67 ns at ff_hot on the stand-in).
     - No change. The specification's corners pair each process with its own supply, and the margin at the floor is large at this sizing.
     - None.
   * - RV6
     - minor
     - At ss the falling edge is 4 to 5% faster than the rising one, which the symmetric law cannot show and the DNL budget does not hold back.
     - Not built yet. The open-loop DNL of the extracted line is at most 0.007 LSB over both edges, and the ``tap`` bench of step 4 measures DNL over rising and falling edges.
     - ``tap`` at ss_hot, step 4.
   * - RV7
     - minor
     - The law is fitted from 0.40 V up and extrapolates steeply below it, and the 0.40 V floor of the pump is only assumed.
     - Not built yet. The floor comes from the ``cp`` bench of step 3, and ``size dll``'s loop stepper must stop at it.
     - Step 3 (``cp`` bench at ss_cold, stepper unit case from 0.35 V).

1.7 Review of the closed loop
-----------------------------

Section 2 of the plan's design review holds five findings on the closed loop, made before the detector was drawn by a fresh reviewer who had the requirements and the plan only and worked the cases by arithmetic. They are restated here in the project's terms, with the test or run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 28 18

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run
   * - LR1
     - serious
     - A wrong pattern counted for 8 cycles restarts the loop during an ordinary acquisition. From reset the line spans its minimum, and tap 10 reads high only once 10 tau/16 passes (1 - D) T, so at 40% duty the pattern stays wrong for 16 cycles at tt and 22 at ss_hot.
     - A wrong pattern counts only inside the lock window. The window must therefore close before the 40% pattern turns correct, at 200 ps early. The drawn window is one starved stage of the line, so it scales with the line. On the extracted detector its early side ends between 150 and 175 ps at tt, 125 and 150 ps at ss_hot and 175 and 200 ps at ff_cold (PD1), so ff_cold has the least room. ``size dll`` forms the pattern, the window and the counters every cycle at 40%, 50% and 60% duty and fails on a restart.
     - ``guard_acquire40_restarts`` (the sizer's trajectory at 40% duty from reset, tt and ss_hot, and once at ff_cold by ``signoff sim``), ``guard_correct40_*``, the window sweeps of *Phase detector and guard of the line*, section 3.1. ``size dll`` stepper cases in ``tests/sizedll.test``. The ``lock`` row at 40% duty comes with step 5.
   * - LR2
     - serious
     - Arming the detector from the first edge out of tap 16 races at lock, where TAP16 edge k and TAP0 edge k+1 arrive together. A late TAP16 lets TAP0 edge k+1 pass unseen, and the detector then asks for a full period more delay.
     - Both inputs are armed by the first tap-8 edge after the internal reset. At a line of 2T that edge coincides with a TAP0 edge, and the detector may take that comparison or the next. Both are pairs of the harmonic, so the guard counts 7 or 8 cycles there.
     - Every ``guard`` case starts from reset and arms from tap 8 (*Phase detector and guard of the line*, section 5). The ``tap`` bench starts each run from the external reset, and ``tap_start`` (``signoff/tap.toml``) ran the first 30 cycles from the predicted lock VCTRL at tt and ss_hot with no restart and no slip (*Locked line dll*, section 4.3). The start near lock of ``jitter`` comes with step 6.
   * - LR3
     - serious
     - At 4T with a 50% reference, taps 2, 6, 10 and 14 sit on reference edges and tap 4 at T, so a part can read the correct pattern and hold LOCKED high on a 20 ns line.
     - Tap 3 is sampled too. The drawn sampler takes the low taps one starved stage after TAP0 and the high taps one stage before it (PD2), which leaves every harmonic from 2T to 7T at least 281 ps from the correct pattern at 40% to 60% duty, against the 625 ps of a sample at TAP0 itself. Whether the line loses the clock before 8T or the pump's floor holds it below is not shown yet.
     - ``guard_harmonic4_restart_cycles``. The 8T question and the ``disturb`` start at 4.3T come with step 5.
   * - LR4
     - serious
     - The plan's CI budget passed 60 minutes on 2 cores, and a lock run that never locks takes 640 cycles.
     - The restart cases run as the short ``guard`` bench on the extracted detector alone. Each bench's CPU time is recorded in *CI budget*.
     - *CI budget*.
   * - LR5
     - none
     - Claimed: the triode UP source at ss leaves TAP16 50 ps late at a 200 ps reset pulse. Wrong for this pump, whose reference branch copies the UP source and its switch, so UP and DN match within 1.1%.
     - No change. The drawn detector's reset pulse is measured in *Phase detector and guard of the line*, section 4, and the pump's net charge with it comes with the ``tap`` bench.
     - ``cp`` bench in CI.

1.8 Findings of the detector's build
------------------------------------

The cases below came up while the detector was drawn and simulated, first on the schematic and then extracted. Each changed the circuit from the plan's description, as the fix column says.

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 28 18

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - PD1
     - serious
     - A lock window from a chain of logic inverters (two stages on each side) measured -110/+90 ps at tt, -190/+110 ps at ss and about 60 ps either side at ff, a spread of two over the corners. The early side at ss came within 10 ps of the 200 ps at which a wrong pattern at 40% duty would count towards a restart during acquisition.
     - The window's delay is one current-starved stage with the line cell's starving sizes, biased from VCTRL and VCP, so at lock it is about tau/32 at every corner. Two more inverters on the late side and four on the early side's clock make up for the flop's setup time. The detector gained the VCTRL and VCP inputs.
     - Offset sweeps of TAP16 against TAP0 on the schematic at all five corners while the window was drawn, and ``tclsh benches/checks/pfd_window.tcl`` on the extracted detector at tt, ss_hot and ff_cold (*Phase detector and guard of the line*, section 3.1).
   * - PD2
     - serious
     - Taps 6 and 10 leave only 125 ps at 60% and 40% duty on each side of the TAP0 sample, about the aperture of the sampling flop at ss_hot with the pattern gates' skew. The extracted detector read the correct pattern as wrong at 60% duty at tt and ss_hot, and restarted a locked line.
     - The low taps (2, 3, 4, 6) are sampled one starved stage after TAP0 and the high taps (10, 14) one stage before it, which is where each group has most room. The margin at the true lock grows to 281 ps, and the margin of the harmonics falls from 625 ps to 281 ps (LR3).
     - Duty sweeps of the correct pattern on the extracted detector at tt, ss_hot and ff_cold: correct from 34% to 66% duty at tt and ff_cold and from 38% to 66% at ss_hot, against the specification's 40% to 60% (*Phase detector and guard of the line*, section 3.2), and ``guard_correct40_*``, ``guard_correct60_*``.
   * - PD3
     - serious
     - On the extracted detector at ss_hot the reset pulse holds UP for about 1.3 ns after a TAP0 edge that TAP16 matches, past the tap-4 edge, so a locked line read as late and restarted.
     - UP is sampled on the tap-8 edge, half the line's span (T/2 at lock) rather than the plan's T/4. A line stuck at minimum delay is late by its whole span, so it is still caught at every corner.
     - ``guard_stuck60_recovery_cycles`` and ``guard_correct*_restarts`` at tt and ss_hot.
   * - PD4
     - serious
     - The receivers must be the only load on each tap, so they are minimum inverters at the tap pins, and the logic they fed lay 20 to 40 um away. On the extracted detector the receivers' wires shifted the pattern sample by more than its margin and slowed UP past the late sample at ss_hot.
     - A strong inverter (four times the logic width) stands under each receiver that feeds the logic, fixed in place by the router script, and TAP0 and TAP16 have three each in mirrored positions (detector, window and the rest), so the detector's and the window's inputs stay matched.
     - ``layout/pfd_route.tcl`` places them. The duty sweeps and ``guard`` rows above run on the extracted layout with them.
   * - PD5
     - serious
     - The watchdog first used a flag set by TAP0 and cleared by a pulse after each reference edge. A pulse of five inverters (about 50 ps extracted at tt) failed to clear the flag, so a stopped line never restarted. Eleven inverters swallowed the TAP0 edge at tt and ss_hot, so a running line restarted.
     - TAP0 toggles a flop and each reference edge samples it. The two differ from a TAP0 edge to the next reference edge, a level that holds the restart counter clear in every cycle that saw TAP0, with no pulse timed against TAP0.
     - ``guard_tap0stop_restart_cycles`` and ``guard_correct*_restarts`` at tt and ss_hot.
   * - PD6
     - minor
     - The detector of 230 instances and 641 devices costs 2.2 to 6.4 s of CPU a simulated cycle in ngspice at tt (up to 8.4 s at ss_hot), so the ``guard`` bench costs far more than the 8 CPU minutes of the plan, and every closed-loop bench of the whole line pays for the detector's devices at every time step.
     - Not changed yet. The flops are static master-slave flops with clocked feedback, chosen for a reference that may stop for 1 us. Keeper latches would save about 70 devices.
     - *CI budget*.

1.9 Review of the drawn detector
--------------------------------

The detector as drawn departs from the plan in PD1 to PD5. It was reviewed by a fresh reviewer who saw the requirements, the plan, the earlier findings and a description of the detector, and none of the project's code or runs. The reviewer worked the cases by arithmetic on a delay curve fitted to the plan's operating points and by ngspice runs of its own representative line and flop. The findings and what was done with each are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 28 18

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run
   * - FR1
     - none
     - Read from the description: the restart hold would end after one reference period, because a cycle in the hold is neither bad nor without TAP0 and would clear the counter.
     - No change. The counter has no count enable, so it counts every reference edge unless cleared, and the clear is held off while its top bit is set. The hold lasts 8 reference cycles (RESETB low from cycle 10.88 to 18.87 at tt on the extracted detector).
     - ``guard_*_restart_cycles`` runs, *Phase detector and guard of the line*, section 5.
   * - FR2
     - serious
     - The hold relies on a pull-up of VCTRL that the plan does not size. Through the UP source alone, 8 cycles raise VCTRL by only about 0.26 V.
     - The pump's RESETB drives its own pull-up, two 1 um PMOS switches in series from VDD to VCTRL (``cp``). The reviewer's run of such a switch (0.5 um effective) took 29.5 ns to bring 0.845 pF from 0 V to within 10 mV of VDD at ss_hot, inside the 40 ns hold.
     - The ``disturb`` runs of step 5 print VCTRL at each release.
   * - FR3
     - serious
     - A line that passes TAP0 but loses its edges before tap 8 leaves the detector unarmed and the pump idle, while a watchdog on TAP0 sees the line alive. It can follow a short RESET at power-up with the loop capacitor at 0 V.
     - Fixed. The watchdog toggles on TAP16, so a cycle without a TAP16 edge counts towards a restart.
     - ``guard_tail8dead_restart_cycles`` (taps 8 to 16 dead after the reset) at tt and ss_hot.
   * - FR4
     - serious
     - While the reference is stopped nothing clocks the verdicts, so LOCKED stays high through the stop and, after a stop of 1 us, for 8 cycles after the return.
     - Not fixed. It needs a timer on the reference that does not run from the reference, or a statement that LOCKED is valid only while CLK_REF runs. The ``disturb`` runs of step 5 judge LOCKED through a stop.
     - Listed as ``misses:locked-during-stop``.
   * - FR5
     - none
     - Read from the description: the strong inverters would load the taps unequally.
     - No change. The strong inverters load the receivers' outputs, so every tap carries one receiver gate. The receivers' unequal output loads change their input capacitance only through the gate-drain overlap.
     - The ``tap`` bench of step 4 measures every spacing.
   * - FR6
     - minor
     - The copy of a line stage in the sampler is driven by a sharp edge and runs faster than tau/32, so the 281 ps of the pattern is an arithmetic bound, not a measured margin.
     - The margins are quoted as measured: the extracted detector reads the correct pattern from 34% to 66% duty at tt and ff_cold and from 38% at ss_hot (``tclsh benches/checks/pfd_window.tcl`` at each), so the least margin to the specification's 40% is 2% at ss_hot.
     - Duty sweeps in *Phase detector and guard of the line*, section 3.
   * - FR7
     - minor
     - The reason for moving the late sample implies a reset pulse near 1 ns at ss, which the ``cp`` bench's points (150 and 300 ps) would not cover.
     - Partly done. The late sample moved because UP rose about 850 ps after TAP0 at ss_hot before the tap drivers were added (PD4), not because of the reset pulse alone. On the extracted detector the pulse is 298.4 ps at tt, 519.7 ps at ss_hot and 203.7 ps at ff_cold (``tclsh benches/checks/pfd_figures.tcl`` at each), so it stays far below 1 ns. The ``cp`` bench at the measured pulse is not run.
     - ``tclsh benches/checks/pfd_figures.tcl`` at tt, ss_hot and ff_cold (*Phase detector and guard of the line*, section 4); ``cp`` bench points in step 4.
   * - FR8
     - minor
     - The watchdog decides asynchronously to CLK_REF.
     - No change. The toggle and its sample differ as a level from a TAP16 edge to the next reference edge, and the sample has a whole period to resolve (time constant 55 ps at tt and 272 ps at ss_cold in the reviewer's run).
     - ``guard_tap0stop`` and ``guard_correct*`` at tt and ss_hot.
   * - FR9
     - none
     - A 5-bit counter cannot pass 32.
     - No change. LOCKED is set by the falling edge of the counter's top bit, the 32nd good cycle.
     - ``guard_correct*_lock_cycles`` read 32.
   * - FR10
     - none
     - A line between harmonics at the pump's floor.
     - No change. The reviewer found that TAP0 dies well above the floor, so the watchdog restarts the line, and the 8T question does not arise because the line loses the clock near 3T to 4.5T.
     - The ``disturb`` runs of step 5.

The reviewer also found sound the acquisition from reset at every corner and duty, LOCKED never rising before the band, the stuck line after a runt at every corner, the lost runt, the harmonics from 2T to 7T, the window's growth with tau, the watchdog's timing and the arming after a release at VDD.

1.10 Review of the drawn locked line
------------------------------------

The drawn ``dll`` (Locked line ``dll``, section 2) departs from the plan in two ways: the pump stands beside the detector under the capacitor's strip rather than under the middle of the row, and the detector's pump pins reach it through a channel of Metal3 tracks under the detector. ``vcdl`` gained a VCP port for the pump and the detector. The floorplan, the first closed-loop run and the bench cost were reviewed by a fresh reviewer who saw the requirements, the plan and a description of the layout and the runs, and none of the project's code. The reviewer worked LL1, LL3, LL4 and LL6 to LL9 by arithmetic, with assumed coupling, rail dip and leakage figures, and only read LL2 and LL5. The findings and what was done with each are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 28 18

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run
   * - LL1
     - serious
     - The static phase error may pass the 50 ps that the lock row leaves. The pump's predicted 26 ps, the detector's 15 ps of UP over DN with aligned inputs and up to 10 ps of tap mismatch sum to 51 ps at tt.
     - Fixed in part. The first ``tap`` run at tt measured TAP16 192.5 ps early (4.808 ns), from the dead zone of LL10 and the rise and fall difference of LL11. After both fixes the rising edges settle within 20 ps at every corner, and ``locked_ns`` meets the row at tt, ss_hot and ss_cold (4.965 to 4.984 ns) and misses at ff_cold (4.9495 ns) and ff_hot (4.916 ns), where the falling edges still run 118 and 152 ps early. On the ten samples it lies from 4.859 to 5.063 ns, seven outside the row (*Locked line dll*, section 4).
     - The ``tap`` rows in CI.
   * - LL2
     - serious
     - The tap wires are equal up to the detector's pins, but inside the detector TAP0 and TAP16 run on router-chosen nets some 60 um apart, and TAP0 also clocks the samplers and counters.
     - Fixed in part. Measured on the extracted detector with the pump as load, the TAP0 edge reached the UP flop's inner node 72 ps after TAP16's reached the DN flop's, because the placer had put the UP flop far from TAP0's driver (16.8 fF on its clock wire against 8.4 fF). The two flops now stand in one row beside their taps' drivers with the reset gates between them (*Phase detector and guard of the line*, section 6), which leaves 9.2 and 8.2 fF on the clock wires. The inverted inner nodes that feed the reset gates still differ (9.1 and 5.9 fF), and the samplers still share TAP0's receiver.
     - ``tclsh benches/checks/pfd_pump.tcl C``, the pump's charge per cycle against the phase error (*Phase detector and guard of the line*, section 4.1).
   * - LL3
     - serious
     - VCTRL runs in the channel beside UP, UPB, DN and DNB and crosses the pump twice. Each 1 fF from a 1.2 V line moves VCTRL by 1.56 mV, 36 ps at tap 16.
     - Not fixed. The pump pins are to move to the detector's right edge, facing the pump, which deletes the channel (3.46 um of height, 523 um2), and VCTRL is to drop from the capacitor straight into the pump between VSS tracks.
     - The coupling of VCTRL in the extracted ``dll``, and the ``tap`` bench after the change.
   * - LL4
     - serious
     - The pump's VDD rail continues a row rail of the detector, and the pump stands 1.0 um from switching logic with no substrate ring between.
     - Not fixed. The pump is to be fed by its own straps from the spines and ringed by substrate contacts.
     - The pump's supplies in the ``tap`` run, and the ``cp`` bench with the detector switching; not run yet.
   * - LL5
     - minor
     - VCP runs about 35 um down the gap and over the pump, where the UP switch kicks it.
     - Not fixed. With ``vcdl``'s decoupling taken out of the extracted ``dll``, VCTRL's swing within a cycle rose by 10% at tt (*Locked line dll*, section 4.6); decoupling at the pump was not tried.
     - VCP during UP pulses in the ``tap`` run; not run yet.
   * - LL6
     - serious
     - At 16 CPU s a cycle the ``tap`` bench alone takes about 3 CPU hours for its five corners and ten samples, past the whole CI budget of 120 CPU minutes.
     - Not fixed. The ``tap`` bench first ran apart from CI. It now runs in CI with KLU and a 50 ps step limit, at 5.5 to 7.0 CPU s a cycle, and its 15 runs take 71 CPU minutes; the whole ``.ci/run`` takes 203 CPU minutes, over the budget (``misses:ci-budget``). The detector's devices are the lever (LL7); the parallel fingers of ``logic_inv4``, which the extraction keeps as separate devices, are a second.
     - *CI budget*, section 2.
   * - LL7
     - serious
     - Dynamic flops would cut the detector's devices, but lose the counters' state while the reference stops for 1 us.
     - Not changed. The reviewer proposes to keep every flop static and to share one TAP0 counter between LOCKED and the two restarts, which cannot occur together.
     - A ``guard`` row at ff_hot that stops both clocks for 1 us mid-count, with the change.
   * - LL8
     - minor
     - 9448.4 um2 passes the 10000 um2 row by 552 um2, and the blocks alone exceed the 5000 um2 stretch row. The detector takes 3703 um2 against the plan's 1500 um2.
     - The area model of ``size dll`` now follows the drawn floorplan (it predicts 9446.6 um2). Deleting the channel (LL3) and a wider, lower detector under the whole row would save area.
     - ``area_um2`` and ``area_error_pct`` in CI.
   * - LL9
     - minor
     - The pump's pull-up raises VCTRL by about 30 mV in the 0.4 ns between the end of RESET and RESETB's rise, so a run started at the lock VCTRL starts about 700 ps short.
     - The ``tap`` bench's trim measures that jump and starts each run below the settled VCTRL by it. RESET stays in the start, so that the detector arms from tap 8 (LR2).
     - The start of the measured run (``vctrl_start_v``) and the trim runs' starts that the ``tap`` bench prints.
   * - LL10
     - serious
     - Found in the project's own run, not by the reviewer: in the closed loop at tt the detector's UP and DN outputs at the pump never make a full pulse. From cycle 5 to cycle 40 UP at the pump stayed between -0.14 V and 0.08 V, and DN rose to only 0.57 to 0.65 V in each cycle, while on the ``guard`` bench, with 2 fF loads, both made pulses of about 310 ps. The detector's reset clears its flops before the two minimum inverters behind each flop have driven the channel's wiring and the pump's switch gates, so the detector has a dead zone and the loop settles where DN's runts balance the rest of the pump's charge.
     - Fixed. A first attempt, not kept, gave ``logic_inv4`` drivers to UP, UPB, DN and DNB and a reset delay of four inverters: both switches saw full pulses, but TAP16 settled 80 to 145 ps late. A scratch sweep of the pump's charge against phase error on the extracted detector with the pump as load then showed why: with the drivers alone the charge followed the error at 5.1 uA but balanced at +125 ps, because of the TAP0 path of LL2. The kept design drives each switch through a minimum inverter and an ``inv4``, the current switches from the flops' inner nodes and their dump twins from the outputs, takes the reset from the inner nodes (LL12) and places the two flops as in LL2. The ``guard`` bench now drives the pump with the wiring of the extracted ``dll`` on each net, so ``misses:guard-pump-load`` is closed.
     - ``tclsh benches/checks/pfd_pump.tcl C`` at tt, ss_hot and ff_cold, and the ``tap`` rows in CI (*Locked line dll*, section 4).
   * - LL11
     - serious
     - Found in the project's own run: rising edges take longer through the line than falling edges, 185 ps over the sixteen cells of the extracted ``vcdl`` at tt and VCTRL = 0.598 V (152 ps on the schematic) and 682 ps at ss_hot and 0.76 V. The first stage of ``gdc`` has the enable switch in series in its pull-down and the second stage has none, so a rising input edge passes one more series device than a falling one. The detector aligns rising edges only, while ``locked_ns`` is the mean of both, so a perfect detector still leaves the mean 92 ps short at tt.
     - Fixed. The second stage has its own enable switch (``MN2E``, gate on EN) under its input device, so every edge passes one switch and EN low holds an edge in either stage. On the extracted line the difference fell to 4 ps at tt and -122 ps at ss_hot (falling edges now the slower). A dummy load on the inner node equal to the tap buffer's input brought the schematic's ss_hot difference from -55 to 22 ps but slowed the line by 16%, and was not kept.
     - ``tap`` prints ``phase_rise_ps`` and ``phase_fall_ps``; the rise and fall spans of the extracted ``vcdl`` in *Locked line dll*, section 4.
   * - LL12
     - serious
     - Found in the project's own run: with the reset taken from the two flops' outputs, the symmetric placement of LL2 let the reset end before the UP flop's master had cleared. The slave's NOR clears the output at once, but the master clears through the inverted reset on a 21 fF wire; the flop set again while TAP0 was high and gave three UP pulses a cycle.
     - Fixed. The reset is a NAND of the flops' inverted inner nodes, so it holds until an inner node has cleared, which needs the master cleared while the clock is high. The release still follows the first flop to clear, not both (DV8).
     - ``guard_correct*`` at tt and ss_hot. The pulses per cycle were counted on the waveforms of a scratch run of the extracted detector at tt (one UPB and one DN pulse a cycle after the change, three before); no bench counts them.
   * - LL13
     - minor
     - Found in the project's own run: the planted fault ``tap9_half_nmos`` as first drawn, the ninth cell's first starving NMOS at half width, raises ``dnl_lsb`` to 0.254 LSB at tt, 0.176 at ss_hot, 0.186 at ss_cold, 0.262 at ff_cold and 0.288 at ff_hot. Each is under the row's 0.3 LSB, so the row does not catch the fault. Halving one stage's current adds about half that stage's delay to the cell's rising edge, about a quarter of an LSB.
     - The design was not changed, because it is not to be weakened for a fault to be caught. The first stage drives the lighter node (about 2.9 fF against 4.7 fF at the second stage's output, estimated from the extracted wiring and the devices on each node), so its half current moves tap 9 half as far. With MN2S, the second stage's starving NMOS, at half width, ``dnl_lsb`` read 0.505 LSB at tt, 0.307 at ss_hot, 0.335 at ss_cold, 0.480 at ff_cold and 0.466 at ff_hot, each over the row. The specification's fault is now drawn on MN2S, and the MN1S variant is kept as ``tests/faults/tap9_half_mn1s.patch`` and listed as ``misses:tap9-first-stage``. The load balance of LL14 would give both stages the same weight.
     - The ``faults`` check of ``signoff run signoff/dll.toml`` (MN2S), and the ``[[fault]]`` of ``signoff/tap.toml`` outside CI (MN1S); *Locked line dll*, section 4.7.
   * - LL14
     - serious
     - Found in the project's own run: the falling edges run 118 and 152 ps early at ff_cold and ff_hot on the ``tap`` bench, so ``lock_ns`` misses there. On the extracted ``vcdl`` in open loop, at a rising span of 5.000 ns, the falling span is 73 ps short at tt, 138 and 139 ps short at the ff corners and 13 and 27 ps short at the ss corners. Each edge passes one NMOS-starved and one PMOS-starved transition, but on different loads: X, the first stage's output, carries about 2.9 fF and OUT about 4.7 fF (estimated from the extracted wiring and the devices on each node), so any difference of the NMOS and PMOS currents shows in the spans.
     - Not fixed; two attempts recorded. (1) A load of about 2.5 fF on X, as a linear capacitor or as an NMOS gate to VSS with a PMOS gate to VDD, brought the open-loop difference within about 20 ps at every corner; an NMOS gate alone, the first stage's current scaled, and a larger or skewed second-stage input pair did not. The load slows the line, so the ss corners need larger starving devices and a wider cell, and the PMOS gate needs room in the cell's NWell; it was not drawn. (2) The replica's PMOS at 0.89 of the cells' width gave -12 to +54 ps open loop at the committed sizes. Carried through the sweeps and the sizer, it moved the least-area cell to 0.50/1.00 um, where the extracted line missed the range rule at ss_hot and ss_cold (4.572 and 4.431 ns against 4.25 ns) and the predicted delay by 6.7% and 6.2%; a line of 0.50/1.00 um with the cell's own replica erred the same way (4.1% and 6.5% at the ss lock points), so the model errs between the characterised widths at ss. It was not kept. (3) The cells' PMOS at 2.25 times the NMOS width, the replica kept at twice, on a scratch copy: the sizer chose 0.46/1.035 um, the open-loop difference lay within -59 and +11 ps, and the extracted line again missed the range rule at ss (4.621 and 4.472 ns). Next: sweeps at more widths, with one of the two skews.
     - Scratch runs of the ``accuracy`` deck on the extracted ``vcdl`` with devices added or changed, and the stopped ``signoff run`` of the re-sized line (*Locked line dll*, section 4.8); the ``lock_ns`` rows in CI.

1.11 Review of the detector's pump drive
----------------------------------------

The pump drive of LL10, the reset of LL12, the placement of LL2 and the delay cell of LL11 were reviewed by a fresh reviewer who saw the requirements, the plan and a description of the change with its measured figures, and none of the project's code. The reviewer worked DV1 to DV7 by arithmetic, with an assumed driver current, pump transconductance and gate delay where stated, and only read DV8 to DV10. The findings and what was done with each are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 28 18

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run
   * - DV1
     - serious
     - With rising edges aligned, the falling TAP0 to TAP16 delay is 185 ps shorter at tt, so ``locked_ns``, the mean of both, reads about 4.90 ns against the row's 4.95 ns even with no detector offset.
     - Fixed in the delay cell (LL11), where the reviewer also placed it: a detector on both edges would fix the mean only, and a bench on rising edges only would change what the row measures.
     - ``tap`` with ``phase_rise_ps`` and ``phase_fall_ps`` at every corner.
   * - DV2
     - serious
     - At 40% duty the line's asymmetry eats the pattern's margin: tap 10 falls about 10 ps before the TAP0 edge that samples it, the pattern reads wrong at a correct lock, and the line restarts every 8 cycles. The ``guard`` bench drives the detector with symmetric tap waveforms and cannot see it.
     - Reduced by the cell of LL11 (4 ps of asymmetry at tt, -122 ps at ss_hot). Not run: the ``lock`` row at 40% duty comes with step 5, and the ``guard`` waveforms still carry equal rising and falling delays.
     - ``lock`` at 40% duty at tt and ss_hot (step 5).
   * - DV3
     - serious
     - The detector alone draws about 261 uA at tt against the plan's 20 uA share; the new drivers add about 48 uA of it.
     - Not fixed. The ``tap`` bench measures the whole line's current at every corner (*Locked line dll*, section 4), and ``misses:pfd-power`` stands. A split of the detector's current by net (*Phase detector and guard of the line*, section 4.2) accounts for 247 of the 266 uA measured at tt: 123 of 325 inner nets switch every cycle, every part of the guard takes 8 to 52 uA, and half the current charges routed wiring. The plan's 20 uA share is less than the wiring of the strong tap drivers alone, so it needs a guard that samples less often or shorter tap wires, not smaller gates. The reviewer's first step, the detector's current with its clocks stopped and with TAP0 alone, was not run.
     - ``tap`` rows ``idd_ua``; the scratch run of *Phase detector and guard of the line*, section 4.2.
   * - DV4
     - serious
     - Both current switches are on for about 850 ps at zero error at tt, longer at ss, so every on-time error of the pump grows about six times against the 150 ps the ``cp`` bench assumes. With the pump's UP source in triode at ss (``misses:cp-up-headroom-ss``), the closed loop settled with rising edges 165 to 191 ps late at ss_cold and ss_hot before the cell change.
     - Not fixed. The reset loop is to be shortened (stronger drive of the two 18 and 21 fF reset wires, the inverters of the inner nodes beside their flops), and the ``cp`` bench is to run at the pulse measured on the extracted detector. Listed as ``misses:pfd-reset-length``.
     - ``cp`` at the measured pulse; ``tap`` at ss_hot and ss_cold.
   * - DV5
     - minor
     - The two sides are not built alike: two stages to UPB against three to DN, 28.4 and 22.6 fF of wiring on UP and UPB against 19.4 and 15.3 fF on DN and DNB, and the DN flop placed as the same sequence rather than as a mirror image.
     - Not fixed. A mirror-image placement and a matched delay in place of DN's extra inverter are the proposed changes.
     - ``pfd_pump.tcl`` at every corner, zero within 10 ps.
   * - DV6
     - minor
     - The slope of the pump's charge against phase error read 6.8 fC/ns on the first sweep, against the 5 uA pump current at tt, which would raise the loop gain near its 0.3 ceiling at ff_cold.
     - Not a real gain. The first sweep integrated all the current into VCTRL at a 200 ps step limit, which the detector's kicks upset. Repeated with the pump's own current at a 5 ps step limit (``pfd_pump.tcl``, *Phase detector and guard of the line*, section 4.1), the slope is 3.84 uA at tt, 5.26 uA at ss_hot and 2.75 uA at ff_cold, below the sizer's pump current, so the loop gain is lower than designed, not higher.
     - ``pfd_pump.tcl`` at tt, ss_hot and ff_cold.
   * - DV7
     - minor
     - The pump's sources integrate their noise over the 850 ps pulses, about 1.3 ps of loop jitter at tt by the reviewer's estimate, near the 2 ps share.
     - Not run; the ``jitter`` bench of step 6 is to inject noise on the pump's sources too.
     - ``jitter`` at ff_cold with and without the pump's sources (step 6).
   * - DV8
     - minor
     - The reset releases when the first flop's inner node clears, and the second flop is covered only by the delay of the release path, about three gates and two wires during an acquisition.
     - Not fixed. A C-element that sets the reset when both flops are set and clears it when both are clear is the proposed change.
     - One UPB and one DN pulse a cycle in every closed-loop run.
   * - DV9
     - minor
     - ngspice takes the output step as the step ceiling when no maximum is given, so the 50 ps output step is a 50 ps limit, and the falling delays, which the loop does not align, keep the step error of the open line.
     - The bench's search runs at the default 50 ps limit and its closed runs at a 20 ps limit. The check against a 10 ps limit compares ``phase_rise_ps`` and ``phase_fall_ps`` as well as ``locked_ns``. The shunt resistors the reviewer questioned were replaced by starting the operating point with gmin stepping.
     - ``signoff sim signoff/tap.toml tap_step10 --corner C`` at tt and ff_cold.
   * - DV10
     - minor
     - Circuits that read pulse width (the late flag, the window) may read the longer pulses differently.
     - Every ``guard`` case runs in CI on the new detector with the pump as load.
     - ``guard_*`` rows at tt and ss_hot.

1.12 Findings of the settled loop
---------------------------------

The following table holds the findings of the ``tap`` bench once it measured the settled loop.

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 28 18

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run
   * - SL1
     - serious
     - Settled, ``locked_ns`` reads 5.056 ns at ss_cold: the pump's switch pairs overlap for about 600 ps and the rising edges settle 50 to 100 ps late.
     - Not fixed; attempts in ``signoff/pending``.
     - ``tap`` rows ``lock_ns``.
   * - SL2
     - minor
     - The datasheet named no tap load, and the pending rows did not say that the noiseless loop already fails the jitter and lock-time rows.
     - Words added to the port table and the pending rows.
     - *Locked line dll*, section 1.
