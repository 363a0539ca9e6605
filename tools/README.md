<!-- ------------------------------------------------------------------------
README.md  Project tools outside the montage package
------------------------------------------------------------------------- -->

# Tools

## 1. Layout rule check

`tools/layout_rules.py` checks the floorplan rules of a drawn cell that the kit's DRC and LVS decks cannot see. It reads the GDS with the KLayout Python module and applies the rule set of the named cell. It is run from the project root:

```
$PYTHON_EXE tools/layout_rules.py build/gds/vcdl.gds
$PYTHON_EXE tools/layout_rules.py build/gds/vcdl.gds --cell vcdl
```

The cell defaults to the file name without `.gds`. A rule set exists for `vcdl` only. The guard ring of `loopcap` will be a second rule set, added as a class in `RULE_SETS`.

### 1.1 Rules of vcdl

Positions are counted from the left, starting at 1. The outline of a placed cell is its prBoundary (189/4), or its bounding box when it has none. Array instances are counted member by member. The rules are listed in the following table.

| Rule | Requirement |
|---|---|
| Row | Exactly 18 instances of `gdc` in the top cell, with equal bottom edge and equal orientation (rotation, mirror and magnification). Each left edge lies one `gdc` width right of the one before, to the database unit. |
| Front dummy | The label TAP0 lies over the first `gdc`, that is, its x is within the span of that outline |
| End dummy | No TAP label lies over the 18th `gdc` |
| Taps | TAP0 to TAP16 are present once each, and TAPk lies over `gdc` k+1 |
| Tap buffers | The one `tbuf` that lies wholly left of the first `gdc` is the input stage. Every other `tbuf` lies below the bottom edge of the row, with its centre under `gdc` 1 to 17, one to each. |
| Known cells | Every top-level instance is of `gdc`, `tbuf` or a kit device cell `sg13_lv_nmos_*` or `sg13_lv_pmos_*`, where `*` is the six-character hash that Magic appends to a generated device |
| Known layers | Every top-level shape lies on a layer of the table in section 1.2 |

A TAP label is any top-level text TAP followed by digits, on any layer.

### 1.2 Known layers

The following layers are accepted at the top level of `vcdl` (GDS layer/datatype, as Magic writes them for IHP SG13G2).

| Layer | Drawing | Pin | Text |
|---|---|---|---|
| Activ | 1/0 | 1/2 | |
| GatPoly | 5/0 | 5/2 | |
| Cont | 6/0 | | |
| nSD | 7/0 | | |
| Metal1 | 8/0 | 8/2 | 8/25 |
| Metal2 | 10/0 | 10/2 | 10/25 |
| pSD | 14/0 | | |
| Via1 | 19/0 | | |
| Via2 | 29/0 | | |
| Metal3 | 30/0 | 30/2 | 30/25 |
| NWell | 31/0 | 31/2 | |
| Substrate | 40/0 | | 40/25 |
| prBoundary | 189/4 | | |

A shape on any other layer is reported as one the check cannot classify.

### 1.3 Output and exit status

The check prints what it found (the number of `gdc`, `tbuf` and device cells, the pitch and the extent of the row), then one line per violation, each starting with `violation:`. The last line is the verdict. The exit status is given in the following table.

| Exit status | Last line | Meaning |
|---|---|---|
| 0 | `layout rules: pass` | Every rule holds |
| 1 | `layout rules: fail` | A rule is broken, or the check could not run |

The check could not run when the GDS is missing, does not start with a GDS header, cannot be read to the end, or does not contain the cell, and when no rule set exists for the cell. It then prints one line starting with `error:`. Any exception inside a rule set is reported the same way, so a crash is never a pass.

The messages on the dummies name the end. A row without its front dummy gives `front dummy missing`, and a row without its end dummy gives `end dummy missing`.

### 1.4 Tests

`tests/layout_rules.test` runs Magic on patched copies of `layout/vcdl.tcl` under `build/tests` and runs the check on each copy's GDS. The patches are `tests/cases/layout_rules_*.patch`. The planted fault `no_dummy` (`tests/faults/no_dummy.patch`) deletes the end dummy from the generator.
