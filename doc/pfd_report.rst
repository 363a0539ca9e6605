.. ----------------------------------------------------------------------------
.. pfd_report.rst  Phase detector, samplers, lock flag and guard
.. ----------------------------------------------------------------------------

=======================================
Phase detector and guard of the line
=======================================

1. Design
=========

``pfd`` closes the loop of the locked line and watches it. A tri-state phase detector compares TAP16 edge k with TAP0 edge k+1 and drives the pump's switches. It is armed by the first tap-8 edge after the internal reset, so its first comparison pairs the right edges from any line span below 2T. Each cycle it samples the tap pattern and the phase error, raises LOCKED after 32 good cycles, and restarts the loop (VCTRL to VDD through the pump's RESETB) after 8 cycles that are bad or in which TAP16 gave no edge. The circuit is the detector of the reference thesis (Design of a Time-to-Digital Converter and Multi-Time-Gated SPAD Arrays Towards Biomedical Imaging Applications, section 3.2.2) with the guard of the plan, built from the project's own logic cells and placed and routed by OpenROAD.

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

Each tap drives one minimum inverter (0.30/0.60 um, L 0.13 um) and nothing else, so every tap sees the same load. The receivers of the taps the logic reads (0, 2, 3, 4, 6, 8, 10, 14 and 16) each have an inverter of four times that width beside them, which drives the wire to the logic. TAP0 and TAP16 have three each, one for the phase detector, one for the lock window and one for the rest, placed as mirror images, so the detector's and the window's two inputs see equal loads. The receivers sit under their tap pins in the top row and the strong inverters under the receivers, both fixed by the router script.

2.2 Phase detector
------------------

UP is set by TAP0 and DN by TAP16, each in a master-slave flop with D tied high. The reset is a NAND of the two flops' inner slave nodes, inverted, through a second NAND with the arming flop, so it holds until both masters have cleared. A reset taken from the flops' outputs ends as soon as the slave's NOR has cleared the output, which can be before the master has cleared: on the symmetric placement of section 6 the flop then set again while its clock was still high and gave three UP pulses a cycle (review LL12). The arming flop is set by the first tap-8 edge after the internal reset and cleared by it.

Each pump output ends in a ``logic_inv4``, because the outputs drive the channel to the pump and the pump's switch gates (UP 28.4 fF, UPB 22.6 fF, DN 19.4 fF and DNB 15.3 fF of wiring outside the detector, in the extracted ``dll``). The switches that steer the pump's current into VCTRL (UPB low, DN high) follow the flops' inner nodes, through two and three inverters, and their dump twins (UP, DNB) follow the flops' outputs, through two and three. The inner node leads the output by one gate when a flop sets, so each pair makes before it breaks at turn-on and the current's source and sink never float. Both current switches follow the same node of their flops, so their pulses are as wide as the flops' states. With minimum inverters in place of these drivers the pump saw only runts in the closed loop, and the detector had a dead zone (review LL10, section 4.1).

2.3 Tap pattern
---------------

At a correct lock taps 2, 3, 4 and 6 read low and taps 10 and 14 high. With the duty between 40% and 60%, the low taps stay low from 125 ps before the TAP0 edge (tap 6 at 60%) to 625 ps after it (tap 2), and the high taps stay high from 625 ps before it (tap 14) to 125 ps after it (tap 10 at 40%). The low group is therefore sampled one starved stage and three inverters after TAP0, and the high group, whose data pass through one starved stage, effectively one stage before it. The starved stage is a copy of the first stage of a line cell with the cell's starving sizes, biased from VCTRL and VCP, so it lasts tau/32 and scales with the line. At lock each tap has 281 ps to its nearest edge, and a line locked at any harmonic from 2T to 7T differs from the correct pattern by at least 281 ps at 40% to 60% duty. A sample at TAP0 itself would leave 125 ps and 625 ps.

2.4 Lock window
---------------

The phase error is inside the window when TAP16 is already high one starved stage and three inverters after TAP0 (late side), and TAP16, delayed by one starved stage and an inverter, is still low at TAP0 delayed by four inverters (early side). Both samples are levels, and together they hold exactly when the two edges lie within the window of each other, for any duty from 40% to 60%. The window's starved stage is two copies of the first stage of a line cell in parallel, so at lock it lasts about a quarter of a tap spacing. The inverters make up for the flops' setup time. The early side must stay under 200 ps, the error at which the pattern at 40% duty turns correct during an acquisition, and the late side under 333 ps, where the pattern at 60% duty turns wrong.

2.5 Verdicts and counters
-------------------------

The following table gives the verdict of each cycle and what it drives.

===============  =======================================================  ===================================================
Verdict          Condition                                                Effect
===============  =======================================================  ===================================================
good             correct pattern, in window                               counted on tap-8 edges; LOCKED after 32, low at once otherwise
bad              wrong pattern in window, or UP still high at tap 8       counted on reference edges; restart after 8 in a row
no TAP16         no TAP16 edge since the last reference edge              counted with bad
===============  =======================================================  ===================================================

The late flag samples UP on the tap-8 edge of the same cycle, so it asserts when TAP16 is later than half the line's span (T/2 at lock). A line stuck at minimum delay with TAP0 paired first is late by its whole span, so it is caught at every corner. The plan's T/4 was measured too tight on the extracted layout (section 3).

The restart counter is a 4-bit ripple counter on reference edges, held clear in any cycle that saw a TAP16 edge and was not bad. Whether TAP16 came is read from a flop that TAP16 toggles and a flop that samples it on each reference edge, which differ from a TAP16 edge until the next reference edge. The watchdog is on TAP16 rather than TAP0 so that it also sees a line that passes TAP0 but loses its edges before the end (review FR3); a stopped TAP0 stops TAP16 too. At a count of 8 its top bit holds the internal reset for 8 more reference cycles (40 ns), then releases it.

2.6 Flops and cells
-------------------

Every flop is a static master-slave flop of transmission gates with clocked feedback, so its state holds while the reference is stopped. The detector has 236 cell instances and 653 devices in nine cell types, listed in the following table.

==============  =========  ============================================
Cell            Instances  Use
==============  =========  ============================================
logic_inv       90         receivers, clock phases, chains, buffers
logic_inv4      17         tap drivers (three each on TAP0 and TAP16), pump drivers
logic_tg        40         flop pass gates
logic_tinv      40         flop feedback
logic_nand2     23         reset, verdicts, flop masters with reset
logic_nor2      16         flop slaves with reset, restart clear
logic_nand3     3          pattern, window, restart
logic_starve    6          window and pattern stages
logic_tiehi     1          D of the set-only flops
==============  =========  ============================================

3. Timing
=========

3.1 Lock window
---------------

The window was measured on the extracted detector of the earlier layout, before the pump drivers of section 2.2, with ``tclsh benches/checks/pfd_window.tcl C 5`` at tt, ss_hot and ff_cold, and was not measured again. Each point is a run of 7 reference cycles at 50% duty and the lock VCTRL of the corner, with TAP16 moved against the next TAP0 edge by the given error (the whole line's span changed, the taps spaced evenly), and the window flag probed on the last cycles. The sweep takes 25 ps steps from -250 to -100 ps (TAP16 early) and from +100 to +333 ps (TAP16 late). The following table gives the last point inside and the first outside on each side, with the window of ``size dll`` (section 4 of *Loop sizing*).

=========  ================  ================  ==============  ==============  =========
Corner     Early side,       Late side,        size dll        size dll        CPU s
           in / out ps       in / out ps       early ps        late ps
=========  ================  ================  ==============  ==============  =========
tt         150 / 175         200 / 225         156.2           245.0           991
ss_hot     125 / 150         225 / 250         156.2           299.2           1254
ff_cold    175 / 200         200 / 225         156.2           216.0           1521
=========  ================  ================  ==============  ==============  =========

The early side stays under the 200 ps at which the pattern at 40% duty turns correct during an acquisition at all three corners, with the least room at ff_cold, where -200 ps is outside and -175 ps inside. The sizer's early side is 156.2 ps at every corner. The measured edge lies 6 to 31 ps below it at ss_hot, within 19 ps of it at tt, and 19 to 44 ps above it at ff_cold, where the model errs on the unsafe side. ``guard_acquire40`` was therefore also run at ff_cold (section 5), with no restart. The late side stays under the 333 ps where the pattern at 60% duty turns wrong. The sizer refuses a window whose early side passes 200 ps (``tests/sizedll.test``).

3.2 Pattern against duty
------------------------

The same bench runs the correct pattern at zero phase error and duties of 34% to 40% and 60% to 66% in 2% steps, and reads whether the cycle is good. The CPU seconds of the table above (user CPU of the whole bench, five runs at once) include this sweep. The following table gives the result.

=========  ================================  =============================
Corner     Good at duty                      Not good at duty
=========  ================================  =============================
tt         34% to 40%, 60% to 66%            none of those run
ss_hot     38% to 40%, 60% to 66%            34%, 36%
ff_cold    34% to 40%, 60% to 66%            none of those run
=========  ================================  =============================

The specification's duty range is 40% to 60%. The least margin is at ss_hot on the low side, where 38% is still good and 36% is not: a 2% margin, which covers the duty error of a reference within the specification but not much more. The plan's arithmetic bound of 281 ps (section 2.3) is not a measured margin, because the sampler's starved stage runs faster than tau/32 from a sharp edge (review FR6).

3.3 Late flag
-------------

UP is sampled on the tap-8 edge of each cycle, so a TAP16 more than half the line's span late (T/2 at lock) counts as bad. The plan's T/4 was tried first: on the extracted detector at ss_hot, UP stayed high past the tap-4 edge at a true lock, through the reset pulse and the driver chain, and a locked line was read as late (review PD3). ``guard_stuck60`` shows the late flag at work, and ``guard_correct*`` that it stays low at lock.

4. Reset pulse and supply current
=================================

The reset pulse (both UP and DN high at a true lock) and the detector's supply current were measured on the extracted detector of the earlier layout, before the pump drivers of section 2.2, with ``tclsh benches/checks/pfd_figures.tcl C`` at tt, ss_hot and ff_cold, on a supply of the detector's own, at the lock VCTRL and 50% duty, over cycles 20 to 30, and on the schematic detector at tt with ``tclsh benches/checks/pfd_figures.tcl tt schematic``. They compare with ``montage size dll`` as given in the following table.

==============================  ==========  ===========  ==========  =====================
Figure                          size dll    Extracted    Schematic   Ratio to extracted
==============================  ==========  ===========  ==========  =====================
Reset pulse, tt                 222.0 ps    298.4 ps     194.0 ps    0.74
Reset pulse, ss_hot             357.4 ps    519.7 ps     not run     0.69
Reset pulse, ff_cold            149.3 ps    203.7 ps     not run     0.73
Supply current, tt              122.6 uA    212.6 uA     124.2 uA    0.58
Supply current, ss_hot          106.4 uA    184.4 uA     not run     0.58
Supply current, ff_cold         140.3 uA    244.3 uA     not run     0.57
==============================  ==========  ===========  ==========  =====================

Both models hold for the devices: on the schematic the current is within 2% of the model and the reset pulse within 13%. The routed wiring (632.4 fF in all) adds 88 uA and 104 ps at tt, and the ratio to the extracted detector is nearly the same at every corner, so the wiring scales the model rather than changing its sense. The current miss is listed as ``misses:pfd-current-model``. With the sizer's other parts at tt (line 25.0, taps 40.7, bias 18.9 and pump 19.8 uA) the line's supply current comes near 317 uA, over the 300 uA of the specification's supply row. The row is measured on the whole line with the ``tap`` bench of step 4, and the detector's power is the first thing that step must bring down (``misses:pfd-power``).

The same check on the present detector, with the pump drivers of section 2.2 and the layout of section 3 (``signoff extract signoff/dll.toml pfd`` into a scratch folder, then ``tclsh benches/checks/pfd_figures.tcl C NETLIST``), on 21 December 2026, gave the figures of the following table, 161 to 190 CPU s a corner with other runs on the machine. The fixture now holds the pump with the wiring of the extracted ``dll`` on its nets (section 5), so the current includes the charging of the pump's switch gates and that wiring. UP and DN are now the pump's inputs after the drivers, so the pulse is the time both stand high at the pump.

==============================  ==========  ===========  =====================
Figure                          size dll    Extracted    Ratio to extracted
==============================  ==========  ===========  =====================
Both UP and DN high, tt         310.8 ps    384.6 ps     0.81
Both UP and DN high, ss_hot     500.3 ps    651.7 ps     0.77
Both UP and DN high, ff_cold    209.0 ps    240.2 ps     0.87
Supply current, tt              129.3 uA    265.4 uA     0.49
Supply current, ss_hot          112.3 uA    235.4 uA     0.48
Supply current, ff_cold         148.0 uA    301.6 uA     0.49
==============================  ==========  ===========  =====================

The current is twice the model's at every corner (``misses:pfd-current-model``), and 301.6 uA at ff_cold is the whole specification's 300 uA for the detector alone.

4.1 Pump charge against phase error
-----------------------------------

``tclsh benches/checks/pfd_pump.tcl C 2`` runs the extracted detector (``signoff extract signoff/dll.toml pfd``) with the pump of ``::montage::cp::devices`` as its load, the wiring of the extracted ``dll`` on each pump net, and VCTRL held at the lock point of ``size dll``. Each point is a run of 8 cycles at 50% duty with TAP16 moved against the next TAP0 edge by the given error, at a 5 ps step limit, and the charge is the pump's own current integrated over the last three cycles, through a zero-volt source at the pump's VCTRL pin. The detector's starved stages kick VCTRL by several fC within a cycle, which a 200 ps step limit did not integrate to zero. The runs of 21 December 2026, on the committed layout but with the pump nets' wiring of the earlier ``dll`` (27.0, 21.4, 18.7, 14.7 and 12.4 fF, about 5% below the present), gave the figures of the following table (charge into VCTRL per cycle). A later run at tt and zero error with the present wiring gave +0.097 fC against +0.093 fC.

=========  ========  ========  ========  ========  ========  ========  ========  ========  ========
Corner     -100 ps   -50 ps    -25 ps    0 ps      +25 ps    +50 ps    +100 ps   Zero ps   Slope uA
=========  ========  ========  ========  ========  ========  ========  ========  ========  ========
tt         -0.290    -0.100    -0.003    +0.093    +0.188    +0.281    +0.466    -24.2     3.84
ss_hot     -0.087    +0.176    +0.308    +0.441    +0.572    +0.703    +0.961    -83.4     5.26
ff_cold    -0.256    -0.122    -0.046    +0.022    +0.095    +0.170    +0.321    -8.1      2.75
=========  ========  ========  ========  ========  ========  ========  ========  ========  ========

The charge is linear in the error at every corner, so the dead zone of the first detector (review LL10) is gone. A scratch sweep of the first detector, which integrated all the current into VCTRL at a 200 ps step limit, read about the same charge from -100 to +50 ps at tt. The zero lies on the early side at every corner. The slope is the pump's current as the detector delivers it, 3.84 uA at tt against the 5.00 uA that ``size dll`` designs for, so the loop gain is about a quarter lower than the sizer's 0.138. The charge differs by up to 0.4 fC from cycle to cycle within each run, the same at every error, which the three-cycle mean does not remove. The closed loop settles elsewhere than these zeros (*Locked line dll*, section 4), because there the pump is the extracted one, VCTRL is the line's own and moves, and VCP comes from the line's replica. The three corners took 1339 to 1354 CPU s each, with two runs at a time at low priority beside other simulations.

4.2 Where the current goes
--------------------------

The present detector's current was split by net in a scratch run of 21 December 2026: the extracted detector of the committed layout (``signoff extract signoff/dll.toml pfd``) in the fixture of ``pfd_figures.tcl`` at tt (the pump with the wiring of the extracted ``dll`` on its nets, the bias replica, VCTRL at the lock point, TAP16 on the next TAP0 edge, 50% duty), 16 cycles at the guard's 200 ps step limit, with every inner net written. The detector's own supply drew 265.6 uA over cycles 8 to 16. Each net's share is C VDD times its crossings of VDD/2 per period over two, over the same cycles, with C the net's extracted wiring plus an estimate of its devices (13 fF per um2 of gate and 0.6 fF per um of gate width, 1 fF per um2 of drain or source). The pump's input nets, which are ports, are left out. The following table gives the shares by part of the detector.

==================================  ======  ================  ==============
Part                                Nets    Current, uA       Of it wiring
==================================  ======  ================  ==============
Flops, reset and pump drivers       19      52.4              28.9
Strong tap drivers (13 inv4)        13      42.6              24.0
Watchdog and restart counter        46      42.4              23.4
Tap receivers                       17      32.5              5.9
Lock window                         25      28.7              15.2
Tap pattern                         20      24.4              14.3
Lock counter                        31      14.1              7.7
Arming, late flag and verdict       16      7.7               4.1
Inner nodes of gates and flops      138     2.0               0.3
Sum                                 325     246.8             123.8
==================================  ======  ================  ==============

The sum comes within 7% of the measured 265.6 uA, and the pump's input wiring outside the detector (85.7 fF, about 21 uA at one switching a cycle) makes up the rest. 123 of the 325 inner nets switch once a cycle or more, and half the current charges routed wiring. No single part dominates: every part of the guard samples at the reference rate, and each takes 8 to 52 uA. The plan's 20 uA for detector and guard is about 83 fF switched once a cycle at 1.2 V and 200 MHz, less than the wiring of the thirteen strong tap drivers' outputs alone (about 100 fF), so the share cannot be met by sizing; it needs a guard that samples less often, or a floorplan with shorter tap wires (review DV3, ``misses:pfd-power``).

5. Guard
========

The ``guard`` bench runs each case of architecture 4.1 on the extracted detector alone, at tt and ss_hot (``acquire40`` at ff_cold too), with the line's bias replica making VCP from VCTRL as in the line, and the pump of ``::montage::cp::devices`` on UP, UPB, DN, DNB and RESETB with the wiring that those nets carry outside the detector in the extracted ``dll`` (section 2.2). The taps are written for each case as piecewise-linear waveforms with 40 ps edges: one span of the line per reference edge, the tap edges spaced evenly over it, and the reference ahead of TAP0 by the input stage and the front dummy. Each case is a [[spec]] row of ``signoff/dll.toml`` whose count a broken guard fails: restarts of the internal reset (at most 0), reference cycles from entering the window to the restart (1 to 8), or reference cycles from the first comparison to LOCKED (32 or 33).

The figures of the following table were printed by ``signoff run signoff/dll.toml -j 8`` in ``.ci/run`` on a clean clone of main on 21 December 2026 (8 cores, empty HOME), on the layout of section 6 (*CI budget*, section 5). Cycles count the whole run, 3 cycles of external reset included; the CPU seconds are those of ngspice as the bench prints them (``cpu_s``), with eight runs sharing the 8-core machine.

============  ==========================================  ========  ======  ======  =======  ==========  =================
Case          What the taps do                            Limit     tt      ss_hot  ff_cold  Cycles      CPU s tt / ss_hot
============  ==========================================  ========  ======  ======  =======  ==========  =================
correct40     Locked at 40% duty                          0; 32-33  0; 32   0; 32   not run  38          279 / 246
correct50     Locked at 50% duty                          0; 32-33  0; 32   0; 32   not run  38          232 / 213
correct60     Locked at 60% duty                          0; 32-33  0; 32   0; 32   not run  38          271 / 259
acquire40     The sizer's acquisition at 40% duty         0         0       0       0        41 / 62     321 / 457
harmonic2     Held at 2T, 50% duty                        1-8       7       7       not run  17          91 / 74
harmonic3     Held at 3T, 50% duty                        1-8       8       8       not run  17          101 / 93
harmonic4     Held at 4T, 50% duty                        1-8       8       8       not run  19          81 / 77
stuck60       At minimum delay, 60% duty                  1-8       7       2       not run  19          162 / 144
tap0stop      Line stopped after 6 cycles, CLK_REF runs   1-8       8       8       not run  21          89 / 78
tail8dead     TAP0 passes, taps 8 to 16 dead              1-8       8       8       not run  15          91 / 79
============  ==========================================  ========  ======  ======  =======  ==========  =================

In the ``correct`` rows the first figure is the restarts and the second the cycles to LOCKED. ``acquire40`` follows the trajectory of the ``size dll`` stepper at the corner, VCTRL and span per cycle, from the reset to 10 cycles after its first good cycle; at ff_cold, where the early side of the window is widest (section 3.1), it ran 33 cycles in 295 CPU s. ``stuck60`` counts from the first late comparison to the restart, or to the detector pairing TAP16 first again; at tt it restarted after 7 cycles, and at ss_hot the line at minimum delay is slow enough for the detector to pair TAP16 first again after 2. ``tap0stop``, ``tail8dead`` and the ``harmonic3`` and ``harmonic4`` rows at 8 cycles sit on their limit: the restart counter needs 8 bad cycles, and one more cycle of delay in the guard fails the row.

The 21 runs took 3733 CPU s (62 CPU minutes), 4.4 to 8.9 CPU s a simulated cycle (``correct50`` at tt 6.1 s, ``acquire40`` at ff_cold 8.9 s), with the ``tap`` bench's runs sharing the machine. The counts are those of the detector with minimum inverters and 2 fF loads on its pump outputs, so the drivers, the reset from the inner nodes and the pump as load changed no count. The same window and duty sweeps of sections 3.1 and 3.2 were not repeated on the present detector.

No case failed, so every ``brief:case:`` row of the guard is off ``signoff/pending``. Only ``acquire40`` runs at ff_cold, and no case runs at ss_cold or ff_hot; the reason stands on each row: a case is one run of 15 to 63 cycles at 3 to 9 CPU s a cycle, tt and ss_hot bound the flops' aperture and the pattern's duty margin, and ff_cold the window's early side, which matters in the acquisition.

6. Layout
=========

The detector is placed and routed by OpenROAD from the structural netlist that ``montage::pfd::verilog`` writes, on the project's logic cells (``layout/logic.tcl``, described in the layout README). ``layout/pfd_route.tcl`` sets the floorplan, the pins, the fixed receivers and drivers, a supply ring on Metal2 and Metal3 fed by the rows' rails, and routes the signals on Metal2 to Metal4. The phase detector's two flops are placed by the script at fixed places in the fourth row, the UP flop's seven cells from the left edge beside TAP0's drivers and the DN flop's from the right edge beside TAP16's, each with its clock inverter outermost, and the reset gates in the middle of that row. The two clock wires then carry 9.2 and 8.2 fF, the inverted inner nodes that feed the reset 9.1 and 5.9 fF, and the two reset wires 20.8 and 18.3 fF. Left to the placer, the UP flop's clock wire carried 16.8 fF against 8.4 fF on the DN flop's, and the TAP0 edge reached the UP flop's inner node 72 ps after TAP16's reached the DN flop's (review LL2). ``layout/pfd.tcl`` reads the cells, the kit's technology LEF and the routed DEF into Magic, labels the supplies on the ring and writes the GDS.

The outline is 79.68 x 45.36 um (3614.3 um2), with ten rows of 3.78 um. The TAP pins lie on the top edge at the line cell's pitch (4.45 um from x = 4.32 um), the pump's and the bias pins on the bottom edge, and CLK_REF, RESET and LOCKED on the left edge. The signoff run of section 5 passed drc, lvs and pex of ``pfd``, with 678.1 fF of wiring and 761 devices in the extracted netlist (653 after lvs merges the fingers). Density and antenna rules were not run.

7. Open items
=============

The following items are not done and stand on ``signoff/pending`` or in the next steps.

* The supply current of the detector, 265.4 uA at tt with the pump drivers and 301.6 uA at ff_cold (section 4, ``misses:pfd-power``, review DV3).
* The length of the pump's current pulses, about 850 ps at tt, and the ``cp`` bench at that length (``misses:pfd-reset-length``, review DV4).
* The two sides of the phase detector, which differ in stages and wiring, and the zero of the pump's charge at -8 to -83 ps (``misses:pfd-sides-unlike``, review DV5).
* A reset that ends only when both flops have cleared (``misses:pfd-release-first``, review DV8).
* The window and duty sweeps of section 3 and the figures of section 4 on the present detector.
* The ``disturb`` runs of the whole line (step 5), which show the restarts in a closed loop.
* The question of the plan whether a line can reach 8T, where every sampled tap sits on an edge.
