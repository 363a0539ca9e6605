<!-- ------------------------------------------------------------------------
README.md  Project tools outside the montage package
------------------------------------------------------------------------- -->

# Tools

## 1. Layout rule check

`tools/layout_rules.py` checks the floorplan rules of a drawn cell that the kit's DRC and LVS decks cannot see. It reads the GDS with the KLayout Python module and applies the rule set of the named cell. It is run from the project root after `make layout`:

```
$PYTHON_EXE tools/layout_rules.py build/gds/vcdl.gds
$PYTHON_EXE tools/layout_rules.py build/gds/vcdl.gds --cell vcdl
```

The cell defaults to the file name without `.gds`. A rule set exists for `vcdl` only. The guard ring of `loopcap` will be a second rule set, added as a class in `RULE_SETS`.

### 1.1 Rules of vcdl

Positions in the row are counted from the left, starting at 1. The outline of a placed cell is its prBoundary (189/4), or its bounding box when it has none, and the pitch is the width of the `gdc` outline. Array instances are counted member by member. The rules are listed in the following table.

| Rule | Requirement |
|---|---|
| Row | Exactly 18 instances of `gdc` in the top cell, all with the same bottom edge and the same orientation (rotation, mirror and magnification). Each left edge lies one pitch right of the one before, to the database unit. |
| Front dummy | The label TAP0 lies over the first `gdc`, that is, its x is within the span of that outline |
| End dummy | No TAP label lies over the 18th `gdc` |
| Taps | TAP0 to TAP16 are present once each, and TAPk lies over `gdc` k+1 |
| Input stage | Exactly one `tbuf` starts left of the first `gdc` (its left edge is left of the row's). It may reach under the first `gdc`, because its output is brought up to the IN stub of XD0. |
| Tap buffers | Every other `tbuf` lies below the bottom edge of the row, with its centre under `gdc` 1 to 17, one to each, and none under the 18th |
| Known cells | Every top-level instance is of `gdc`, `tbuf`, `sg13_lv_nmos_*` or `sg13_lv_pmos_*`, where `*` is the six-character hash that Magic appends to a generated kit device. These are the bias replica and decoupling devices. |
| Known layers | Every top-level shape lies on a layer of the table in section 1.2 |

A TAP label is a top-level text TAP followed by digits, on any layer.

### 1.2 Known layers

Devices are drawn in cells of their own, so the top level of `vcdl` carries only wiring, wells, labels and the implants that Magic derives across cells. The following layers are accepted there (GDS layer/datatype, as Magic writes them for IHP SG13G2).

| Layer | Drawing | Pin | Text |
|---|---|---|---|
| NWell | 31/0 | | |
| nSD | 7/0 | | |
| pSD | 14/0 | | |
| Metal1 | 8/0 | 8/2 | 8/25 |
| Via1 | 19/0 | | |
| Metal2 | 10/0 | 10/2 | 10/25 |
| Via2 | 29/0 | | |
| Metal3 | 30/0 | 30/2 | 30/25 |
| prBoundary | 189/4 | | |

A shape on any other layer is reported as one that the check cannot classify.

### 1.3 Output and exit status

The check prints what it found (the number of `gdc`, `tbuf` and device cells, the pitch and the extent of the row), then one line per violation, each starting with `violation:`. Orientations are printed in KLayout notation (`r0 *1`, or `m90 *1` for a cell flipped left to right). The last line is the verdict, and the exit status is given in the following table.

| Exit status | Last line | Meaning |
|---|---|---|
| 0 | `layout rules: pass` | Every rule holds |
| 1 | `layout rules: fail` | A rule is broken, or the check could not run |

The check cannot run when the GDS is missing, does not start with a GDS header record, cannot be read to the end or does not contain the cell, and when no rule set exists for the cell. It then prints one line starting with `error:`. An exception inside a rule set, or a bad command line, is reported the same way, so a crash is never a pass.

The messages on the dummies name the end. A row without its front dummy gives `front dummy missing`, and a row without its end dummy gives `end dummy missing`.

### 1.4 Tests

`tests/layout_rules.test` draws `gdc` and `tbuf` once with their generators, then runs Magic on patched copies of `layout/vcdl.tcl` under `build/tests/layout_rules` and runs the check on each copy's GDS. The patches are `tests/cases/layout_rules_*.patch`, and the missing end dummy is the planted fault `no_dummy` (`tests/faults/no_dummy.patch`). The cases are listed in the following table.

| Case | Expected |
|---|---|
| Clean copy | Pass, with 18 `gdc` and 17 tap buffers found |
| XD0 taken out of the row | Fail, `front dummy missing` |
| XD17 taken out of the row (`no_dummy`) | Fail, `end dummy missing` |
| XD0 5 nm above the row | Fail on the height of `gdc` 1 |
| XC9 5 nm right of its place | Fail on the steps either side of `gdc` 10 |
| XD17 flipped left to right | Fail on the orientation of `gdc` 18 |
| A thick-oxide NMOS cell in the top cell | Fail, unknown cell |
| An n-diffusion shape in the top cell | Fail, shape on layer 1/0 |
| Missing, truncated or text GDS, or a GDS without `vcdl` | Fail, `error:` |
| A rule set that raises | Fail, `error:` |

### 1.5 Guard ring of loopcap

The loop capacitor must sit in a closed ring of substrate contacts on VSS. The check reads `build/gds/loopcap.gds` in the same way as the line:

```
$PYTHON_EXE tools/layout_rules.py build/gds/loopcap.gds
```

A substrate contact is Activ (1/0) inside pSD (14/0) and outside NWell (31/0) that carries a Cont (6/0). These layers are merged over the top cell and every cell below it. A ring is one merged polygon of substrate contacts with exactly one hole, and a MIM is any shape on the MIM layer (36/0), in the top cell or below it. The rules are listed in the following table.

| Rule | Requirement |
|---|---|
| Ring | At least one substrate contact exists, and one of its polygons has exactly one hole. When several do, the one whose hole holds the most MIM area is the ring. |
| Holes | No polygon of substrate contacts has more than one hole |
| Ground | A top-level text VSS lies on Metal1 (8/0) that touches a Cont of the ring |
| Enclosure | Every merged MIM shape lies wholly inside the ring's hole. A MIM that crosses the ring counts as outside. |
| MIM present | The cell holds at least one MIM shape |
| Known cells | Every top-level instance is of `cap_cmim_*`, a unit from the kit's generator |
| Known layers | Every top-level shape lies on Activ, pSD, Cont, Metal1 to Metal5 and Via1 to Via4 (drawing), Metal1 and TopMetal1 (drawing, pin and text), MIM, Vmim (129/0) or prBoundary |

The pitch of the contacts along the ring is not checked. A ring that is open shows as substrate contacts without a hole, and its message gives the extent of each piece. The output, the exit status and the inputs that cannot be checked are as in section 1.3.

The tests in `tests/layout_rules.test` run the generator on copies of `layout/loopcap.tcl` and `lib/montage/loopcap.tcl`, patched by `tests/cases/layout_rules_loopcap_*.patch`. The cases are listed in the following table.

| Case | Patch | Expected |
|---|---|---|
| Clean copy | | Pass, with 5 of 5 MIM shapes inside |
| A 1 um gap cut through the top side of the ring | `gap` | Fail, `substrate ring open` |
| Ring without its p+ tap and contacts | `no_ring` | Fail, `substrate ring missing` |
| Ring 30 um short of the right end | `short_ring` | Fail, the last MIM lies outside the ring |
| A poly shape in the top cell | `stray_layer` | Fail, shape on layer 5/0 |
| GDS cut to half its length by the generator | `truncated` | Fail, `error: cannot read` |
| No GDS | | Fail, `error: no GDS file` |
