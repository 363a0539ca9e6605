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

The line's row and the loop capacitor's strip, both 9.16 um high, form the top row. The detector stands 0.80 um under the line with its tap pins under the line's, so each tap wire is one straight 1.0 um Metal2 wire and TAP0's and TAP16's are equal. The pump stands right of the detector under the strip, and a channel of seven Metal3 tracks under the detector takes the detector's pump and bias pins to it. The outline is 151.03 x 62.56 um (9448.4 um2). The layout README (section 16) gives the places and the wiring.

``montage size dll`` predicts the outline from the same floorplan (``::montage::dll::outline``) and the detector's outline from its cells' drawn widths (``::montage::pfd::outline``): 151.0 x 62.56 um, 9446.6 um2. The first prediction, with the plan's 1500 um2 for detector and pump, was 4110 um2; the model was changed to the drawn floorplan, not the other way round.

3. Sign-off of the layout
=========================

The following figures come from ``signoff run signoff/dll.toml --only drc,lvs,pex -j 6`` and ``signoff sim signoff/dll.toml sizing --corner tt`` on 20 December 2026, on the layout above.

=========================  ====================================  =====================  ==========================================
Item                       Figure                                Limit                  Margin
=========================  ====================================  =====================  ==========================================
drc                        no violation                          none                   met
lvs                        909 devices and 22 ports match        none                   met
pex                        914.9 fF of wiring                    none
``area_um2``               9448.4 um2                            at most 10000 um2      551.6 um2 (5.5%)
``area_stretch_um2``       9448.4 um2                            at most 5000 um2       not met (stretch row)
``predicted_area``         9446.6 um2                            none
``area_error_pct``         0.02%                                 at most 15%            met
Layout rule check          pass                                  none                   row, dummies, ring, strip and tap wires
=========================  ====================================  =====================  ==========================================

Density and antenna rules were not run, and the wiring was extracted without resistance.

4. Closed loop at tt
====================

The ``tap`` bench (``lib/montage/tap.tcl``, ``benches/tap.tcl``) closes the loop of the extracted ``dll`` from the external reset, released 20 ps into the run, so that the detector arms from tap 8 (review LR2). VCTRL starts, by ``.ic``, at the lock VCTRL that ``size dll`` predicts. Two trim runs of 8 cycles each take the mean VCTRL of each cycle, extrapolate where it settles from the last three (Aitken's rule), and start the next run that far below it by the jump that the reset gives VCTRL in the first cycle (review LL9). The measured run lasts 30 cycles, and the figures average its last 20 whole cycles: ``locked_ns`` is the mean TAP0 to TAP16 delay over rising and falling edges, ``dnl_lsb`` the worst absolute DNL of the sixteen spacings over both senses with LSB = locked delay / 16, ``idd_ua`` the mean supply current, and ``phase_error_ps`` TAP16 less the next TAP0 edge of the same sense. Every tap carries the fixture's 2 fF.

``signoff sim signoff/tap.toml tap --corner tt`` on 20 December 2026 ran the nominal corner and the ten mismatch samples of the ``_mc`` rows (tt with the kit's mismatch models and signoff's fixed seeds 1 to 10), one at a time. It gave the figures of the following table; the samples' line gives the least and the greatest of the ten.

=================  ===================  ===============  ==============  ===============  =================  ========  ==========
Run                VCTRL starts (V)     locked ns        DNL LSB         Idd uA           Phase ps           Restarts  CPU s
=================  ===================  ===============  ==============  ===============  =================  ========  ==========
tt                 0.586, 0.569, 0.568  4.808            0.036           337.0            -192.5             0         644
tt, 10 samples     0.586, then trimmed  4.750 to 4.954   0.103 to 0.171  332.9 to 339.9   -250.0 to -46.4    0         561 to 756
=================  ===================  ===============  ==============  ===============  =================  ========  ==========

signoff's verdict on the rows was: ``dnl_lsb`` and ``dnl_mc_lsb`` met (0.036 and at most 0.171 LSB, limit 0.3, a margin of 0.13 LSB on the worst sample); ``lock_ns`` missed at tt (4.808 ns, limit 4.95 to 5.05 ns) and ``lock_mc_ns`` on 9 of the 10 samples (the least 4.750 ns, sample 5; only sample 6 at 4.954 ns inside); ``idd_ua`` missed at tt (337.0 uA, limit 300 uA). The samples' locked delay spreads with a sigma of 55 ps. VCTRL held within 2 mV over the measured cycles, and no run restarted.

The short lock is the detector's dead zone (review LL10). A scratch ngspice run of the extracted ``dll`` at tt with no load on the taps, 40 cycles from VCTRL = 0.5975 V, probed the nets between detector and pump: from cycle 5 on, UP at the pump never rose above 0.08 V and DN reached only 0.57 to 0.65 V. The loop settles where DN's runts balance the rest of the pump's charge, not where the edges align, so the settled error moves with small changes of the circuit: that run settled with TAP16 66 to 124 ps early (4.905 ns), the bench's runs 150 to 200 ps early. The supply current agrees with the forecast of *Phase detector and guard of the line*, section 4 (about 317 uA from the parts): the detector draws most of it.

The comparison with ``size dll`` at tt is as follows. Its static phase error of 26.3 ps and its current of 226.9 uA are far from the 192.5 ps and 337.0 uA measured, and its ripple of 0.30 mV was not compared. Both misses follow from the detector as it is: the phase error from LL10, which the sizer's model (a reset pulse that both outputs make in full) does not hold, and the current from the routed wiring of the detector (``misses:pfd-current-model``). The check of default step control against a 20 ps step limit and the other four corners were not run for this report.

5. Bench cost
=============

The extracted ``dll`` holds 1030 transistors (909 after lvs merges the fingers) and 3853 wiring capacitors. A scratch ngspice run of it at tt with default step control took 198.2 CPU s for 61 ns (12.2 cycles, the operating point included) and 571.8 CPU s for 201 ns, about 14 to 16 CPU s a cycle, against about 5 s in the plan (architecture 4.2). The ``tap`` bench runs two trim runs of 8 cycles and a measured run of 30 cycles, so its five corners and ten samples would take about 3 CPU hours. CI's budget is 120 CPU minutes in all, of which the ``guard`` bench already takes 59 (*CI budget*, section 2). The ``tap`` bench therefore runs apart from CI, with ``signoff sim signoff/tap.toml tap --corner C``, and its rows stay on ``signoff/pending`` until the detector's devices come down (review LL6 and LL7).

6. Open items
=============

The following items are not done and stand on ``signoff/pending``.

* The ``tap`` rows at every corner and sample, in CI (section 5).
* The detector's drive of the pump (``misses:pfd-pump-drive``, review LL10), which sets the static phase error of section 4.
* The supply current, over the 300 uA of the specification (section 4).
* The planted fault ``tap9_half_nmos``, which needs the ``tap`` bench in CI's configuration.
* The second simulations of the phase error, the supply current and the ripple against ``size dll`` (section 4 gives the tt run; the ripple is not compared yet).
* The studies of ``misses:vcdl-decap-removed`` and ``misses:cp-dn-dummy-removed``.
* The changes of review LL2 to LL5: the detector's inner matching, the channel, the pump's supplies and VCP's decoupling.
