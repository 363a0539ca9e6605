<!-- ------------------------------------------------------------------------
README.md  Layout of the gated delay cell
------------------------------------------------------------------------- -->

# Gated delay cell layout

## 1. Design

`gdc` is drawn by the Magic Tcl generator `layout/gdc.tcl`, which reads the device sizes from `cells/gdc.tcl` and writes `build/gds/gdc.gds` with the top cell `gdc`. It is run from the project root:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gdc.tcl </dev/null
```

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
| 0.370/0.740/0.300 (current `cells/gdc.tcl`) | 3.130 | 6.930 | 21.69 |
| 0.150/0.300/0.130 (smallest) | 2.850 | 6.650 | 18.95 |
| 2.000/4.000/1.500 (largest) | 9.650 | 9.330 | 90.03 |

## 4. Sign-off

The following run was made from the project root with the sizes of `cells/gdc.tcl` (MN1S and MN2S 0.370/0.300 um, MP1S and MP2S 0.740/0.300 um) and the xschem netlist in `build/xschem/gdc.spice`.

```
signoff run signoff/dll.toml --only drc,lvs,pex -v
```

Its lines for `gdc` and its verdict were these. The verdict is PARTIAL because `--only` leaves the other groups out.

```
PASS  lvs          2 of 2 items passed, 1 s
        pass gdc: 9 devices and 7 ports match
        pass gdc/port_order: as the configuration's ports
PASS  pex          1 of 1 items passed, 1 s
        pass gdc: 3.598 fF and 0 resistors of wiring in build/signoff/dll/netlists/gdc.spice
PASS  drc          1 of 1 items passed, 8 s
        pass gdc: no violation
figures: gdc.area_um2=21.691 gdc.wiring_fF=3.5984
SIGNOFF PARTIAL dll (not signed off): 3 passed; not run: lock, lef, spec, rebuilt, goals, faults
```

The same three checks passed on scratch copies of the project at the provisional sizes and at 70 other sizes of the starving devices. These covered wsn from 0.15 to 2.0 um (wsp twice that) and ls from 0.13 to 1.5 um, including both ends, odd multiples of 5 nm, and the dogbone widths below 0.30 um.

## 5. Notes

The kit's generator centres a device on its origin, so a W or L that is an odd multiple of 5 nm would be rounded on Magic's 5 nm grid. The generator draws such a device 5 nm short and stretches it across its centre line, which keeps its contacts and spacings. The stretched device carries its final size as an extra parameter, so that it gets a cell of its own.

The right margin of the cell is 0.455 um beyond the widest PMOS gate rather than the 0.31 um of NW.c. Magic draws pSD 0.30 um beyond a PMOS gate, and the wider margin keeps the pSD of abutted cells 0.31 um apart (pSD.b).
