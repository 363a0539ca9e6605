.. ----------------------------------------------------------------------------
.. vcdl_report.rst  Open-loop delay line: layout, accuracy, checks
.. ----------------------------------------------------------------------------

=============================
Open-loop delay line ``vcdl``
=============================

1. Design
=========

``vcdl`` is the delay line of the locked loop without the loop. CLK_REF passes an input stage (one tap buffer, ``tbuf``) and the front dummy ``gdc`` to the first tap, TAP0, the zero point of the line. Sixteen ``gdc`` follow, and an end dummy loads the last one, so every cell drives the next cell and one tap buffer. Seventeen identical tap buffers give TAP0 after the front dummy and TAP1 to TAP16 after each cell (design review DR1). The bias replica turns VCTRL into VCP, and VCN is VCTRL itself. Both are decoupled by a 2 by 2 um MOS gate, NMOS to VSS on VCTRL and PMOS to VDD on VCP. Every EN is tied to VDD.

The ports of the line are listed in the following table.

=================  =========  ==========================================
Port               Direction  Description
=================  =========  ==========================================
CLK_REF            input      200 MHz reference
VCTRL              input      Control voltage, also the NMOS starving bias
TAP0 to TAP16      output     Buffered taps, TAP0 after the front dummy
VDD                supply     1.2 V
VSS                supply     Ground and substrate
=================  =========  ==========================================

The schematics of ``gdc``, ``tbuf`` and ``vcdl`` are written by ``montage bench cells`` from ``cells/gdc.tcl`` and netlisted by xschem. The layout generators ``layout/tbuf.tcl`` and ``layout/vcdl.tcl`` place ``gdc`` and ``tbuf`` as subcells, eighteen ``gdc`` in one row at the cell's pitch and the tap buffers in a mirrored row under them (``layout/README.md``, sections 6 to 8). Every tap wire is the same 5.2 um of Metal3 from a via pad on the cell output to its buffer.

2. Sign-off
===========

``signoff run signoff/dll.toml -j 8`` in ``.ci/run`` on a clean clone of main on 21 December 2026, on the committed sizes with the second enable switch of the cell, passed drc, lvs and pex for ``gdc``, ``tbuf``, ``vcdl`` (256 devices and 22 ports) and ``loopcap``, and caught the ``no_dummy`` fault. It gave ``vcdl.area_um2 = 776.58``, against the 776.58 um2 that ``size cell`` predicts for the line's outline.

3. Accuracy of the sizing tool
==============================

The ``accuracy`` bench (``benches/accuracy.tcl``, a signoff command, measurement code in ``lib/montage/accuracy.tcl``) drives the extracted line open loop at each corner's predicted lock VCTRL from ``design/vcdl.predict.csv``, with a 200 MHz reference and 2 fF on every tap. It measures the third rising and falling edge at each tap and prints the mean tap delay, its error against 312.5 ps, and the figures of design review DR1. The run of section 2 gave the following figures.

=========  =======  ===========  =========  ===========  ===========  ==========  =========
Corner     VCTRL V  Tap delay    Error %    TAP0-TAP16   CLK-TAP0 ps  TAP0-TAP1   Open-loop
                    ps                      ns                        ps          DNL LSB
=========  =======  ===========  =========  ===========  ===========  ==========  =========
tt         0.5626   316.42       1.25       5.063        494.7        315.5       0.005
ss_hot     0.7100   317.90       1.73       5.086        562.9        317.7       0.005
ss_cold    0.7268   311.87       0.20       4.990        558.2        311.7       0.004
ff_cold    0.4888   322.90       3.33       5.166        447.4        321.4       0.007
ff_hot     0.4680   320.93       2.70       5.135        438.8        319.4       0.007
=========  =======  ===========  =========  ===========  ===========  ==========  =========

Every corner is inside the 10% of the accuracy row, so ``delay_error_pct`` passes and its pending row is gone. The first spacing from TAP0 equals the others within 1.3 ps, because TAP0 comes from a buffer identical to the other taps. The CLK_REF to TAP0 delay (439 to 563 ps) lies outside the loop.

The same bench checks the range rule on the drawn line. It drives the extracted line at VCTRL = VDD with the 200 MHz reference, and at the pump's floor (0.40 V) with a single edge, because a starved line that slow would lose the pulses of a 5 ns clock. The project's own rows ``range_min_ns`` (at most 0.85T = 4.25 ns) and ``range_floor_ns`` (at least 1.15T = 5.75 ns) judge the spans, which the following table gives with the sizer's predictions.

=========  ==============  ==============  ================  ================
Corner     Span at VDD ns  Predicted ns    Span at 0.40 V    Predicted ns
                                           ns
=========  ==============  ==============  ================  ================
tt         2.440           2.451           21.37             20.51
ss_hot     4.053           3.967           29.86             29.04
ss_cold    3.953           3.943           90.35             85.68
ff_cold    1.635           1.614           12.76             12.21
ff_hot     1.782           1.772           8.71              8.36
=========  ==============  ==============  ================  ================

The line was first sized without the loop-gain window, at 0.52/1.04 um, and there the same bench gave errors of 0.8% (tt), 5.1% (ss_hot), 5.9% (ss_cold), 2.5% (ff_cold) and 2.4% (ff_hot). The larger errors sat where the lock VCTRL was high and the replica NMOS near triode (design review OR2). The wider devices of the later sizings lock lower and leave the ss corners within 1.8%.

4. How the sweeps came to match the line
=========================================

The first ``vcdl`` built with the sizes of the first characterisation was 7 to 13% slower than predicted (tt 9.65%, ss_cold 13.41%, ff_cold 11.47%). Each cell output in the line carries its tap wire and the wiring of the tap buffer's input, 1.837 fF in all, against 1.007 fF for the output and input of a ``gdc`` drawn alone. The sweeps now use the extracted tap buffer and add the tap wire at every cell output as 0.41 fF to ground. That figure is the wiring of a tap net of the extracted line less that of the ``gdc`` output and input and of the ``tbuf`` input drawn alone. It came out at 0.407 fF at 0.52/1.04 um and again at 0.407 fF at the committed 0.63/1.26 um, whose pitch is 0.44 um wider. With that fixture ``montage check cell`` gave 339.8 ps at the tt lock VCTRL of the first sizing, against 342.7 ps from the extracted line (0.9%), and 351.8 ps against 354.4 ps at ss_cold. The characterisation was then rerun and the cell resized, which gave the figures of section 3.

Note that most of the extra wiring couples to the supplies (0.49 fF to VSS and 0.38 fF to VDD on a tap net), and 0.07 fF couples to each neighbouring tap net. The lumped figure holds while the tap wire keeps its shape. A change of the line's layout must be followed by a new value of ``tap_wire`` in ``lib/montage/cellfile.tcl``.

5. Hand checks
==============

5.1 Tap buffer
--------------

One tap buffer alone at tt, driven by a 50 ps edge and loaded by 2 fF, was simulated with ``benches/checks/tbuf_delay.sp``. The hand calculation uses the step-input delay 0.69 (3/4) VDD C / I_dsat of each stage, with I_dsat from the same deck's operating point (87.9 uA for the first NMOS, 211.5 uA for the second PMOS) and capacitances from the kit's model parameters (tox 2.24 nm gives 15.4 fF/um2, an overlap of 29.4 nm per side gives 0.45 fF/um, junctions 0.98 fF/um2).

==============================  ==========  ==========  =====================================
Stage                           Hand ps     Simulated   Load in the hand calculation
                                            ps
==============================  ==========  ==========  =====================================
A rising to M falling           41.2        36.2        5.83 fF: second-stage gates with overlap and Miller, own drains
M falling to Y rising           11.3        30.5        3.86 fF: 2 fF, own drains, overlap with Miller
A to Y, rising                  52.5        66.7
==============================  ==========  ==========  =====================================

The hand figure is 21% short over the buffer. Nearly all of the gap is in the second stage, whose input M falls in about 70 ps, which the step-input formula leaves out. The check would catch a factor of 2 or a swapped edge.

5.2 Line delay at tt
--------------------

The predicted tap delay at the tt lock VCTRL (0.5858 V) is 312.5 ps. The extracted line gave 316.14 ps in the ``accuracy`` run (ratio 1.012), and the extracted cell in the sweep fixture 313.1 ps (*Gated delay cell gdc*, section 6).

6. Layout rule check
====================

``tools/layout_rules.py`` (KLayout Python, ``tools/README.md``) reads ``build/gds/vcdl.gds`` and requires eighteen ``gdc`` in one row at equal pitch and one orientation, TAP0 over the first cell and TAP16 over the seventeenth so that a dummy stands at each end, seventeen tap buffers under the row, and no instance or top-level shape it cannot classify. It fails on a missing, truncated or foreign file. ``make rules`` runs it in CI, and its tcltest cases build patched copies of the generator: a dummy missing at either end, a cell 5 nm off the row, a cell 5 nm off the pitch, a flipped cell, an unknown instance, a stray top-level shape, and the unreadable inputs. The planted fault ``no_dummy`` (``tests/faults/no_dummy.patch``) deletes the end dummy from the generator, and signoff's faults check reports it caught with ``end dummy missing``.
