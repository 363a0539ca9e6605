.. ----------------------------------------------------------------------------
.. pfd_report.rst  Phase detector, samplers, lock flag and guard
.. ----------------------------------------------------------------------------

=======================================
Phase detector and guard of the line
=======================================

1. Design
=========

``pfd`` closes the loop of the locked line and watches it. A tri-state phase detector compares TAP16 edge k with TAP0 edge k+1 and drives the pump's switches. It is armed by the first tap-8 edge after the internal reset, so its first comparison pairs the right edges from any line span below 2T. Each cycle it samples the tap pattern and the phase error, raises LOCKED after 32 good cycles, and restarts the loop (VCTRL to VDD through the pump's RESETB) after 8 cycles that are bad or in which TAP0 gave no edge. The circuit is the detector of the reference thesis (Design of a Time-to-Digital Converter and Multi-Time-Gated SPAD Arrays Towards Biomedical Imaging Applications, section 3.2.2) with the guard of the plan, built from the project's own logic cells and placed and routed by OpenROAD.

The ports are given in the following table, in the order of the schematic's netlist.

===========  =========  ============================================================
Port         Direction  Description
===========  =========  ============================================================
TAP0-TAP16   input      Buffered taps of the line, one receiver inverter each
CLK_REF      input      200 MHz reference, for the restart counter and watchdog
RESET        input      Active-high start-up reset
VCTRL, VCP   input      Line bias, for the starved stages of the window and sampler
VDD, VSS     supply     1.2 V and ground
UP, UPB      output     Pump switch drive: less delay (VCTRL up)
DN, DNB      output     Pump switch drive: more delay (VCTRL down)
RESETB       output     Internal reset to the pump, active low
LOCKED       output     Lock flag
===========  =========  ============================================================

2. Circuit
==========

2.1 Taps
--------

Each tap drives one minimum inverter (0.30/0.60 um, L 0.13 um) and nothing else, so every tap sees the same load. The receivers of the taps the logic reads (0, 2, 3, 4, 6, 8, 10, 14 and 16) each have an inverter of four times that width beside them, which drives the wire to the logic. TAP0 and TAP16 have two each, one for the phase detector alone, placed as mirror images, so the detector's two inputs are matched. The receivers sit under their tap pins in the top row and the strong inverters under the receivers, both fixed by the router script.

2.2 Phase detector
------------------

UP is set by TAP0 and DN by TAP16, each in a master-slave flop with D tied high, and both are cleared by a NAND of the two outputs through a second NAND with the arming flop. The arming flop is set by the first tap-8 edge after the internal reset and cleared by it. UP and DN are buffered by two inverters and UPB and DNB by one.

2.3 Tap pattern
---------------

At a correct lock taps 2, 3, 4 and 6 read low and taps 10 and 14 high. With the duty between 40% and 60%, the low taps stay low from 125 ps before the TAP0 edge (tap 6 at 60%) to 625 ps after it (tap 2), and the high taps stay high from 625 ps before it (tap 14) to 125 ps after it (tap 10 at 40%). The low group is therefore sampled one starved stage and three inverters after TAP0, and the high group, whose data pass through one starved stage, effectively one stage before it. The starved stage is a copy of the first stage of a line cell with the cell's starving sizes, biased from VCTRL and VCP, so it lasts tau/32 and scales with the line. At lock each tap has 281 ps to its nearest edge, and a line locked at any harmonic from 2T to 7T differs from the correct pattern by at least 281 ps at 40% to 60% duty. A sample at TAP0 itself would leave 125 ps and 625 ps.

2.4 Lock window
---------------

The phase error is inside the window when TAP16 is already high one starved stage and three inverters after TAP0 (late side), and TAP16, delayed by one starved stage and an inverter, is still low at TAP0 delayed by four inverters (early side). Both samples are levels, and together they hold exactly when the two edges lie within the window of each other, for any duty from 40% to 60%. The inverters make up for the flops' setup time. The early side must stay under 200 ps, the error at which the pattern at 40% duty turns correct during an acquisition, and the late side under 333 ps, where the pattern at 60% duty turns wrong.

2.5 Verdicts and counters
-------------------------

The following table gives the verdict of each cycle and what it drives.

===============  =======================================================  ===================================================
Verdict          Condition                                                Effect
===============  =======================================================  ===================================================
good             correct pattern, in window                               counted on tap-8 edges; LOCKED after 32, low at once otherwise
bad              wrong pattern in window, or UP still high at tap 8       counted on reference edges; restart after 8 in a row
no TAP0          no TAP0 edge since the last reference edge               counted with bad
===============  =======================================================  ===================================================

The late flag samples UP on the tap-8 edge of the same cycle, so it asserts when TAP16 is later than half the line's span (T/2 at lock). A line stuck at minimum delay with TAP0 paired first is late by its whole span, so it is caught at every corner. The plan's T/4 was measured too tight on the extracted layout (section 3).

The restart counter is a 4-bit ripple counter on reference edges, held clear in any cycle that saw a TAP0 edge and was not bad. Whether TAP0 came is read from a flop that TAP0 toggles and a flop that samples it on each reference edge, which differ from a TAP0 edge until the next reference edge. At a count of 8 its top bit holds the internal reset for 8 more reference cycles (40 ns), then releases it.

2.6 Flops and cells
-------------------

Every flop is a static master-slave flop of transmission gates with clocked feedback, so its state holds while the reference is stopped. The detector has 226 cell instances and 629 devices in nine cell types, listed in the following table.

==============  =========  ============================================
Cell            Instances  Use
==============  =========  ============================================
logic_inv       88         receivers, clock phases, chains, buffers
logic_inv4      11         tap drivers
logic_tg        40         flop pass gates
logic_tinv      40         flop feedback
logic_nand2     23         reset, verdicts, flop masters with reset
logic_nor2      16         flop slaves with reset, restart clear
logic_nand3     3          pattern, window, restart
logic_starve    4          window and pattern stages
logic_tiehi     1          D of the set-only flops
==============  =========  ============================================

3. Timing
=========

TIMING_PLACEHOLDER

4. Reset pulse and supply current
=================================

The reset pulse (both UP and DN high at a true lock) and the detector's supply current were measured on the extracted detector at tt with ``tclsh benches/checks/pfd_figures.tcl tt``, on a supply of the detector's own, at the lock VCTRL and 50% duty, over cycles 20 to 30. They compare with ``montage size dll`` as given in the following table.

==========================  ==========  =============  =====================
Figure (tt)                 size dll    Simulation     Ratio
==========================  ==========  =============  =====================
Reset pulse                 222.0 ps    272.5 ps       0.81
Detector supply current     120.3 uA    206.0 uA       0.58
==========================  ==========  =============  =====================

The reset pulse agrees within 19%. The current model counts the nets that switch at lock with the charge of a logic stage, and the schematic detector draws 117.0 uA on the same run, so the model holds for the devices and leaves out the routed wiring (621 fF in all), which adds 91 uA. With the sizer's other parts at tt (line 25.0, taps 40.7, bias 18.9 and pump 19.8 uA) the line's supply current comes near 310 uA, over the 300 uA of the specification's supply row. The row is measured on the whole line with the ``tap`` bench of step 4, and the detector's power is the first thing that step must bring down.

5. Guard
========

GUARD_PLACEHOLDER

6. Layout
=========

The detector is placed and routed by OpenROAD from the structural netlist that ``montage::pfd::verilog`` writes, on the project's logic cells (``layout/logic.tcl``, described in the layout README). ``layout/pfd_route.tcl`` sets the floorplan, the pins, the fixed receivers and drivers, a supply ring on Metal2 and Metal3 fed by the rows' rails, and routes the signals on Metal2 to Metal4. ``layout/pfd.tcl`` reads the cells, the kit's technology LEF and the routed DEF into Magic, labels the supplies on the ring and writes the GDS.

The outline is 75.36 x 45.36 um (3418.3 um2), with ten rows of 3.78 um. The TAP pins lie on the top edge at the line cell's pitch (4.17 um from x = 4.32 um), the pump's and the bias pins on the bottom edge, and CLK_REF, RESET and LOCKED on the left edge. The signoff run (``signoff run signoff/dll.toml --only drc,lvs,pex``) passes drc, lvs and pex of ``pfd`` with 621.1 fF of wiring. Density and antenna rules were not run.

7. Open items
=============

The following items are not done and stand on ``signoff/pending`` or in the next steps.

* The supply current of the detector (section 4).
* The ``disturb`` runs of the whole line (step 5), which show the restarts in a closed loop.
* The question of the plan whether a line can reach 8T, where every sampled tap sits on an edge.
