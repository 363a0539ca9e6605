<!-- ------------------------------------------------------------------------
README.md  Layout of the gated delay cell
------------------------------------------------------------------------- -->

# Gated delay cell layout

## 1. Design

`gdc` is drawn by the Magic Tcl generator `layout/gdc.tcl`, which reads the device sizes from `cells/gdc.tcl` and writes `build/gds/gdc.gds` with the top cell `gdc`. It is run from the project root:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gdc.tcl </dev/null
```

The generators share their rule tables' accessors, the port labelling, the outline check and the GDS write through `layout/common.tcl`, which each sources from its own folder.

Each device is a single-finger `sg13_lv_nmos` or `sg13_lv_pmos` from the kit's generator, rotated so that its gate runs horizontally and its poly contact lies on the left. Stage one forms the left column and stage two the right column. Each column is a series stack from the VDD rail down to the VSS rail, and neighbouring devices are joined in Metal1 across a 0.21 um diffusion gap. The PMOS devices sit in one NWell that spans the top of the cell. An ntap row lies under the VDD rail and a ptap row lies over the VSS rail.

The gate contacts of each column line up in one vertical track. In the left column this track carries IN from MP1 to MN1. In the right column it carries X from MP2 to MN2. Each column has its enable switch (MN1E, MN2E) between the input NMOS and the starving NMOS, so both stages have the same stack. The starving and enable gates are tied through Via1 to horizontal Metal2 straps that run over their gates. The drains of MP1 and MN1 (X) and of MP2 and MN2 (OUT) are joined across the NWell edge, and IN, X and OUT share one Metal1 track along that edge.

The devices are flattened into `gdc` before the GDS is written, so that Magic draws the pSD implant over the merged PMOS devices rather than cell by cell. Their placement still follows each generated device's measured shapes, and diffusions never overlap. The NWell margin of the PMOS devices does overlap inside the common NWell.

The generator fails with exit status 1, and leaves no GDS, when the cell file is missing, when a size is not a number on the 5 nm grid at or above the kit minimum, or when the devices are not connected as drawn. Internal nets may be renamed.

## 2. Floorplan

The cell is placed 18 times in one row at a pitch equal to its width, all in the same orientation. Abutment joins the rails, the straps and the NWell, and the OUT stub of each cell meets the IN stub of the next. A row of three cells was checked with the kit's KLayout decks and showed no violation.

The ports are listed in the following table, at the sizes now in `cells/gdc.tcl` (section 4). Heights are measured from the bottom edge.

| Port | Layer | Position | Height (um) |
|---|---|---|---|
| VDD | Metal1 | rail along the top edge, full width | 6.460 to 6.930 |
| VCP | Metal2 | strap over MP1S and MP2S, full width | 5.540 to 5.840 |
| IN | Metal1 | stub on the left edge, on the NWell edge | 3.770 to 3.970 |
| OUT | Metal1 | stub on the right edge, on the NWell edge | 3.770 to 3.970 |
| EN | Metal2 | strap over MN1E and MN2E, full width | 1.985 to 2.285 |
| VCN | Metal2 | strap over MN1S and MN2S, full width | 0.880 to 1.180 |
| VSS | Metal1 | rail along the bottom edge, full width | 0.000 to 0.260 |

Every port is labelled on its own metal in the top cell, at the left end of its shape (OUT at the right end). The prBoundary (189/4) is the cell outline.

## 3. Size

Only the starving devices change the outline. The PMOS width sets the width and the starving length sets the height, as given by the following relations (wsp and ls in um).

| Dimension | Value (um) |
|---|---|
| Width and pitch | 1.65 + 2 max(wsp, 0.60) |
| Height | 6.33 + 2 ls, plus 0.06 when wsn is below 0.30 |

When wsn is below 0.30 um and ls is from 0.30 to 0.47 um, the gate vias of MN1S and MN2S are moved out to clear their own drain metal, which can add up to 0.05 um to the width.

The following table gives the outline at some of the sizes that were built.

| Sizes (wsn/wsp/ls, um) | Width (um) | Height (um) | Area (um^2) |
|---|---|---|---|
| 0.500/1.000/0.500 (provisional) | 3.650 | 7.330 | 26.75 |
| 0.370/0.740/0.300 | 3.130 | 6.930 | 21.69 |
| 0.630/1.260/0.300 (before the second enable switch) | 4.170 | 6.930 | 28.90 |
| 0.700/1.400/0.300 (current `cells/gdc.tcl`) | 4.450 | 6.930 | 30.84 |
| 0.150/0.300/0.130 (smallest) | 2.850 | 6.650 | 18.95 |
| 2.000/4.000/1.500 (largest) | 9.650 | 9.330 | 90.03 |

## 4. Sign-off

The sign-off of every drawn cell is given in section 11. Besides the committed sizes, drc, lvs and pex of `gdc` passed on scratch copies of the project at 70 other sizes of the starving devices, with wsn from 0.15 to 2.0 um (wsp twice that) and ls from 0.13 to 1.5 um, including both ends, odd multiples of 5 nm, and the dogbone widths below 0.30 um. Those builds predate the second enable switch and were not repeated with it. With it, `montage characterise` drew and extracted the cell at the nine sizes of its sweep (wsn 0.30, 0.60 and 1.20 um, ls 0.30, 0.50 and 0.80 um), and drc and lvs passed at the committed sizes.

## 5. Notes

The kit's generator centres a device on its origin, so a W or L that is an odd multiple of 5 nm would be rounded on Magic's 5 nm grid. The generator draws such a device 5 nm short and stretches it across its centre line, which keeps its contacts and spacings. The stretched device carries its final size as an extra parameter, so that it gets a cell of its own.

The right margin of the cell is 0.455 um beyond the widest PMOS gate rather than the 0.31 um of NW.c. Magic draws pSD 0.30 um beyond a PMOS gate, and the wider margin keeps the pSD of abutted cells 0.31 um apart (pSD.b).

## 6. Tap buffer

`tbuf` is drawn by `layout/tbuf.tcl`, which reads the four sizes from `cellfile::tap_devices` in `lib/montage/cellfile.tcl` and writes `build/gds/tbuf.gds` with the top cell `tbuf`. It is run from the project root after `layout/gdc.tcl`, with the same `magic` command line as in section 1.

The two inverters stand side by side in the usual standard-cell form, with vertical gates, the NMOS row over a thin VSS rail and the PMOS row under the VDD rail. MP2 is folded into two fingers of half its width, so that both rows stay 0.50 um high. The gates of each inverter are joined in poly between the rows, where the M and A gate contacts lie. Y leaves on Metal2 through the top edge, and A is a Metal2 pad for the tap wire. The cell is flattened before the GDS is written, like `gdc`.

A PMOS gate needs 0.30 um of pSD beyond its end (pSD.i), so an ntap row under the VDD rail would cost 0.33 um of height. The NWell is therefore tied by an ntap island right of MP1, and the substrate by a ptap island right of MN1. The NMOS channels end 0.30 um from the VSS edge, which keeps them clear of the pSD of the `gdc` tap row when the cell is placed under it (pSD.j).

The outline is 3.450 x 2.230 um (7.69 um^2). It does not depend on the `gdc` sizes. The ports are listed in the following table, with heights measured from the VSS edge.

| Port | Layer | Position | Height (um) |
|---|---|---|---|
| VDD | Metal1 | rail along the top edge, full width | 2.030 to 2.230 |
| Y | Metal2 | line at x 0.840 to 1.100, reaching the top edge | 2.130 to 2.230 (label) |
| A | Metal2 | pad at x 2.490 to 2.870 | 0.920 to 1.300 |
| VSS | Metal1 | rail along the bottom edge, full width | 0.000 to 0.160 |

## 7. Delay line

`vcdl` is drawn by `layout/vcdl.tcl`. It reads `build/gds/gdc.gds` and `build/gds/tbuf.gds` with `gds readonly true`, so both cells are placed and written exactly as their generators made them, and it exits with status 1 when either file is missing. The build order is therefore `gdc`, `tbuf`, `vcdl`. The bias sizes come from MN1S and MP1S of `cells/gdc.tcl`, and the decap sizes from `decap_w` and `decap_l` of the `fixed` dict in `cellfile.tcl`. The devices of the bias replica and the decaps are generated subcells of `vcdl`.

The 18 `gdc` instances form one row from x = 0 at a pitch of one `gdc` width, unflipped, on y = 0. They are placed by a single loop over the list `row` near the top of the file (XD0, XC1 to XC16, XD17), and no other code depends on which names it holds. A name taken out of `row` drops that cell and, through the `taps` list, its tap buffer. The 17 tap buffers are flipped upside down in a second row whose top edge abuts the bottom of the `gdc` row, so that the two VSS rails merge. Each XTk lies under the cell whose OUT it buffers, with its A pad under that cell's right edge.

Each tap wire starts at a Via1 and Via2 pad on the OUT stub, 0.175 um left of the junction with the next cell. A 0.175 um Metal3 jog runs to the junction and a 4.980 um Metal3 line runs straight down to the A pad, so every tap sees 5.155 um of Metal3 and the same vias. The pad stops 0.02 um short of the junction, because a pad that reached the next cell's IN stub would leave a notch against that cell's wider gate track (M1.b).

The left block holds XIN, turned by 180 degrees in the tap row, the bias pair MBN and MBP in a column 0.50 um left of XD0, and the decaps MCN and MCP in a column beyond it. The PMOS devices sit in an NWell that continues the NWell of the `gdc` row. XIN drives XD0's IN stub through a Metal3 line and the same via pad as the taps. VCP is joined in Metal1 from the MBN drain to the MBP drain and gate, and through Via1 to the VCP strap. The VCN strap is extended to the left edge as VCTRL. The EN strap and both VDD rails are tied by one Metal3 line at the left edge.

At the sizes now in `cells/gdc.tcl` the outline is 79.740 x 9.160 um (730.42 um^2), and the row runs from x = 0 to 75.060 um. The outline follows from the `gdc` outline (Wg by Hg) and the fixed parts, as given by the following relations (ls and decap_l in um).

| Dimension | Value (um) |
|---|---|
| Row pitch | Wg |
| Left block width | 2.38 + ls + decap_l |
| Width | 18 Wg + 2.38 + ls + decap_l |
| Height | Hg + 2.23 |

The relations hold while the tap buffer fits under one cell (Wg at least 3.45 um, that is wsp at least 0.90 um), while MBP and MCP fit between the NWell edge and the VDD rail, and while MBN and MCN fit under the NWell edge. Outside these limits the generator fails with an error that names the part.

The ports are listed in the following table. Every port is labelled on its own metal in the top cell.

| Port | Layer | Position (um) |
|---|---|---|
| VDD | Metal1 | top rail, y 6.460 to 6.930, labelled at the left edge |
| VCTRL | Metal2 | VCN strap, y 0.880 to 1.180, labelled at the left edge |
| CLK_REF | Metal2 | line at the left edge, y -1.210 to -1.010 |
| VSS | Metal1 | shared rail, y -0.160 to 0.260, labelled at the left edge |
| VCP | Metal2 | VCP strap, y 5.540 to 5.840, labelled at the right edge (x 74.960 to 75.060), where the locked line takes it to the pump and the detector |
| TAP0 to TAP16 | Metal2 | bottom edge, y -2.230 to -2.130, under cell k at a fixed offset from its left edge (x = 2.020 + 3.730 k at a 3.730 um pitch) |

The VDD rail of the tap row runs along the bottom edge (y -2.230 to -2.030) and is joined to the top rail at the left edge.

## 8. Sign-off of the tap buffer and the line

The sign-off of `tbuf` and `vcdl` is given in section 11. The line generator's M3.b notch at the XIN output was found when the cell widened to 4.17 um, and the generator now fills the band between the via pad and the XIN wire. Other `gdc` sizes than the committed ones have not been built into a line.

## 9. Loop capacitor

`loopcap` is the loop filter capacitor from VCTRL to VSS. It is drawn by `layout/loopcap.tcl`, which writes `build/gds/loopcap.gds` with the top cell `loopcap`, with the same `magic` command line as in section 1. The generator takes the capacitance from `design/dll.tcl` (written by `montage size dll`, 0.768 pF now) through `::montage::loopcap::design_capacitance`, the strip height from `lib/montage/loopcap.tcl` (`strip_height`, 9.16 um, the height of `vcdl`), and its unit choice from `::montage::loopcap::units`. It needs no other cell.

The strip is placed beside the line and is as high as the row. It holds identical `cap_cmim` units from the kit's generator, with `guard 0`, because a guard ring turns the device into a `cap_rfcmim`. The units stand in one row at a MIM spacing of 0.60 um (MIM.b), and their MIMs keep 0.60 um from the long edges (MIM.c). One Metal5 sheet over the whole strip joins the bottom plates to VSS, and one TopMetal1 sheet over the unit contacts joins the top plates to VCTRL. A closed ring of substrate contacts (p+ Activ 0.30 um wide with one row of Cont, under a Metal1 ring of the same width) runs 0.03 um inside the outline, so that its pSD ends on the outline. Via1 to Via4 stacks on the left and right sides of the ring tie it to the Metal5 sheet. The MIMs start 1.14 um from the ends, which keeps Via4 0.81 um from them (Magic's MIM.i). The units are subcells of `loopcap`, and the cell is not flattened.

The generator fails with exit status 1, and leaves no GDS, when `lib/montage/loopcap.tcl` is missing, when no unit fits the height, when the kit's generator does not draw the MIM asked for, or when a shape reaches outside the outline.

The unit is chosen by `units`, which returns the count, W and L of the units and their columns and rows. L is the largest that the height allows on the 10 nm grid, up to the kit's 30 um, and the fewest columns are used whose W stays within 2 to 30 um. Taller strips get more rows. The capacitance of a unit is that of the kit's model at `cap_typ` (`capacitors_mod.lib`), as given by the following table. Note that the Magic generator's own estimate (0.19 fF/um of edge) is higher and is not used.

| Term | Value |
|---|---|
| Area (CJ) | 1.5 fF/um^2 |
| Edge (CJSW, on all four edges) | 0.04 fF/um |
| Unit | 1.5 W L + 0.08 (W + L) fF |

At the present values the strip is built as given by the following table. The capacitance was confirmed with an ngspice AC run of one unit on `cornerCAP.lib cap_typ` (350.06 fF).

| Quantity | Value |
|---|---|
| Units | 5 x `cap_cmim`, W 29.07 um, L 7.96 um, 5 columns, 1 row |
| Capacitance | 1.7503 pF (350.06 fF a unit) |
| MIM area | 1157.0 um^2 |
| Outline | 150.030 x 9.160 um (1374.27 um^2), from (0, 0) |

The outline follows from the capacitance C, the strip height H and the unit count N, as given by the following relations (H and the outline in um, capacitances in fF). They hold for one row, that is for H up to 31.2 um.

| Dimension | Value (um) |
|---|---|
| Unit length L | H - 1.20 |
| Capacitance per um of MIM width | c = 1.5 L + 0.08 |
| Unit count N | C / (30 c + 0.08 L), rounded up |
| Unit width W | (C / N - 0.08 L) / c, rounded up to 0.01 |
| Width | N W + 0.60 (N - 1) + 2.28 |
| Area | H times the width |

At H = 9.16 um this gives c = 12.02 fF/um and at most 361.2 fF a unit, and the width is close to C / 12.02 + 0.547 N + 1.68, with up to 0.01 N more from the rounding of W. On average each further picofarad adds 84.7 um of width (776 um^2). Below 24.7 fF the single unit stays at the kit's minimum W of 2 um, so the strip holds more than was asked. Some outlines that were built are given in the following table.

| Capacitance (pF) | Units (N x W x L, um) | Outline (um) | Area (um^2) |
|---|---|---|---|
| 0.30 | 1 x 24.91 x 7.96 | 27.190 x 9.160 | 249.06 |
| 0.50 | 2 x 20.75 x 7.96 | 44.380 x 9.160 | 406.52 |
| 1.00 | 3 x 27.68 x 7.96 | 86.520 x 9.160 | 792.52 |
| 1.75 | 5 x 29.07 x 7.96 | 150.030 x 9.160 | 1374.27 |
| 2.50 | 7 x 29.66 x 7.96 | 213.500 x 9.160 | 1955.66 |

The ports are listed in the following table. Both are labelled in the top cell.

| Port | Layer | Position (um) |
|---|---|---|
| VCTRL | TopMetal1 | sheet over the units, x 1.340 to 148.690, y 0.800 to 8.360, labelled at the left end |
| VSS | Metal1 | substrate ring, 0.030 to 0.330 from each edge, labelled at x 1.140 on the bottom side |

The Metal5 sheet covers the whole outline, and the ring's pSD reaches the outline. Metal2 to Metal4 are used only in the via stacks, at x 0.030 to 0.330 and 149.700 to 150.000. The spacing to the line, and a VCTRL path from TopMetal1 down to the line's Metal2, are left to the floorplan.

## 10. Sign-off of the loop capacitor

The sign-off of `loopcap` at the capacitance of `design/dll.tcl` is given in section 11. The generator reads that capacitance through `::montage::loopcap::design_capacitance`, and falls back to 1.75 pF where no loop has been sized. The same three checks and the guard-ring rule of `tools/layout_rules.py` passed on scratch copies at 0.01, 0.30, 0.50, 1.00, 1.75 and 2.50 pF with the 9.16 um height, and at 1.75 pF with strips 20 um high (3 units in one row) and 40 um high (2 x 2 units). The LVS match compares the merged MIM area, so a unit with W and L exchanged passes while a wrong W fails. Density and antenna rules were not run.

## 11. Sign-off of the drawn cells

The following run was made from the project root on the sizes of that time (`cells/gdc.tcl` with starving devices 0.630/0.300 and 1.260/0.300 um and one enable switch, `design/dll.tcl` with 0.768 pF, the pump's defaults) and the xschem netlists in `build/xschem/`. It was made after the pump's switch pairs were balanced (section 12).

```
signoff run signoff/dll.toml --only drc,lvs,pex -v --out build/signoff-layout
```

Its lines were these. The verdict is PARTIAL because `--only` leaves the other groups out.

```
PASS  lvs          10 of 10 items passed, 1 s
        pass cp: 27 devices and 9 ports match
        pass cp/port_order: as the configuration's ports
        pass gdc: 9 devices and 7 ports match
        pass gdc/port_order: as the configuration's ports
        pass loopcap: 3 devices and 2 ports match
        pass loopcap/port_order: as the configuration's ports
        pass tbuf: 4 devices and 4 ports match
        pass tbuf/port_order: as the configuration's ports
        pass vcdl: 238 devices and 21 ports match
        pass vcdl/port_order: as the configuration's ports
PASS  pex          5 of 5 items passed, 1 s
        pass cp: 68.32 fF and 0 resistors of wiring in build/signoff-layout/netlists/cp.spice
        pass gdc: 4.263 fF and 0 resistors of wiring in build/signoff-layout/netlists/gdc.spice
        pass loopcap: 8.303 fF and 0 resistors of wiring in build/signoff-layout/netlists/loopcap.spice
        pass tbuf: 1.75 fF and 0 resistors of wiring in build/signoff-layout/netlists/tbuf.spice
        pass vcdl: 114.4 fF and 0 resistors of wiring in build/signoff-layout/netlists/vcdl.spice
PASS  drc          5 of 5 items passed, 7 s
        pass cp: no violation
        pass gdc: no violation
        pass loopcap: no violation
        pass tbuf: no violation
        pass vcdl: no violation
figures: loopcap.area_um2=615.83 gdc.area_um2=28.898 tbuf.area_um2=7.6935 cp.area_um2=325.75 vcdl.area_um2=730.42 loopcap.wiring_fF=8.3032 gdc.wiring_fF=4.2627 tbuf.wiring_fF=1.7502 cp.wiring_fF=68.317 vcdl.wiring_fF=114.43
SIGNOFF PARTIAL dll (not signed off): 3 passed; not run: lock, lef, spec, rebuilt, goals, faults
```

On the present sizes, with the second enable switch, `.ci/run` on a clean clone of main on 21 December 2026 passed drc, lvs and pex of every cell: lvs matched 10 devices for `gdc`, 256 for `vcdl`, 27 for `cp`, 653 for `pfd` and 939 for `dll`, and pex gave 4.671 fF of wiring for `gdc`, 122.2 fF for `vcdl`, 9.243 fF for `loopcap` and 972.4 fF for `dll`, with `gdc.area_um2 = 30.838`, `vcdl.area_um2 = 776.58` and `loopcap.area_um2 = 695.79`.

## 12. Charge pump

`cp` is drawn by `layout/cp.tcl`, which writes `build/gds/cp.gds` with the top cell `cp`, with the same `magic` command line as in section 1. It needs no other cell. The devices, their nets and their sizes come from `::montage::cp::devices` in `lib/montage/cp.tcl`, which the generator sources together with `util.tcl` and `cellfile.tcl` from the `lib/montage` folder beside its own folder, so a resize of the pump is followed without an edit.

Every device is generated by the kit's `sg13_lv_nmos` or `sg13_lv_pmos` generator and placed unrotated, with its gates vertical. The NMOS row stands over a VSS rail with a ptap strip, and the PMOS row stands in one NWell under a VDD rail with an ntap strip. The gate contacts of both rows face the middle of the cell. A device wider than 2 um is folded into the fewest fingers of at most 2 um on the 10 nm grid, so each 8 um device of the OTA has four fingers of 2 um. MNHOLD stands right of both rows and out of the NWell, where it is folded only as far as the height under the VDD rail requires (one finger at 4/4 um). The matched pairs stand side by side in the same orientation, with one active spacing (0.21 um) between them.

The rows hold the devices in the order given by the following table.

| Row | Devices, left to right |
|---|---|
| PMOS | MPUPX, MPUP, MPUPD, MPSRC, MPREF, MPREFS, MPBIAS, MPRST1, MPRST2, MPOA, MPLA, MPLB, MPOB |
| NMOS | MNDNX, MNDN, MNDND, MNSNK, MNREF, MNREFS, MNM, MNO, MNBIAS, MNTAIL, MNINP, MNINM, MNGRD |
| End | MNHOLD |

Diffusion columns on VDD or VSS run in Metal1 straight to their rail. Where neither diffusion net of a device is a supply (the switches, the dummies, MNINP and MNINM, for example), one net is strapped in Metal1 just beyond the active, on the side away from the gates. The gate contacts of a device are joined by a Metal1 strip. Every other column, strap and gate strip is lifted by a Via1 to a vertical Metal2 stub, and the stubs of a net meet on a horizontal Metal3 track. A small router in the generator picks for each net the nearest track height at which its stubs and track clear those of the nets already placed. A net that finds no single track gets one track for its NMOS terminals and one for its PMOS terminals, joined by a Metal2 bridge. The gate of MPREFS (VSS) and of MNREFS (VDD) are routed the same way to a Via1 on the rail. The router starts from a fixed seed, so the same sizes always give the same layout.

A gate shorter than 0.44 um lies too close to its diffusion columns for a stub of its own. Such a device is therefore followed by a 0.59 um lane instead of the active spacing, and its gate via stands in the lane.

The switch pairs are drawn for charge balance. An edge of UP, UPB, DN or DNB that couples onto the source drain (`src`) or the sink drain (`snk`) is passed on to VCTRL, and the two gates of a pair cancel only if they couple to the drain equally. The `src` and `snk` tracks are therefore taken as the outermost free tracks, over the rails and away from the gate tracks. The gate vias of the switches and dummies (MPUP, MPUPD, MPUPX, MNDN, MNDND, MNDNX) always stand in their lanes, and each dummy is placed level with its switch on the gate side (MPUPX with MPUP, MNDNX with MNDN), so that its gate via faces the next drain column as the switch's does. The extracted pump then leaves at most 0.055 fC per cycle (Charge pump cp, section 4). On a dogbone device (W below 0.30 um) the gate strip is lifted to keep the Metal1 spacing from the columns. The devices are flattened into `cp` before the GDS is written, as in `gdc`.

The generator fails with exit status 1, and leaves no GDS, when a file of `lib/montage` is missing, when a device of the pump has no place in the rows or a placed device is not in the pump, when a size is below the kit minimum, when a W cannot be folded into fingers of at most 2 um on the 10 nm grid or an L is off that grid (1.785 um, for example), when MNHOLD does not fit under the VDD rail, when a net finds no track after 400 passes, or when a shape reaches outside the outline.

## 13. Outline and ports of the charge pump

At the sizes now in `lib/montage/cp.tcl` the outline is 46.870 x 6.950 um (325.75 um^2), from (0, 0). The height is set by the tap strips and by two rows of 2 um fingers, and it stays 6.950 um at every size that was built. It is 2.21 um short of the line's row (9.16 um). The width follows the sum of the device widths in the longer row, plus MNHOLD.

The vertical layout is given by the following table.

| Part | Height (um) |
|---|---|
| VSS rail (Metal1), over the ptap strip | 0.000 to 0.360 |
| NMOS actives | from 0.850, up to 2.850 (MNHOLD to 4.850) |
| NWell, from x = 0 to 41.570 | 3.160 to 6.950 |
| PMOS actives | up to 5.890 |
| VDD rail (Metal1), over the ntap strip | 6.380 to 6.950 |

The ports are listed in the following table. The signal ports are the Metal3 tracks of their nets and are labelled at the left end of the track. They lie inside the cell rather than on its edge, and their places follow the router, so they move when the sizes change.

| Port | Layer | Position (um) |
|---|---|---|
| UP | Metal3 | track x 1.235 to 4.315, y 4.490 to 4.690 |
| UPB | Metal3 | track x 2.415 to 3.135, y 4.940 to 5.140 |
| DN | Metal3 | track x 2.415 to 3.135, y 1.590 to 1.790 |
| DNB | Metal3 | track x 1.235 to 4.315, y 2.040 to 2.240 |
| RESETB | Metal3 | track x 15.485 to 39.645, y 4.490 to 4.690 |
| VCP | Metal3 | track x 6.885 to 12.000, y 3.940 to 4.140 |
| VCTRL | Metal3 | track x 0.825 to 27.190, y 3.490 to 3.690 |
| VDD | Metal1 | top rail, full width, labelled at the left edge |
| VSS | Metal1 | bottom rail, full width, labelled at the left edge |

Metal3 is used only for the tracks, inside x 0.825 to 42.210 and y 0.190 to 6.740. The `src` and `snk` tracks (y 6.540 to 6.740 and 0.190 to 0.390) lie over the rails. Metal4 and above are free over the whole cell.

## 14. Sign-off of the charge pump

The sign-off of `cp` at the sizes of `::montage::cp::defaults` is given in section 11, from the project's own configuration. With the charge-balanced switch pairs of section 12, `signoff run signoff/dll.toml --only drc,lvs,pex` gave `pass cp: 27 devices and 9 ports match`, `pass cp: 68.32 fF and 0 resistors of wiring` and `pass cp: no violation`, with `cp.area_um2 = 325.75`.

The same three checks passed on a scratch copy of the project at the eight other sets of sizes in the following table. These builds predate the charge-balanced switch pairs and were not repeated with them. Their schematics were written from `::montage::cp::devices` in the form of the xschem netlist, not by xschem.

| Sizes changed (um) | Outline (um) | Area (um^2) |
|---|---|---|
| input_w 6, load_w 4, hold 3/3 | 41.555 x 6.950 | 288.81 |
| source_w 2.5, sink_w 0.8, switch_p_w 2, switch_n_w 1.5, mirror_w 0.5 | 51.630 x 6.950 | 358.83 |
| input 4/0.5, load 6/0.8, bias_n_w 2, hold 6/5, source_w 1, sink_w 0.2 | 45.330 x 6.950 | 315.04 |
| guard_w, reset_w, mirror_w, sink_w and bias_p_w 0.15, switch_p_w and switch_n_w 0.30 | 47.110 x 6.950 | 327.41 |
| input_w 16, load_w 12, tail_w 16, hold 8/8, source_w 4 | 75.050 x 6.950 | 521.60 |
| switch_l, guard_l, mirror_l, source_l and sink_l 0.5, reset_l 0.3 | 42.690 x 6.950 | 296.70 |
| switch_l 0.15, reset_w 0.5, guard_w 0.15, tail 10/1.5 | 49.335 x 6.950 | 342.88 |
| hold 0.5/0.5, bias_n_w 0.4 | 43.370 x 6.950 | 301.42 |

The pump is listed in `signoff/dll.toml` and in the Makefile's layouts, so every project run checks it. Density, antenna, LEF and abutment checks were not run, and the wiring was extracted without resistance. No placement of the pump under the line has been drawn or checked.

## 15. Logic cells

The logic cells of the phase detector are drawn by `layout/logic.tcl`, with the same `magic` command line as in section 1. It writes every cell as a top cell of its own to `build/logic/logic.gds`, and the site with one macro per cell to `build/logic/logic.lef`. The cells and their devices come from `::montage::pfd::cells` and `::montage::pfd::cell_devices` in `lib/montage/pfd.tcl`, which the generator sources together with `util.tcl` and `cellfile.tcl`. The starving devices of `logic_starve` take `wsn`, `wsp` and `ls` from the `sizes` of `cells/gdc.tcl`, so the window stage follows the line cell's first stage.

The devices are painted in diffusion, poly and contacts rather than placed from the kit's generator, so that series devices share their diffusion without a contact. The gates are vertical, the NMOS row stands over the VSS rail and the PMOS row under the VDD rail, and every input is contacted between the rows. A cell holds only diffusion, poly, contacts and Metal1, and Metal2 and above are left to the router.

The generator fails with exit status 1, and leaves neither the GDS nor the LEF, when a file of `lib/montage` or `cells/gdc.tcl` is missing, when a W is below 0.15 um, an L below 0.13 um or a size off the 5 nm grid, when the W of `logic_inv4` does not split into four fingers on that grid, when a device of `pfd.tcl` is not connected as the layout draws it, when a cell does not fit its row, or when Magic's `drc check` finds an error in any cell.

### 15.1 Row

The cells stand in rows of the site `logic_site`, and every other row is mirrored about x so that neighbouring rows share a rail. The parts of the row are given by the following table, with heights measured from the VSS edge of the cell.

| Part | Layer | Position (um) |
|---|---|---|
| Site | | 0.48 wide, 3.78 high |
| Outline | prBoundary (189/4) | (0, 0) to (width, 3.78), the width a whole number of sites |
| VSS rail | Metal1 | y -0.22 to 0.22, full width |
| Substrate tap | p+ Activ and Cont | y -0.15 to 0.15, full width, contacts at x = 0.24 + 0.48k |
| NMOS actives | Activ | from y 0.48 |
| NWell | NWell | y 1.89 to 4.17, x -0.24 to width + 0.24 |
| PMOS actives | Activ | up to y 3.30, x 0.18 to width - 0.18 |
| Well tap | n+ Activ and Cont | y 3.63 to 3.93, full width, contacts at x = 0.24 + 0.48k |
| VDD rail | Metal1 | y 3.56 to 4.00, full width |

The tap strips run the full width, so the strips of abutted cells merge into one, and their contacts stand on the site centres, where the contacts of a mirrored row fall on them exactly. The NWell reaches past each side by the well tap's enclosure (0.24 um, NW.e), so a row end is clean as it is and no end cap is drawn. Note that a block placed beside a row end must keep its own spacing to this NWell.

Magic writes pSD 0.18 um around a PMOS active and 0.30 um around a PMOS gate. Every PMOS active therefore runs to 0.18 um from each side, so the pSD of a cell ends on its sides and meets that of an abutted cell, while a filler between two cells leaves at least 0.48 um (pSD.b needs 0.31 um). A starving PMOS narrower than MP keeps the diffusion beyond its outer contacts as high as MP's, which gives its pSD the same profile on the side as every other cell. The NMOS channels start 0.30 um above the substrate tap's pSD (pSD.j), and the pSD around the PMOS gates ends 0.30 um above the channels, where Magic cuts it back from the well tap (pSD.i).

### 15.2 Cells

The cells are listed in the following table at the sizes now in `pfd.tcl` (NMOS 0.30 um, PMOS 0.60 um, L 0.13 um) and `cells/gdc.tcl` (starving NMOS 0.63/0.30 um, PMOS 1.26/0.30 um). The widths are printed by the generator. The devices of `logic_inv4` are four times as wide (`scale 4`). The gate area is the sum of W L over the devices of `cell_devices`.

| Cell | Function | Sites | Width (um) | Gate area (um^2) | Gate area per site (um^2) |
|---|---|---|---|---|---|
| `logic_inv` | inverter | 3 | 1.440 | 0.117 | 0.039 |
| `logic_inv4` | inverter, four fingers | 6 | 2.880 | 0.468 | 0.078 |
| `logic_nand2` | 2-input NAND | 4 | 1.920 | 0.234 | 0.059 |
| `logic_nand3` | 3-input NAND | 5 | 2.400 | 0.351 | 0.070 |
| `logic_nor2` | 2-input NOR | 4 | 1.920 | 0.234 | 0.059 |
| `logic_tg` | transmission gate | 4 | 1.920 | 0.117 | 0.029 |
| `logic_tinv` | clocked inverter | 4 | 1.920 | 0.234 | 0.059 |
| `logic_starve` | current-starved inverter | 6 | 2.880 | 0.684 | 0.114 |
| `logic_tiehi` | tie to VDD | 3 | 1.440 | 0.078 | 0.026 |
| `logic_fill1` | filler | 1 | 0.480 | 0 | 0 |
| `logic_fill2` | filler | 2 | 0.960 | 0 | 0 |
| `logic_fill4` | filler | 4 | 1.920 | 0 | 0 |

In `logic_nand2`, `logic_nand3` and `logic_nor2` the gates stand at the contacted pitch (L + 0.38 um) centred on their input columns, so that each gate contact lies on its own column. The gates of `logic_tg` are split, with the NMOS gate (EN) on column 1 and the PMOS gate (ENB) on column 2, each contacted from its own row. In `logic_tinv` both gates are split. A is contacted over each row and joined in Metal1, which lets the ENB poly pass between the two A contacts to its own contact on column 3. The gate of `logic_tiehi` is joined to the VSS rail in Metal1. The fillers hold only the rails, the taps and the NWell.

In `logic_inv4`, MN and MP are each drawn as four fingers (0.30 um and 0.60 um) at the contacted pitch, centred on the cell. The supply stands on the outer and middle contact columns and Y on the other two, and the parallel fingers are merged by LVS. The Y columns of each row are joined by a Metal1 strap next to the row, and the Y line on column 3 joins the two straps. The four gates are tied by a poly bar between the straps, which carries the A contact on column 2. The width follows from the fingers, so a larger inverter size in `pfd.tcl` may widen the cell.

In `logic_starve`, MN and MP share the A gate, and MNS and MPS stand left of it, each folded into the fewest fingers of at most 0.70 um on the 5 nm grid (MPS now 2 x 0.63 um). Their gates are joined by poly bars to VCN under the middle of the cell and VCP over it. A finger narrower than 0.30 um gets a dogbone contact. The width of the cell follows the starving sizes, as given by the following table of builds on scratch copies of the project (wsn/wsp/ls in um).

| Starving sizes | Fingers (MNS, MPS) | Width (um) |
|---|---|---|
| 0.150/0.300/0.130 | 1, 1 | 1.920 |
| 0.370/0.740/0.300 | 1, 2 | 2.880 |
| 0.630/1.260/0.300 (earlier `cells/gdc.tcl`) | 1, 2 | 2.880 |
| 0.700/1.400/0.300 (current `cells/gdc.tcl`) | 1, 2 | 2.880 |
| 0.500/1.000/0.500 | 1, 2 | 3.360 |
| 1.000/2.000/0.800 | 2, 4 | 6.240 |
| 2.000/4.000/1.500 | 4, 8 | 16.800 |

### 15.3 Pins

Every signal pin holds a Metal1 landing of at least 0.29 x 0.32 um centred on a site column (x = 0.24 + 0.48k), which takes a Via1 of either direction with the kit's enclosure (`Via1_XX` or `Via1_YX` of the kit's technology LEF). Each pin of a cell has a column of its own. The pins are listed in the following table with the centre of the landing, measured from the lower left corner of the cell.

| Cell | Pin | Direction | x (um) | y (um) |
|---|---|---|---|---|
| `logic_inv` | A, Y | input, output | 0.720, 1.200 | 1.815 |
| `logic_inv4` | A, Y | input, output | 1.200, 1.680 | 1.815 |
| `logic_nand2` | A, B, Y | input, input, output | 0.720, 1.200, 1.680 | 1.645 |
| `logic_nand3` | A, B, C, Y | input, input, input, output | 0.720, 1.200, 1.680, 2.160 | 1.645 |
| `logic_nor2` | A, B, Y | input, input, output | 0.720, 1.200, 1.680 | 1.985 |
| `logic_tg` | A, EN, ENB, Y | inout, input, input, inout | 0.240, 0.720, 1.200, 1.680 | 1.815 |
| `logic_tinv` | A, EN, ENB, Y | input, input, input, output | 1.200, 0.720, 1.680, 0.240 | 1.580, 1.100, 1.580, 1.580 |
| `logic_starve` | A, VCN, VCP, Y | input, input, input, output | 2.160, 1.680, 1.200, 2.640 | 1.755, 1.330, 2.175, 1.755 |
| `logic_tiehi` | Y | output | 1.200 | 1.545 |

Y and the A pin of `logic_tg` are vertical Metal1 lines that join the two rows, so they can also be reached at other heights. VDD and VSS are the rails, with `USE POWER` and `USE GROUND` and `SHAPE ABUTMENT`. The macros carry `CLASS CORE`, `SITE logic_site` and `SYMMETRY X Y`, and the site carries `SYMMETRY Y`. Magic lists the gate poly of an input pin in its LEF, and the generator keeps only the routing layers, so every pin and obstruction is Metal1. The pins follow the order of `pfd.tcl`, then VDD and VSS.

### 15.4 Sign-off of the logic cells

The generator runs Magic's `drc check` on each cell before it writes the library. The cells read back from `build/logic/logic.gds` into Magic gave 0 errors each.

The kit's KLayout deck was run on a test block made by a scratch script from `build/logic/logic.gds`. The block holds 1,612 instances. Its 24 rows of 120.0 um are stacked with every other row mirrored about x so that the rails are shared. The rows contain every ordered pair of the 12 cells abutted, each cell in N and FN (576 junctions), once in an N row and once in an FS row, with row ends on fillers and on logic cells. Every cell except `logic_fill1` also stands alone in N, FN, FS and S. The deck was run from a scratch folder holding the block and a configuration of the kind `analog`:

```
signoff run signoff/check.toml --only drc -v
```

It gave `pass blocktest: no violation`. A `logic_fill1` that stands alone, with no cell on either side and no row sharing its VSS rail, breaks pSD.k, because the pSD of its tap strip covers only 0.19 um^2 (0.25 um^2 needed). In a row its tap strip merges with its neighbours'.

Each cell was extracted by Magic from the GDS (`extract all`, `ext2spice lvs`) and compared by netgen (`lvs` with the kit's `ihp-sg13g2_setup.tcl`) with the subcircuit that `::montage::cellfile::subckt` writes from `cell_devices`. All nine logic cells matched uniquely with no property errors. The two 0.63 um fingers of MPS are merged into the 1.26 um device, and the four fingers of each device of `logic_inv4` into 1.20 um and 2.40 um.

The project's sign-off tool was also run on a scratch configuration of the kind `cells`, with each cell split into its own GDS, the same subcircuits and `build/logic/logic.lef`:

```
signoff run signoff/cells.toml --only drc,lvs,lef,abutment,original
```

It passed drc (12 of 12), lvs (24 of 24), lef (36 of 36, size, pins and cover), abutment (300 side-by-side junctions in 22 rows) and original (9 of 9). Before `logic_inv4` was added, the same checks and a block of the other 11 cells passed on scratch copies of the project at 11 other sets of starving sizes, from 0.150/0.300/0.130 to 2.000/4.000/1.500 um, including odd multiples of 5 nm (0.635/1.270/0.305) and fingers narrower than 0.30 um.

The suite `tests/logic_layout.test` runs the generator on scratch copies under `build/tests/` and passed its 9 cases:

```
tclsh tests/all.tcl logic_layout.test
```

Antenna and density rules were not run, and no routed block of these cells has been checked.

## 16. Locked line

`dll` is assembled by `layout/dll.tcl` from the GDS of `vcdl`, `pfd`, `cp` and `loopcap`, with the same `magic` command line as in section 1, and written to `build/gds/dll.gds` with the top cell `dll`. The four blocks are placed as drawn, not flattened; the generator draws only the wiring between them and the ports. The gaps and margins of the outline come from `::montage::dll::floorplan` in `lib/montage/dll.tcl`, which the area model of `montage size dll` shares, and the generator reads the blocks' outlines and port labels from their GDS.

The floorplan is given by the following table, in the line's own coordinates (its row from x = 0, its shared VSS rail at y = 0).

| Part | Place (um) |
|---|---|
| `vcdl` | x -4.680 to 80.100, y -2.230 to 6.930 |
| `loopcap` | 1.74 right of the line, x 81.840 to 157.800, y -2.230 to 6.930 |
| `pfd` | 0.80 under the line, x -1.580 to 78.100, y -48.390 to -3.030; its TAP0 pin lies under the line's TAP0 pin, so every tap pin of the detector lies under the line's |
| `cp` | 8.52 above the detector's bottom edge and as far right as puts its VCTRL riser in the gap between line and capacitor (1.44 right of the detector, at least 1.00), x 79.540 to 126.410, y -39.870 to -32.920, where its VDD rail runs on from a VDD row rail of the detector |
| Channel | seven Metal3 tracks under the detector, 0.60 to 3.06 below its bottom edge at a 0.41 pitch |
| Outline | x -7.000 to 157.800, y -51.850 to 6.930: 164.800 x 58.780 um (9686.94 um^2), from (0, 0) in the cell |

The wiring is as follows.

* Taps: one Metal2 wire each from the line's pin to the detector's, 1.0 um long and straight, so TAP0's and TAP16's wires are equal. The ports TAP0 to TAP16 are labelled on these wires.
* Pump and bias pins of the detector (VCTRL, VCP, UP, UPB, DN, DNB, RESETB): down from its bottom edge in Metal2 to a channel track each, along the track in Metal3, and up a Metal4 riser into the pump's Metal3 track of the same net, where Via3 lands. Each riser stands where the pump's track leaves 0.05 um of end enclosure, and the risers are 0.41 um apart or more.
* VCTRL: from the line's VCN strap at its right end, a stack of Via2 to TopVia1 in the gap up to a TopMetal1 pad (1.64 um) that runs onto the capacitor's top plate; the Metal4 riser of the stack runs down through the pump's VCTRL track to the channel.
* VCP: from the line's VCP strap at its right end, down the gap in Metal4, across on Metal3 at y = -34.00 over the pump, and down a Metal4 riser through the pump's VCP track to the channel.
* Supplies: two Metal4 spines at the left edge (VDD at x -6.900, VSS at x -6.000, 0.60 um wide). The line's two VDD rails and its VSS rail run out in Metal1 to stacks on the spines. Metal3 straps (0.40 um) take VDD to the detector's outer ring and VSS to its inner ring on its left side. The pump's VDD rail continues a VDD row rail of the detector from 1.32 um inside its right edge, and its VSS rail takes the detector's inner ring 2.64 um inside that edge by Via1. The capacitor's ring meets the line's VSS rail across the gap in Metal1.
* CLK_REF: from the line's pin at its left edge to a Metal4 riser at x -5.000, down to the detector's CLK_REF pin and out to the left edge in Metal3. RESET and LOCKED run straight out to the left edge in Metal3.

The ports are labelled in the top cell: CLK_REF, RESET and LOCKED on Metal3 at the left edge, TAP0 to TAP16 on Metal2 in the gap between line and detector, VDD and VSS on their Metal4 spines.

### 16.1 Sign-off of the locked line

`signoff run signoff/dll.toml -j 8` on 21 December 2026, on the layout above, passed drc, lvs and pex for `dll` and gave `dll.area_um2 = 9686.9`. `tools/layout_rules.py build/gds/dll.gds` passed: the line's row of 18 `gdc` with both dummies and 17 tap buffers, the capacitor's three MIM units inside its ring, the strip beside the row and as high, the detector under the line, and TAP0's and TAP16's wires both 1.000 um. Density and antenna rules were not run, and the wiring was extracted without resistance.

The generator fails with exit status 1, and leaves no GDS, when a block's GDS is missing, when a block lacks a port label it wires, when the capacitor's strip is not as high as the line's row, when a tap pin of the detector is not under the line's, when the pump would stand closer than 1.00 um to the detector, or when the pump reaches past the capacitor's right edge.
