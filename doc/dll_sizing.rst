.. ----------------------------------------------------------------------------
.. dll_sizing.rst  Loop sizing of the locked line
.. ----------------------------------------------------------------------------

=================
Loop sizing
=================

1. Design
=========

``montage size dll -stages 16 -fref 200e6 -cell cells/gdc.tcl`` sizes the loop around the line of ``cells/gdc.tcl``. The charge pump's current is a copy of the replica current of the line's bias, so it follows the line across the corners, and its ratio is set to give 5 uA at the tt lock point. The loop capacitor is chosen so that the geometric mean of the least and greatest loop gain over the corners sits at the centre of the allowed band (0.05 to 0.3), and it is rounded up to whole ``cap_cmim`` units of a strip as high as the line's row. The loop gain of a corner is K_DL I_CP / C_loop, with the MIM at its corner's scale (+10% on the slow corners, -10% on the fast ones).

The lock time is found by stepping the loop cycle by cycle from VCTRL = VDD, the state after reset, with the fitted delay law over the whole VCTRL range. Each cycle the detector's pulse is the line's error, at most one period, and VCTRL moves by the pump current times the pulse over the loop capacitor, never below the pump's floor (0.40 V). The lock time is the time after which the error stays within 50 ps to the end of a 2000-cycle run.

2. Results
==========

The committed run (``make dll``) gave the following loop. The pump ratio is 0.265 of the replica current, and the loop capacitor is 0.768 pF typical in three units of 21.24 by 7.96 um.

=========  =======  ==========  =======  ========  =======  ========
Corner     Lock V   K_DL ns/V   Pump uA  C_loop    Gain G   Lock us
                                         pF
=========  =======  ==========  =======  ========  =======  ========
tt         0.586    22.88       5.00     0.768     0.149    0.170
ss_hot     0.745    7.30        7.70     0.845     0.067    0.340
ss_cold    0.753    8.96        8.27     0.845     0.088    0.270
ff_cold    0.511    32.88       4.73     0.691     0.225    0.120
ff_hot     0.493    27.70       4.73     0.691     0.190    0.145
=========  =======  ==========  =======  ========  =======  ========

Every gain lies in the band, and every predicted lock is inside the 1 us of the stretch row. The floorplan's bounding box is predicted at 146.9 by 28.0 um (4110 um2): the line (730 um2), the loop capacitor strip beside it (616 um2 drawn by ``layout/loopcap.tcl``), and the detector and pump under the row, whose 1500 um2 are the plan's estimate until they are drawn.

3. Second simulation of K_DL
=============================

The extracted open-loop line (``build/extracted/vcdl.spice`` from ``signoff extract signoff/dll.toml vcdl``) was driven at tt with the deck of the ``accuracy`` bench (``montage::accuracy::deck``, 200 MHz, 2 fF on every tap) at the lock VCTRL and 10 mV either side. The mean TAP0 to TAP16 delay over both edges was 5.3083 ns at 0.57579 V, 5.0583 ns at 0.58579 V and 4.8322 ns at 0.59579 V, so the line's delay gain over the 20 mV is 23.81 ns/V. The model gives 22.94 ns/V between the same points and 22.88 ns/V at the lock point. The ratio of 1.038 would catch a factor of 2 or a swapped sense.

4. Not yet covered
==================

The static phase error, the ripple on VCTRL and the supply current need the drawn pump and detector, and ``size dll`` says so in its printout. The second-simulation check of the predicted net charge against the ``cp`` bench comes with them. These stay on ``signoff/pending`` under ``brief:command:size-dll``.
