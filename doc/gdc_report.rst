.. ----------------------------------------------------------------------------
.. gdc_report.rst  Gated delay cell: characterisation, sizing, layout
.. ----------------------------------------------------------------------------

==========================
Gated delay cell ``gdc``
==========================

1. Design
=========

``gdc`` is two current-starved inverters in series, after the gated delay cell of the reference thesis (Design of a Time-to-Digital Converter and Multi-Time-Gated SPAD Arrays Towards Biomedical Imaging Applications, section 3.2.2). Each inverter has a starving NMOS on VCN and a starving PMOS on VCP, and a gate switch (MN1E, MN2E, gate EN) under its input NMOS, so EN low freezes an edge, as the gated line of the thesis needs. In the locked line EN is tied high. The first cell had the switch in stage one only, so a rising edge at IN passed one more series device than a falling one. Over the sixteen cells of the extracted line the rising edges then took 185 ps longer at tt and 682 ps longer at ss_hot, while the detector aligns rising edges only (review LL11). With a switch in each stage the difference is 4 ps at tt and -122 ps at ss_hot, on the extracted line at the previous sizes (section 6). The switches are 0.60 um wide, twice the input NMOS, because two switches of 0.30 um in series with the starving device at full current lengthened the least delay at ss_hot from 4.10 to 4.56 ns, past the 4.25 ns of the range rule.

VCN is VCTRL itself. VCP comes from a bias replica, a starving NMOS on VCTRL feeding a diode-connected starving PMOS of the cell's sizes, so the PMOS-starved edge carries the current of the NMOS-starved one. The replica belongs to ``vcdl`` and is part of every characterisation fixture.

The ports of the cell are listed in the following table.

=====  =========  ==========================================
Port   Direction  Description
=====  =========  ==========================================
IN     input      Edge from the previous cell
OUT    output     Delayed edge, to the next cell and a tap buffer
EN     input      Gate, high to pass edges
VCN    input      NMOS starving bias (VCTRL)
VCP    input      PMOS starving bias, from the replica
VDD    supply     1.2 V
VSS    supply     Ground and substrate
=====  =========  ==========================================

The sizes chosen by ``montage size cell -kit ihp-sg13g2 -td 312.5p -vdd 1.2 -fanout 1 -objective area`` are listed below. The switches and the tap buffer (0.20/0.40 um then 0.50/1.00 um, all 0.13 um long) are fixed, and the starving PMOS is twice as wide as the starving NMOS.

==========  ======  ======  ======
Device      Type    W um    L um
==========  ======  ======  ======
MN1S MN2S   nmos    0.700   0.300
MP1S MP2S   pmos    1.400   0.300
MN1 MN2     nmos    0.300   0.130
MN1E MN2E   nmos    0.600   0.130
MP1 MP2     pmos    0.600   0.130
==========  ======  ======  ======

2. Characterisation
===================

``montage characterise -kit ihp-sg13g2`` runs four sweeps at the five signoff corners. Each ngspice run has its own folder under ``build/run/characterise`` and one thread.

- ``iv.csv``: each starving device alone, NMOS W 0.3, 0.6 and 1.2 um by L 0.3, 0.5 and 0.8 um (PMOS twice as wide), VGS from 0.30 V to VDD in 25 mV steps, VDS of 0.1 V, 0.3 V, VDD/2 and VDD.
- ``delay.csv``: a driver, a device under test and a load ``gdc`` in series, each output loaded by a tap buffer with 2 fF on its output (design review DR2) and by 0.41 fF for the tap wire of the line, the bias replica making VCP, at the nine starving sizes and VCTRL from 0.35 V to VDD. Each size is first drawn by ``layout/gdc.tcl`` and extracted by ``signoff extract``, and the tap buffer likewise by ``layout/tbuf.tcl``, so the fit carries the wiring of the layout that the line uses (*Open-loop delay line vcdl*, section 4).
- ``mismatch.csv``: 40 mismatch samples at tt (``.option seed=7``) of each device at three sizes.
- ``noise.csv``: drain-current noise at 1 GHz, above the flicker corner, for gamma.

The run that made the committed tables, on 21 December 2026 after the second enable switch, took the following times with 6 parallel runs on 8 cores while other simulations shared the machine (6 min 32 s wall and 28 min 35 s CPU for the whole command).

========  =====  ========  ==========
Sweep     Runs   Wall s    CPU s
========  =====  ========  ==========
iv        5      0.7       1.5
delay     574    380.1     1715.0
mismatch  2      0.8       1.0
noise     10     0.4       1.8
logic     5      2.5       9.9
========  =====  ========  ==========

Seven delay points of the narrowest sizes at ss_hot and ss_cold near VDD missed their falling edge in the first window and passed with the doubled window. One point at ss_hot, 1.2/0.8 um and 0.35 V first failed on a singular matrix that ngspice's gmin stepping then solved in the operating point. The batch runner now takes such a solved operating point as a good run, and still fails a run whose stepping does not complete (``tests/spice.test``).

3. Fits
=======

The starving current is the EKV interpolation with mobility reduction, a drain term (1 + lambda VDS) and a threshold that falls by sigma VDS. The DIBL term was added because the short starving devices left up to 15% near threshold at ss_cold without it (design review DR6). The reverse term of the EKV charge is kept, so the model also holds in triode, where the bias NMOS sits at high VCTRL. Each device size is fitted at each corner on its saturated points (VDS of VDD/2 and VDD) with VGS from 0.40 V, the lowest level of the pump, to VDD.

The cell delay is the mean of the two edges,

    t_cell = C_sum x + 2 t_0 + k_s x^2,   x = VDD/4 (1/I_n + 1/I_p)

with I_n the starving NMOS current at VCTRL and I_p the starving PMOS current at the VCP of the replica, both at a drain voltage V_eff chosen by the fit from a fixed list. C_sum is the sum of the two switching nodes, and t_0 the fixed part of each inverter. The second-order term k_s was needed because the slower input edges of a slow line add delay faster than 1/I. Fitted with C_sum and t_0 alone, and the NMOS current only, the delay left 8 to 19% at the tt and ff corners, since at high VCTRL the replica current saturates while the NMOS current does not.

Between characterised sizes the model is evaluated at the surrounding sizes and blended in log current, never by blending coefficients, because n, theta and beta trade against each other in the fit.

The following table gives the largest residual of each fitted quantity at each corner over the used range, from ``char/ihp-sg13g2/fit_report.txt`` of the run above. The limit is 5%.

=========  ============  ============  ==========
Corner     NMOS current  PMOS current  Cell delay
=========  ============  ============  ==========
tt         3.08%         2.97%         0.69%
ss_hot     2.15%         0.99%         2.37%
ss_cold    2.91%         1.42%         4.16%
ff_cold    4.59%         3.65%         1.58%
ff_hot     2.98%         2.61%         0.83%
=========  ============  ============  ==========

The mismatch fit gives A_VT = 4.25 mV um and A_beta = 0.65 % um for the NMOS, and A_VT = 2.24 mV um and A_beta = 0.54 % um for the PMOS, from 40 samples at three sizes. The kit's mismatch models hold 3.9 and 2.2 mV um, which the NMOS figure meets within the sampling error of 40 samples (about 11%).

4. Sizing
=========

``size cell`` searches the starving NMOS width and the starving length inside the characterised box (W 0.3 to 1.2 um, L 0.3 to 0.8 um) on a 10 nm grid, for the least area of the open-loop line. A 10 nm grid is used because the line generator draws the bias replica at the cell's sizes as they are, and the kit's generator centres a device on its origin. The area is the outline of ``layout/vcdl.tcl``, (18 W_cell + 2.38 + L + 2.0) by (H_cell + 2.23) um, with the cell (1.65 + 2 max(W_p, 0.60)) by (6.33 + 2 L) um. The constraints at every corner are the range rule (16 cells span at most 0.85T at VCTRL = VDD and at least 1.15T at 0.40 V), the DNL share (cell delay sigma at most 23.4 ps) and the switching-node jitter share (3.5 ps at tap 16). Two more come from the line and the loop. The tap buffer must fit under its cell (W_p at least 0.90 um). The pump current will be a copy of the replica current at lock, so the loop gain of a corner goes as K_DL I_rep / C_loop, and the least of K_DL I_rep / MIM scale over the corners must be at least 0.2 of the greatest, which holds G between 0.05 and 0.3 with 20% to spare (design review OR1). The printout of the committed run is below.

::

    corner     lock V   tcell ps tau_min ns tau_max ns  K_DL ns/V     range   sigma ps  jitter ps
    tt          0.563      312.5      2.451     14.056      24.06       met       7.73       1.67
    ss_hot      0.710      312.5      3.967     20.587       8.56       met       2.98       1.68
    ss_cold     0.727      312.5      3.943     48.394       9.87       met       3.34       0.99
    ff_cold     0.489      312.5      1.614      8.457      35.71       met      11.65       1.80
    ff_hot      0.468      312.5      1.772      6.493      30.09       met       9.96       1.98

    loop-gain window: least over greatest K_DL I_rep / MIM over the corners 0.202, at least 0.200
    cell area 30.84 um2, open-loop line area 776.58 um2

The binding constraint is the loop-gain window. With the enable switch in stage one only, the least area came at W 0.63 um; the second switch moved it to 0.70 um. The starving devices are as short as the characterised box allows. The DNL and jitter estimates are well inside their shares. The jitter column is the switching-node part only, and the bias and loop parts come with steps 3 and 5.

5. Layout and sign-off
======================

``layout/gdc.tcl`` draws the cell at 4.45 by 6.93 um, with VDD and VSS rails on the top and bottom edges, VCP, EN and VCN as Metal2 straps across the whole width, and IN and OUT on the left and right edges, so that eighteen cells abut in one row. The floorplan is described in ``layout/README.md``.

``signoff run signoff/dll.toml -j 8`` on the committed sizes on 21 December 2026 passed drc, lvs and pex for ``gdc`` (10 devices). It gave ``gdc.area_um2 = 30.838`` against the 30.84 um2 that ``size cell`` predicts.

6. Second simulation
====================

``montage check cell`` puts a cell of the committed sizes into the sweep fixture at the VCTRL given and compares the simulated mean of the two edges with the model. ``make check-cell`` on 21 December 2026, with the netlists from ``signoff extract signoff/dll.toml gdc tbuf`` and the tap wire, gave 312.9 ps against the 312.5 ps predicted at the tt lock VCTRL of 0.5626 V (ratio 1.0013), with 312.4 ps on the rising edge and 313.5 ps on the falling one.

The earlier cell, with one enable switch, gave the figures of the following table at its own sizes (0.63/1.26/0.30 um).

=========  =========  ============  ============  ========
Corner     VCTRL V    Predicted ps  Simulated ps  Ratio
=========  =========  ============  ============  ========
tt         0.5858     312.5         313.1         1.0020
tt         0.5757     327.8         328.8         1.0031
tt         0.5957     299.1         299.3         1.0008
ss_hot     1.0800     256.4         258.3         1.0073
ss_hot     0.7451     312.5         315.3         1.0089
=========  =========  ============  ============  ========

The second and third rows gave K_DL at tt by a second simulation, 24.87 ns/V between 0.5757 V and 0.5858 V against 24.23 ns/V from the model between the same points. The ss_hot row at VDD is the minimum delay, within 0.7% of the model. These rows were not repeated for the present cell.

The cell delay spread was compared once with a Monte Carlo run (``benches/checks/cell_spread.tcl``): the same fixture at the tt lock VCTRL with the kit's mismatch models (``mos_tt_mismatch``, seeds 1 to 40), every device of the three cells drawing its own offset. The device under test's delay spread came out at 9.86 ps on the rising edge and 10.01 ps on the falling edge, against 7.87 ps from the sizer. The model leaves out the spread of the driver's slope and of the load, and the width and length terms of the kit's mismatch model, and 40 samples hold the sigma to about 11%. The 1.27 ratio is well inside the factor of 2 that the check must catch, and the spread is still less than half of the 23.4 ps DNL share.

The same check with the schematic cell, in the first characterisation, gave 14% less delay than the drawn cell, and the extracted cell came out at 360.9 ps against 312.5 ps predicted (ratio 1.155) when the sweeps used schematic cells. The wiring of the drawn cell (4.26 fF at the committed sizes, from signoff's pex) is comparable with the node capacitance, which is why the sweeps draw every size.

The difference of rising and falling delay along the line was measured on ``vcdl`` alone, VCTRL held by a source, the reference at 50% duty, from TAP0 to TAP16 on the third edges, with ngspice at a 20 ps step and KLU. The extracted line of the earlier cell was taken with ``signoff extract signoff/dll.toml vcdl``, and the line with the second switch was extracted the same way at the earlier sizes, on a scratch copy. The following table gives the figures.

=========================  =========  =========  =========  ==============
Line                       Corner     VCTRL V    Rise ns    Fall ns
=========================  =========  =========  =========  ==============
Schematic, one switch      tt         0.598      3.846      3.694
Schematic, two switches    tt         0.598      3.859      3.820
Extracted, one switch      tt         0.598      4.881      4.696
Extracted, two switches    tt         0.598      4.895      4.891
Schematic, one switch      ss_hot     0.760      4.149      3.627
Schematic, two switches    ss_hot     0.760      4.162      4.217
Extracted, one switch      ss_hot     0.760      5.326      4.644
Extracted, two switches    ss_hot     0.760      5.339      5.461
=========================  =========  =========  =========  ==============

At ss_hot the second switch leaves the falling edges 122 ps slower. The cell's output node carries the tap buffer and its inner node does not, so the two edges differ by the load difference times the difference of 1/I_P and 1/I_N, and the sign points to a PMOS current above the NMOS current at ss_hot. The currents themselves were not probed. A dummy load on the inner node equal to the tap buffer's input cut the schematic's difference at ss_hot to 22 ps but slowed the line by 16%, and was not kept.

