.. ----------------------------------------------------------------------------
.. design_review.rst  Design review table of the locked line
.. ----------------------------------------------------------------------------

=============================
Design review of montage-delay
=============================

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
     - The TAP0 path is built in ``vcdl``. The ``accuracy`` bench on the extracted line gave a first spacing within 0.6 ps of the mean (tt 314.5 ps against 315.1 ps, ss_hot 328.3 ps against 328.4 ps), with the input stage outside the taps (CLK_REF to TAP0 489.7 ps at tt, 572.5 ps at ss_hot), ``doc/vcdl_report.rst`` section 3. The closed-loop check comes with the ``tap`` bench of step 4.
   * - DR2
     - serious
     - With the next cell alone as load, characterisation left out the tap buffer, and the line ran 16 to 23% slower than predicted at the same VCTRL. The accuracy row would have failed at every corner, and K_DL and the loop gain with it.
     - Every characterised cell drives the next cell and a tap buffer, whose output carries 2 fF. The node capacitance of the delay model therefore holds the buffer's gate.
     - ``montage characterise`` with the loaded fixture, and ``montage check cell`` against the extracted ``gdc`` in it (``doc/gdc_report.rst``). The ``accuracy`` row on the extracted ``vcdl`` passes at every corner (0.8 to 5.9%), ``doc/vcdl_report.rst`` section 3. The first line built showed that the tap wire adds about 0.8 fF to every cell output, so the fixture now carries the extracted tap buffer and the tap wire too.
   * - DR3
     - serious
     - A lock run of 170 cycles was shorter than the lock that the plan's own numbers give at ss_hot (about 220 cycles), so ``lock_us`` and ``idd_ua`` would print nothing for a design that meets 3 us.
     - The ``lock`` run ends 40 cycles after LOCKED rises, or at 3 us plus 40 cycles, which fails. ``idd_ua`` is measured in the ``tap`` bench. The sizer steps the loop over the whole VCTRL range and holds the loop gain at 0.05 or more at every corner.
     - Step 3 (the stop rule on a synthetic sequence that settles at cycle 400, which must give 2.0 us) and step 4 (``lock`` at ss_hot). Not built yet.
   * - DR4
     - serious
     - A plain switched pump left 0.48 fC (tt) to 0.81 fC (ff_cold) of net charge per cycle at the lock VCTRL, against 0.25 fC allowed for 50 ps, and its UP source lost 6 to 15% of its current at the ss_hot lock point.
     - Current-steering pump with its off branch held at VCTRL by a unity-gain buffer, half-size dummy switches, and a sizer constraint on UP headroom at ss_hot. The static phase error is budgeted per corner at the predicted lock VCTRL.
     - Step 3 (``cp`` bench at each corner's lock VCTRL, limit 0.1 fC) and step 4 (``tap`` at tt and ff_cold). Not built yet.
   * - DR5
     - serious
     - Transient noise and the longer lock runs pushed the CI cost to 280 to 360 CPU minutes, past 60 minutes on two cores.
     - ``lock_us`` and ``jitter_ps`` run at tt, ss_hot and ff_cold, jitter starts from the trimmed VCTRL with NT = 20 ps, and each bench's CPU time is recorded in ``doc/ci_budget.rst``.
     - Every step records its CPU times in ``doc/ci_budget.rst``. Step 1 holds the characterisation and signoff times.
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
     - Step 3 (a unit case of a square capacitor beside a thin row) and step 4 (``area_error_pct``). Not built yet.

1.2 Second reading
------------------

The cases below were found by reading the plan and the specification. Each was checked by the arithmetic given, since the detector that would show it in simulation is not drawn yet. Each rule is written here so that the detector is drawn with it, and each case stands on ``signoff/pending`` as a ``brief:case:`` row until the ``disturb`` bench shows it fixed.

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
     - Step 3 (``pfd``) and step 4 (``disturb`` with a 3T start). Pending as ``brief:case:false-lock-3T``.
   * - SR2
     - serious
     - A runt that toggles TAP0 but dies before tap 16 re-pairs TAP16 edge k with TAP0 edge k, so the detector asks for less delay and holds VCTRL at VDD. At ss_hot with a 3.5 ns minimum delay and a 60% duty cycle, taps 2, 6, 10 and 14 sample phases 0.913, 0.738, 0.563 and 0.388, which read low, low, high, high. At the permitted minimum of 0.85T the same holds at 50% duty. The guard sees the correct pattern and never restarts the line. The arithmetic holds.
     - The guard also re-asserts the internal reset when the detector has asked for less delay with TAP16 more than T/4 late for 8 cycles in a row. The ``disturb`` bench gains this case at 60% duty.
     - Step 3 and step 4. Pending as ``brief:case:stuck-minimum``.
   * - SR3
     - serious
     - After the reference stops, the last edge leaves tap 16 and no TAP0 edge follows, so the detector keeps asking for more delay. At 5 uA into 1.75 pF VCTRL falls 2.9 V/us and reaches the pump's lowest level within about 0.1 us. When the reference returns, the starved front dummy may pass it late or not at all, and the samplers, clocked by TAP0, hold their last pattern, so the guard never counts a wrong cycle. Only an external RESET would recover the line. The case holds by reasoning. It depends on how slow the line is at the pump's lowest level, which the ``disturb`` bench will show.
     - A watchdog clocked from CLK_REF, ahead of the starved dummy, clears LOCKED and re-asserts the internal reset when TAP0 gives no edge for 8 reference cycles.
     - Step 3 and step 4 (``disturb`` with the reference stopped for 1 us). Pending as ``brief:case:dead-reference``.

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
     - The sized line's delay gain spans 5.75 ns/V (ss_hot) to 29.26 ns/V (ff_cold) in the printout of ``size cell``. With the MIM at +10% on the slow corners and -10% on the fast ones, a loop gain of at least 0.05 at ss_hot needs I_CP/C_loop of at least 9.57e6 A/F, and at most 0.3 at ff_cold allows at most 9.23e6 A/F, so no fixed pump current holds the rule of the plan. The ss_hot gain is low because its lock VCTRL (0.80 V) drives VCP down to 0.21 V, where the replica NMOS is in triode, so the PMOS-starved edge (15.9 uA against 25.2 uA on the NMOS edge) stops following VCTRL.
     - Not built yet. ``size dll`` must either derive the pump current from a quantity that tracks the delay gain, or reshape the bias so the replica keeps VCP in saturation at the slow corners (a wider replica NMOS or a cascode), and then show G at every corner.
     - Step 3 (``size dll`` printout of G at every corner). Pending as ``brief:command:size-dll``.
   * - OR2
     - minor
     - The extracted open-loop line runs 5.1% (ss_hot) and 5.9% (ss_cold) slower than the model at the predicted lock VCTRL, ``doc/vcdl_report.rst`` section 3. At ss_hot the range rule binds (4.240 ns predicted against 4.25 ns), so the drawn line's minimum delay may be near 4.45 ns, which is 0.89T.
     - None needed for the accuracy row, which passes. The 15% margin of the range rule holds it. The closed-loop ``lock`` run at ss_hot in step 4 shows whether the line still starts short of one period.
     - ``accuracy`` at every corner (in CI), and ``lock`` at ss_hot in step 4.
