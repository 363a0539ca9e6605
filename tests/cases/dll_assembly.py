#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dll_assembly.py  Test input: a locked-line layout assembled for the rule check
# ----------------------------------------------------------------------------
# Places a drawn line and a drawn capacitor strip as layout/dll.tcl does,
# with outline-only stand-ins for the detector and the pump, and the TAP0
# and TAP16 wires with their labels. A variant moves one part so that one
# rule of the check is broken.
#   python3 dll_assembly.py vcdl.gds loopcap.gds out.gds [variant]
import sys

import klayout.db as db

VARIANTS = ("clean", "cap_low", "tap16_long", "pfd_high", "two_pumps", "no_tap16")


def main():
    line_path, cap_path, out_path = sys.argv[1:4]
    variant = sys.argv[4] if len(sys.argv) > 4 else "clean"
    if variant not in VARIANTS:
        sys.exit(f"unknown variant {variant}")
    layout = db.Layout()
    layout.dbu = 0.001
    layout.read(line_path)
    layout.read(cap_path)
    line = layout.cell("vcdl")
    cap = layout.cell("loopcap")
    boundary = layout.layer(189, 4)
    metal2 = layout.layer(10, 0)
    text = layout.layer(10, 25)

    def um(value):
        return int(round(value / layout.dbu))

    # Stand-ins with an outline only
    stubs = {}
    for name, width, height in (("pfd", 75.36, 49.14), ("cp", 46.87, 6.95)):
        cell = layout.create_cell(name)
        cell.shapes(boundary).insert(db.Box(0, 0, um(width), um(height)))
        stubs[name] = cell

    top = layout.create_cell("dll")
    row = line.bbox()
    gap_y = um(0.80)
    cap_box = cap.bbox()
    cap_x = row.right + um(1.74)
    cap_y = row.bottom - cap_box.bottom - (um(0.005) if variant == "cap_low" else 0)
    top.insert(db.CellInstArray(line.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(cap.cell_index(), db.Trans(cap_x - cap_box.left, cap_y)))
    pfd_top = row.bottom - gap_y + (um(1.0) if variant == "pfd_high" else 0)
    pfd_x = um(-1.86)
    top.insert(db.CellInstArray(stubs["pfd"].cell_index(), db.Trans(pfd_x, pfd_top - um(49.14))))
    pumps = 2 if variant == "two_pumps" else 1
    for copy in range(pumps):
        top.insert(db.CellInstArray(stubs["cp"].cell_index(),
                                    db.Trans(pfd_x + um(76.36) + copy * um(50), pfd_top - um(40.62))))

    # TAP0 and TAP16 wires from the line's bottom edge to the detector's top
    for tap, x in (("TAP0", 2.46), ("TAP16", 69.18)):
        if tap == "TAP16" and variant == "no_tap16":
            continue
        bottom = row.bottom - gap_y - um(0.10)
        if tap == "TAP16" and variant == "tap16_long":
            bottom -= um(0.10)
        top.shapes(metal2).insert(db.Box(um(x - 0.10), bottom, um(x + 0.10), row.bottom + um(0.10)))
        top.shapes(text).insert(db.Text(tap, db.Trans(um(x), row.bottom - um(0.40))))
    top.shapes(boundary).insert(top.bbox())
    layout.write(out_path)


if __name__ == "__main__":
    main()
