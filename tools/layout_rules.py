#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_rules.py  Row, dummy, guard-ring and layer rules of drawn cells
# ----------------------------------------------------------------------------
import argparse
import collections
import os
import re
import sys

import klayout.db as db

PASS_LINE = "layout rules: pass"
FAIL_LINE = "layout rules: fail"

# ----------------------------------------------------------------------------
# Kit layers
# ----------------------------------------------------------------------------
# GDS numbers of the IHP SG13G2 layers that Magic writes (ihp-sg13g2-cifout).
LAYERS = {
    "Activ":          (1, 0),
    "Cont":           (6, 0),
    "nSD":            (7, 0),
    "Metal1":         (8, 0),
    "Metal1.pin":     (8, 2),
    "Metal1.text":    (8, 25),
    "Metal2":         (10, 0),
    "Metal2.pin":     (10, 2),
    "Metal2.text":    (10, 25),
    "pSD":            (14, 0),
    "Via1":           (19, 0),
    "Via2":           (29, 0),
    "Metal3":         (30, 0),
    "Metal3.pin":     (30, 2),
    "Metal3.text":    (30, 25),
    "NWell":          (31, 0),
    "MIM":            (36, 0),
    "Via3":           (49, 0),
    "Metal4":         (50, 0),
    "Metal4.pin":     (50, 2),
    "Metal4.text":    (50, 25),
    "Via4":           (66, 0),
    "Metal5":         (67, 0),
    "TopVia1":        (125, 0),
    "TopMetal1":      (126, 0),
    "TopMetal1.pin":  (126, 2),
    "TopMetal1.text": (126, 25),
    "Vmim":           (129, 0),
    "prBoundary":     (189, 4),
}

# Magic names a kit device cell after its generator, with a suffix of six
# characters hashed from its parameters (magic::get_gencell_hash).
GENCELL_SUFFIX = r"_[A-HJ-NP-Z2-9]{6}"


class RuleError(Exception):
    """A layout that cannot be checked at all."""


# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------
class Placement:
    """One placed cell: an instance, or one member of an array."""

    def __init__(self, cell_name, trans, outline):
        self.cell_name = cell_name
        self.trans = trans
        self.box = outline.transformed(trans)

    @property
    def orientation(self):
        """Rotation, mirror and magnification in KLayout notation (m90 *1)."""
        return " ".join(self.trans.to_s().split()[:2])

    @property
    def x(self):
        return self.trans.disp.x

    @property
    def y(self):
        return self.trans.disp.y

    @property
    def centre_x(self):
        return (self.box.left + self.box.right) / 2.0

    def spans(self, x):
        return self.box.left <= x < self.box.right


def outline(layout, cell):
    """The prBoundary of a cell when it has one, else its bounding box."""
    layer, datatype = LAYERS["prBoundary"]
    index = layout.find_layer(layer, datatype)
    if index is not None:
        region = db.Region(cell.begin_shapes_rec(index))
        if not region.is_empty():
            return region.bbox()
    return cell.bbox()


def placements(layout, top):
    """Every placed subcell of top, with arrays expanded member by member."""
    outlines = {}
    found = []
    for instance in top.each_inst():
        cell = instance.cell
        if cell.cell_index() not in outlines:
            outlines[cell.cell_index()] = outline(layout, cell)
        base = instance.cplx_trans
        if instance.is_regular_array():
            columns, rows = instance.na, instance.nb
            step_a, step_b = instance.a, instance.b
        else:
            columns, rows = 1, 1
            step_a, step_b = db.Vector(), db.Vector()
        for column in range(columns):
            for row in range(rows):
                shift = db.ICplxTrans(step_a * column + step_b * row)
                found.append(Placement(cell.name, shift * base, outlines[cell.cell_index()]))
    return found


def labels(layout, top):
    """Top-level texts as (string, x, y), once per string and position."""
    seen = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            position = shape.text.trans.disp
            seen.add((shape.text.string, position.x, position.y))
    return sorted(seen)


def most_common(values):
    return collections.Counter(values).most_common(1)[0][0]


class Report:
    def __init__(self, layout):
        self.dbu = layout.dbu
        self.notes = []
        self.violations = []

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def note(self, text):
        self.notes.append(text)

    def fail(self, text):
        self.violations.append(text)


# ----------------------------------------------------------------------------
# Common rule: known cells and layers
# ----------------------------------------------------------------------------
def check_known(layout, top, report, cells, devices, layers):
    """Every top-level instance is of a known cell, every shape on a known layer."""
    device_pattern = re.compile("^(" + "|".join(devices) + ")" + GENCELL_SUFFIX + "$")
    known_layers = {LAYERS[name] for name in layers}

    counts = collections.Counter()
    for placement in placements(layout, top):
        name = placement.cell_name
        if name in cells:
            counts[name] += 1
        elif device_pattern.match(name):
            counts["device"] += 1
        else:
            report.fail(f"instance of unknown cell {name} at "
                        f"({report.um(placement.x)}, {report.um(placement.y)}) um")
    parts = [f"{counts[name]} {name}" for name in cells] + [f"{counts['device']} kit device cells"]
    report.note(f"{top.name}: " + ", ".join(parts))

    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        if shapes.is_empty():
            continue
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in known_layers:
            count = shapes.size()
            report.fail(f"{count} shape{'s' if count > 1 else ''} on layer "
                        f"{info.layer}/{info.datatype}, which the check cannot classify")


# ----------------------------------------------------------------------------
# Rule set of vcdl
# ----------------------------------------------------------------------------
class DelayLine:
    """The open-loop line: one row of gdc with a dummy at each end."""

    stages = 18
    taps = 17
    cells = ("gdc", "tbuf")
    devices = ("sg13_lv_nmos", "sg13_lv_pmos")

    # Devices sit in their own cells, so the top level carries only wiring,
    # wells, labels and the implants that Magic derives across cells.
    layers = ("NWell", "nSD", "pSD", "Metal1", "Metal1.pin", "Metal1.text", "Via1",
              "Metal2", "Metal2.pin", "Metal2.text", "Via2",
              "Metal3", "Metal3.pin", "Metal3.text", "prBoundary")

    def __init__(self, layout, top, report):
        self.layout = layout
        self.top = top
        self.report = report
        placed = placements(layout, top)
        self.row = sorted((p for p in placed if p.cell_name == "gdc"), key=lambda p: p.box.left)
        self.buffers = sorted((p for p in placed if p.cell_name == "tbuf"), key=lambda p: p.box.left)
        self.texts = [(text, x, y) for text, x, y in labels(layout, top)
                      if re.fullmatch(r"TAP\d+", text)]

    def check(self):
        check_known(self.layout, self.top, self.report, self.cells, self.devices, self.layers)
        self.check_row()
        if self.row:
            self.check_dummies()
            self.check_buffers()

    # Row of gdc
    def check_row(self):
        report = self.report
        row = self.row
        report.note(f"row: {len(row)} gdc found, {self.stages} wanted")
        if self.layout.cell("gdc") is None:
            report.fail("the layout holds no cell gdc")
        if len(row) != self.stages:
            report.fail(f"row: {len(row)} gdc found, {self.stages} wanted")
        if not row:
            return

        level = most_common([p.box.bottom for p in row])
        orientation = most_common([p.orientation for p in row])
        for position, placement in enumerate(row, 1):
            if placement.box.bottom != level:
                report.fail(f"row: gdc {position} at y {report.um(placement.box.bottom)} um, "
                            f"the row is at y {report.um(level)} um")
            if placement.orientation != orientation:
                report.fail(f"row: gdc {position} has orientation {placement.orientation}, "
                            f"the row has {orientation}")

        pitch = next(p.box.width() for p in row if p.orientation == orientation)
        report.note(f"row: pitch {report.um(pitch)} um (gdc width), "
                    f"x from {report.um(row[0].box.left)} to {report.um(row[-1].box.right)} um, "
                    f"y {report.um(level)} um")
        for position in range(1, len(row)):
            step = row[position].box.left - row[position - 1].box.left
            if step != pitch:
                report.fail(f"row: step from gdc {position} to gdc {position + 1} is "
                            f"{report.um(step)} um, the gdc width is {report.um(pitch)} um")

    def over(self, x):
        """Position (1 on the left) of the gdc whose span holds x, or None."""
        for position, placement in enumerate(self.row, 1):
            if placement.spans(x):
                return position
        return None

    # Dummies and tap labels
    def check_dummies(self):
        report = self.report
        places = collections.defaultdict(list)
        for text, x, y in self.texts:
            places[text].append(x)
        carried = collections.defaultdict(list)
        for text, x, y in self.texts:
            position = self.over(x)
            if position is not None:
                carried[position].append(text)

        for text, xs in sorted(places.items()):
            if len(xs) > 1:
                report.fail(f"taps: {text} is placed {len(xs)} times")
            if int(text[3:]) >= self.taps:
                report.fail(f"taps: {text} is no tap of the line")

        # Front dummy
        first = carried.get(1, [])
        if "TAP0" in first:
            pass
        elif first:
            report.fail(f"front dummy missing: the first gdc carries {', '.join(sorted(first))}, "
                        f"not TAP0")
        elif "TAP0" not in places:
            report.fail("front dummy: there is no TAP0 label")
        elif self.over(places["TAP0"][0]) is None:
            report.fail(f"front dummy missing: TAP0 at x {report.um(places['TAP0'][0])} um "
                        f"lies over no gdc")
        else:
            report.fail(f"front dummy: TAP0 lies over gdc {self.over(places['TAP0'][0])}, "
                        f"not over the first")

        # End dummy
        last = carried.get(len(self.row), []) if len(self.row) > 1 else []
        if last:
            report.fail(f"end dummy missing: the last gdc carries {', '.join(sorted(last))}")

        # Every tap over its own gdc
        missing = [f"TAP{tap}" for tap in range(self.taps) if f"TAP{tap}" not in places]
        if missing:
            report.fail(f"taps: no label {', '.join(missing)}")
        astray = []
        for tap in range(1, self.taps):
            for x in places.get(f"TAP{tap}", []):
                position = self.over(x)
                if position != tap + 1:
                    where = f"gdc {position}" if position else "no gdc"
                    astray.append(f"TAP{tap} over {where}")
        if astray:
            report.fail("taps: labels off their gdc (TAPk belongs over gdc k+1): "
                        + ", ".join(astray))

    # Tap buffers
    def check_buffers(self):
        report = self.report
        if self.layout.cell("tbuf") is None:
            report.fail("the layout holds no cell tbuf")
            return

        # The input stage is told apart by position: it is the one tbuf that
        # starts left of the first gdc. It may reach under that gdc, because
        # its output is brought up to the IN stub at the row's left edge.
        front = self.row[0].box.left
        bottom = most_common([p.box.bottom for p in self.row])
        inputs = [p for p in self.buffers if p.box.left < front]
        tapped = [p for p in self.buffers if p.box.left >= front]
        report.note(f"tbuf: {len(inputs)} input stage, {len(tapped)} under the row, "
                    f"{self.taps} wanted")
        if len(inputs) != 1:
            report.fail(f"tbuf: {len(inputs)} tbuf start left of the row, the input stage is one")

        under = collections.defaultdict(int)
        for placement in tapped:
            position = self.over(placement.centre_x)
            where = f"({report.um(placement.x)}, {report.um(placement.y)}) um"
            if position is None:
                report.fail(f"tbuf at {where} is under no gdc")
            elif placement.box.top > bottom:
                report.fail(f"tbuf at {where} reaches above the bottom of the row")
            else:
                under[position] += 1
        for position in range(1, len(self.row) + 1):
            wanted = 0 if position == len(self.row) else 1
            if under[position] != wanted:
                report.fail(f"tbuf: {under[position]} under gdc {position}, {wanted} wanted")
        if len(tapped) != self.taps:
            report.fail(f"tbuf: {len(tapped)} under the row, {self.taps} wanted")


# ----------------------------------------------------------------------------
# Rule set of loopcap
# ----------------------------------------------------------------------------
def region(layout, top, name):
    """Merged shapes of a layer in top and every cell below it."""
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


class LoopCapacitor:
    """The loop capacitor: MIM units inside one closed ring of substrate contacts."""

    cells = ()
    devices = ("cap_cmim",)
    layers = ("Activ", "pSD", "Cont", "Metal1", "Metal1.pin", "Metal1.text", "Via1",
              "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
              "MIM", "Vmim", "TopMetal1", "TopMetal1.pin", "TopMetal1.text", "prBoundary")
    ground = "VSS"

    def __init__(self, layout, top, report):
        self.layout = layout
        self.top = top
        self.report = report

    def check(self):
        check_known(self.layout, self.top, self.report, self.cells, self.devices, self.layers)
        ring = self.find_ring()
        if ring is not None:
            self.check_ground(ring)
            self.check_enclosed(ring)

    def where(self, box):
        um = self.report.um
        return f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)}) um"

    # Ring
    def find_ring(self):
        """The tap polygon with one hole that holds the most MIM, or None."""
        layout, top, report = self.layout, self.top, self.report
        self.mim = region(layout, top, "MIM")
        self.contacts = region(layout, top, "Cont")
        report.note(f"MIM: {self.mim.count()} shapes, {self.mim.area() * report.dbu ** 2:.2f} um2")
        if self.mim.is_empty():
            report.fail("no shape on the MIM layer 36/0")

        # A substrate contact is p+ Activ outside any NWell with a Cont on it
        taps = (region(layout, top, "Activ") & region(layout, top, "pSD")) - region(layout, top, "NWell")
        taps = taps.interacting(self.contacts)
        if taps.is_empty():
            report.fail("substrate ring missing: no p+ Activ with contacts")
            return None

        rings = [polygon for polygon in taps.each() if polygon.holes() == 1]
        for polygon in taps.each():
            if polygon.holes() > 1:
                report.fail(f"substrate ring at {self.where(polygon.bbox())} has {polygon.holes()} holes, "
                            f"a ring has one")
        if not rings:
            pieces = ", ".join(self.where(polygon.bbox()) for polygon in taps.each())
            report.fail(f"substrate ring open: no p+ tap with contacts closes a hole "
                        f"(pieces at {pieces})")
            return None

        def held(polygon):
            return (self.mim & self.hole(polygon)).area()
        ring = max(rings, key=held)
        contacts = self.contacts.interacting(db.Region(ring)).count()
        report.note(f"ring: p+ tap at {self.where(ring.bbox())}, one hole, {contacts} contacts")
        return ring

    @staticmethod
    def hole(polygon):
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        return hull - db.Region(polygon)

    # The ring's Metal1 carries the ground label
    def check_ground(self, ring):
        layout, top, report = self.layout, self.top, self.report
        contacts = self.contacts & db.Region(ring)
        metal = region(layout, top, "Metal1").interacting(contacts)
        spots = [db.Point(x, y) for text, x, y in labels(layout, top) if text == self.ground]
        if not any(metal.interacting(db.Region(db.Box(spot, spot).enlarged(1, 1))).count()
                   for spot in spots):
            report.fail(f"substrate ring: no {self.ground} label on the Metal1 over its contacts")

    # Every MIM lies in the ring's hole
    def check_enclosed(self, ring):
        hole = self.hole(ring)
        outside = [polygon for polygon in self.mim.each()
                   if not (db.Region(polygon) - hole).is_empty()]
        for polygon in outside:
            self.report.fail(f"MIM at {self.where(polygon.bbox())} lies outside the substrate ring")
        inside = self.mim.count() - len(outside)
        self.report.note(f"ring: {inside} of {self.mim.count()} MIM shapes inside")


# ----------------------------------------------------------------------------
# Rule set of dll
# ----------------------------------------------------------------------------
class LockedLine:
    """The locked line: the line's row and the capacitor's strip side by side,
    the detector under the line with TAP0 and TAP16 on wires of one length."""

    cells = ("vcdl", "pfd", "cp", "loopcap")
    devices = ()
    layers = ("Metal1", "Metal1.pin", "Metal1.text", "Via1",
              "Metal2", "Metal2.pin", "Metal2.text", "Via2",
              "Metal3", "Metal3.pin", "Metal3.text", "Via3",
              "Metal4", "Metal4.pin", "Metal4.text", "Via4",
              "Metal5", "TopVia1", "TopMetal1", "prBoundary")

    def __init__(self, layout, top, report):
        self.layout = layout
        self.top = top
        self.report = report

    def check(self):
        layout, top, report = self.layout, self.top, self.report
        check_known(layout, top, report, self.cells, self.devices, self.layers)
        placed = {}
        for placement in placements(layout, top):
            placed.setdefault(placement.cell_name, []).append(placement)
        for name in self.cells:
            count = len(placed.get(name, []))
            if count != 1:
                report.fail(f"{name}: {count} placed, one wanted")
        # The row and the ring, as drawn in the cells this layout places
        if layout.cell("vcdl") is not None:
            DelayLine(layout, layout.cell("vcdl"), report).check()
        if layout.cell("loopcap") is not None:
            LoopCapacitor(layout, layout.cell("loopcap"), report).check()
        if all(len(placed.get(name, [])) == 1 for name in ("vcdl", "pfd", "loopcap")):
            self.check_floorplan(placed["vcdl"][0], placed["pfd"][0], placed["loopcap"][0])
        self.check_tap_wires()

    # The strip is beside the row and as high; the detector is under the row
    def check_floorplan(self, line, detector, capacitor):
        report = self.report
        um = report.um
        if capacitor.box.bottom != line.box.bottom or capacitor.box.top != line.box.top:
            report.fail(f"loopcap spans y {um(capacitor.box.bottom)} to {um(capacitor.box.top)} um, "
                        f"the line's row {um(line.box.bottom)} to {um(line.box.top)} um")
        if capacitor.box.left < line.box.right and capacitor.box.right > line.box.left:
            report.fail("loopcap overlaps the line's row")
        if detector.box.top > line.box.bottom:
            report.fail(f"pfd reaches up to y {um(detector.box.top)} um, above the line's bottom "
                        f"at {um(line.box.bottom)} um")
        if detector.box.left < line.box.left or detector.box.right > line.box.right:
            report.fail(f"pfd spans x {um(detector.box.left)} to {um(detector.box.right)} um, "
                        f"outside the line's {um(line.box.left)} to {um(line.box.right)} um")
        report.note(f"floorplan: loopcap beside the row, pfd under it from x "
                    f"{um(detector.box.left)} to {um(detector.box.right)} um")

    # TAP0 and TAP16 each on one straight top-level Metal2 wire of the
    # same length
    def check_tap_wires(self):
        layout, top, report = self.layout, self.top, self.report
        index = layout.find_layer(*LAYERS["Metal2"])
        metal = db.Region(top.shapes(index)) if index is not None else db.Region()
        metal.merge()
        spans = {}
        for text, x, y in labels(layout, top):
            if text not in ("TAP0", "TAP16"):
                continue
            wires = [polygon for polygon in metal.each()
                     if polygon.bbox().contains(db.Point(x, y))]
            if len(wires) != 1:
                report.fail(f"taps: {text} label at ({um_pair(report, x, y)}) um is on "
                            f"{len(wires)} top-level Metal2 wires, one wanted")
                continue
            box = wires[0].bbox()
            if wires[0].num_points() != 4:
                report.fail(f"taps: {text} wire is not one straight bar")
            spans[text] = box.height()
        for text in ("TAP0", "TAP16"):
            if text not in spans and not any(t == text for t, _, _ in labels(layout, top)):
                report.fail(f"taps: no label {text} at the top level")
        if len(spans) == 2:
            report.note(f"taps: TAP0 wire {report.um(spans['TAP0'])} um, TAP16 wire "
                        f"{report.um(spans['TAP16'])} um")
            if spans["TAP0"] != spans["TAP16"]:
                report.fail(f"taps: TAP0 wire is {report.um(spans['TAP0'])} um long, TAP16 wire "
                            f"{report.um(spans['TAP16'])} um")


def um_pair(report, x, y):
    return f"{report.um(x)}, {report.um(y)}"


RULE_SETS = {
    "vcdl": DelayLine,
    "loopcap": LoopCapacitor,
    "dll": LockedLine,
}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def read_layout(path):
    if not os.path.isfile(path):
        raise RuleError(f"no GDS file {path}")
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error.strerror}")

    # KLayout reads several formats by content, so a garbled file could pass
    # as some other one. A GDS stream opens with a HEADER record.
    if header != b"\x00\x06\x00\x02":
        raise RuleError(f"{path} is not a GDS file (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {str(error).splitlines()[0]}")
    return layout


def check(path, cell_name):
    layout = read_layout(path)
    top = layout.cell(cell_name)
    if top is None:
        raise RuleError(f"{path} holds no cell {cell_name}")
    if cell_name not in RULE_SETS:
        raise RuleError(f"there are no layout rules for cell {cell_name}")
    report = Report(layout)
    RULE_SETS[cell_name](layout, top, report).check()
    return report


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"error: {message}")
        print(FAIL_LINE)
        sys.exit(1)


def main():
    parser = Parser(prog="layout_rules.py", description="Own layout rules of the drawn cells.")
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--cell", help="cell to check (default: the file name without .gds)")
    args = parser.parse_args()
    cell_name = args.cell or os.path.splitext(os.path.basename(args.gds))[0]

    try:
        report = check(args.gds, cell_name)
    except RuleError as error:
        print(f"error: {error}")
        print(FAIL_LINE)
        return 1
    except Exception as error:
        first = str(error).splitlines()[0] if str(error) else ""
        print(f"error: the check stopped on {type(error).__name__}: {first}")
        print(FAIL_LINE)
        return 1

    for line in report.notes:
        print(line)
    for line in report.violations:
        print(f"violation: {line}")
    if report.violations:
        print(FAIL_LINE)
        return 1
    print(PASS_LINE)
    return 0


if __name__ == "__main__":
    sys.exit(main())
