.. ----------------------------------------------------------------------------
.. gdc_report.rst  Gated delay cell: characterisation, sizing, layout
.. ----------------------------------------------------------------------------

==========================
Gated delay cell ``gdc``
==========================

1. Design
=========

``gdc`` is two current-starved inverters in series, after the gated delay cell of the reference thesis (Design of a Time-to-Digital Converter and Multi-Time-Gated SPAD Arrays Towards Biomedical Imaging Applications, section 3.2.2). Each inverter has a starving NMOS on VCN and a starving PMOS on VCP. Stage one also has a gate switch (MN1E, gate EN) under its input NMOS, so EN low freezes a rising edge, as the gated line of the thesis needs. In the locked line EN is tied high.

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
MN1S MN2S   nmos    0.630   0.300
MP1S MP2S   pmos    1.260   0.300
MN1 MN2     nmos    0.300   0.130
MN1E        nmos    0.300   0.130
MP1 MP2     pmos    0.600   0.130
==========  ======  ======  ======

2. Characterisation
===================

``montage characterise -kit ihp-sg13g2`` runs four sweeps at the five signoff corners. Each ngspice run has its own folder under ``build/run/characterise`` and one thread.

- ``iv.csv``: each starving device alone, NMOS W 0.3, 0.6 and 1.2 um by L 0.3, 0.5 and 0.8 um (PMOS twice as wide), VGS from 0.30 V to VDD in 25 mV steps, VDS of 0.1 V, 0.3 V, VDD/2 and VDD.
- ``delay.csv``: a driver, a device under test and a load ``gdc`` in series, each output loaded by a tap buffer with 2 fF on its output (design review DR2) and by 0.41 fF for the tap wire of the line, the bias replica making VCP, at the nine starving sizes and VCTRL from 0.35 V to VDD. Each size is first drawn by ``layout/gdc.tcl`` and extracted by ``signoff extract``, and the tap buffer likewise by ``layout/tbuf.tcl``, so the fit carries the wiring of the layout that the line uses (*Open-loop delay line vcdl*, section 4).
- ``mismatch.csv``: 40 mismatch samples at tt (``.option seed=7``) of each device at three sizes.
- ``noise.csv``: drain-current noise at 1 GHz, above the flicker corner, for gamma.

The run that made the committed tables took the following times with 6 parallel runs on 8 cores (4 min 31 s wall and 24 min 6 s CPU for the whole command).

========  =====  ========  ==========
Sweep     Runs   Wall s    CPU s
========  =====  ========  ==========
iv        5      0.5       1.4
delay     568    263.7     1455.1
mismatch  2      0.9       1.0
noise     10     0.4       1.8
========  =====  ========  ==========

One delay point (ss_cold, 0.3/0.8 um, VDD) missed its falling edge in the first window and passed with the doubled window.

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
tt         3.08%         2.97%         0.82%
ss_hot     2.15%         0.99%         0.99%
ss_cold    2.91%         1.42%         3.34%
ff_cold    4.59%         3.65%         1.79%
ff_hot     2.98%         2.61%         1.05%
=========  ============  ============  ==========

The mismatch fit gives A_VT = 4.25 mV um and A_beta = 0.65 % um for the NMOS, and A_VT = 2.24 mV um and A_beta = 0.54 % um for the PMOS, from 40 samples at three sizes. The kit's mismatch models hold 3.9 and 2.2 mV um, which the NMOS figure meets within the sampling error of 40 samples (about 11%).

4. Sizing
=========

``size cell`` searches the starving NMOS width and the starving length inside the characterised box (W 0.3 to 1.2 um, L 0.3 to 0.8 um) on a 10 nm grid, for the least area of the open-loop line. A 10 nm grid is used because the line generator draws the bias replica at the cell's sizes as they are, and the kit's generator centres a device on its origin. The area is the outline of ``layout/vcdl.tcl``, (18 W_cell + 2.38 + L + 2.0) by (H_cell + 2.23) um, with the cell (1.65 + 2 max(W_p, 0.60)) by (6.33 + 2 L) um. The constraints at every corner are the range rule (16 cells span at most 0.85T at VCTRL = VDD and at least 1.15T at 0.40 V), the DNL share (cell delay sigma at most 23.4 ps) and the switching-node jitter share (3.5 ps at tap 16). Two more come from the line and the loop. The tap buffer must fit under its cell (W_p at least 0.90 um). The pump current will be a copy of the replica current at lock, so the loop gain of a corner goes as K_DL I_rep / C_loop, and the least of K_DL I_rep / MIM scale over the corners must be at least 0.2 of the greatest, which holds G between 0.05 and 0.3 with 20% to spare (design review OR1). The printout of the committed run is below.

::

    corner     lock V   tcell ps tau_min ns tau_max ns  K_DL ns/V     range   sigma ps  jitter ps
    tt          0.586      312.5      2.494     24.951      22.88       met       7.87       1.68
    ss_hot      0.745      312.5      4.102     35.089       7.30       met       2.97       1.54
    ss_cold     0.753      312.5      3.980    107.750       8.96       met       3.42       1.01
    ff_cold     0.511      312.5      1.643     14.743      32.88       met      11.26       1.75
    ff_hot      0.493      312.5      1.810      9.953      27.70       met       9.63       1.94

    loop-gain window: least over greatest K_DL I_rep / MIM over the corners 0.202, at least 0.200
    cell area 28.90 um2, open-loop line area 730.42 um2

The binding constraint is the loop-gain window. Without it the least area came at W 0.52 um, where the minimum delay at ss_hot bound (4.240 ns against 4.25 ns) and the window was only 0.145. The starving devices are as short as the characterised box allows. The DNL and jitter estimates are well inside their shares. The jitter column is the switching-node part only, and the bias and loop parts come with steps 3 and 5.

5. Layout and sign-off
======================

``layout/gdc.tcl`` draws the cell at 4.17 by 6.93 um, with VDD and VSS rails on the top and bottom edges, VCP, EN and VCN as Metal2 straps across the whole width, and IN and OUT on the left and right edges, so that eighteen cells abut in one row. The floorplan is described in ``layout/README.md``.

``signoff run signoff/dll.toml`` on the committed sizes ended SIGNOFF OPEN, with drc, lvs (9 devices and 7 ports) and pex passing for ``gdc`` and every failing row on ``signoff/pending``. It gave ``gdc.area_um2 = 28.898`` against the 28.90 um2 that ``size cell`` predicts.

6. Second simulation
====================

``montage check cell`` puts a cell of the committed sizes into the sweep fixture at the VCTRL given and compares the simulated mean of the two edges with the model. The runs below used the netlists from ``signoff extract signoff/dll.toml gdc tbuf`` and the tap wire (``make check-cell`` runs the first row).

=========  =========  ============  ============  ========
Corner     VCTRL V    Predicted ps  Simulated ps  Ratio
=========  =========  ============  ============  ========
tt         0.5858     312.5         313.1         1.0020
tt         0.5757     327.8         328.8         1.0031
tt         0.5957     299.1         299.3         1.0008
ss_hot     1.0800     256.4         258.3         1.0073
ss_hot     0.7451     312.5         315.3         1.0089
=========  =========  ============  ============  ========

The first row is the check of the predicted cell delay at the predicted lock VCTRL at tt. The next two give K_DL at tt by a second simulation, 24.87 ns/V between 0.5757 V and 0.5858 V against 24.23 ns/V from the model between the same points (22.88 ns/V printed at the lock point itself). The ss_hot row at VDD is the minimum delay, within 0.7% of the model.

The cell delay spread was compared once with a Monte Carlo run (``benches/checks/cell_spread.tcl``): the same fixture at the tt lock VCTRL with the kit's mismatch models (``mos_tt_mismatch``, seeds 1 to 40), every device of the three cells drawing its own offset. The device under test's delay spread came out at 9.86 ps on the rising edge and 10.01 ps on the falling edge, against 7.87 ps from the sizer. The model leaves out the spread of the driver's slope and of the load, and the width and length terms of the kit's mismatch model, and 40 samples hold the sigma to about 11%. The 1.27 ratio is well inside the factor of 2 that the check must catch, and the spread is still less than half of the 23.4 ps DNL share.

The same check with the schematic cell, in the first characterisation, gave 14% less delay than the drawn cell, and the extracted cell came out at 360.9 ps against 312.5 ps predicted (ratio 1.155) when the sweeps used schematic cells. The wiring of the drawn cell (4.26 fF at the committed sizes, from signoff's pex) is comparable with the node capacitance, which is why the sweeps draw every size.
