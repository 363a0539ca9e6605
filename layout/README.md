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

The gate contacts of each column line up in one vertical track. In the left column this track carries IN from MP1 to MN1. In the right column it carries X from MP2 to MN2. The starving and enable gates are tied through Via1 to horizontal Metal2 straps that run over their gates. The drains of MP1 and MN1 (X) and of MP2 and MN2 (OUT) are joined across the NWell edge, and IN, X and OUT share one Metal1 track along that edge.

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
| EN | Metal2 | strap over MN1E, full width | 1.985 to 2.285 |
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
| 0.630/1.260/0.300 (current `cells/gdc.tcl`) | 4.170 | 6.930 | 28.90 |
| 0.150/0.300/0.130 (smallest) | 2.850 | 6.650 | 18.95 |
| 2.000/4.000/1.500 (largest) | 9.650 | 9.330 | 90.03 |

## 4. Sign-off

The sign-off of every drawn cell is given in section 11. Besides the committed sizes, drc, lvs and pex of `gdc` passed on scratch copies of the project at 70 other sizes of the starving devices, with wsn from 0.15 to 2.0 um (wsp twice that) and ls from 0.13 to 1.5 um, including both ends, odd multiples of 5 nm, and the dogbone widths below 0.30 um.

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

The following run was made from the project root on the committed sizes (`cells/gdc.tcl` with starving devices 0.630/0.300 and 1.260/0.300 um, `design/dll.tcl` with 0.768 pF) and the xschem netlists in `build/xschem/`.

```
signoff run signoff/dll.toml --only drc,lvs,pex -v
```

Its lines were these. The verdict is PARTIAL because `--only` leaves the other groups out.

```
PASS  pex          4 of 4 items passed, 2 s
        pass gdc: 4.263 fF and 0 resistors of wiring in build/signoff/dll/netlists/gdc.spice
        pass loopcap: 8.303 fF and 0 resistors of wiring in build/signoff/dll/netlists/loopcap.spice
        pass tbuf: 1.75 fF and 0 resistors of wiring in build/signoff/dll/netlists/tbuf.spice
        pass vcdl: 114.4 fF and 0 resistors of wiring in build/signoff/dll/netlists/vcdl.spice
PASS  lvs          8 of 8 items passed, 2 s
        pass gdc: 9 devices and 7 ports match
        pass loopcap: 3 devices and 2 ports match
        pass tbuf: 4 devices and 4 ports match
        pass vcdl: 238 devices and 21 ports match
        (and the port order of each, as the configuration's ports)
PASS  drc          4 of 4 items passed, 10 s
        pass gdc: no violation
        pass loopcap: no violation
        pass tbuf: no violation
        pass vcdl: no violation
figures: gdc.area_um2=28.898 tbuf.area_um2=7.6935 loopcap.area_um2=615.83 vcdl.area_um2=730.42
SIGNOFF PARTIAL dll (not signed off): 3 passed; not run: lock, lef, spec, rebuilt, goals, faults
```
