#!/usr/bin/env python3
# fukrel_geometry placement and wiring

import pathlib
import sys

import klayout.db as db

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))

from fukrel.geometry import regions  # noqa: E402
from fukrel.testcell import devices  # noqa: E402

DEVICES = ROOT / "build" / "geometry_cell" / "devices"
OUT = ROOT / "build" / "gds" / "fukrel_geometry.gds"

# Layers (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5)}
PINS = {"met1": (68, 16), "met2": (69, 16)}

GRID = 0.005

# Rules in um, with margin
VIA1 = 0.15
VIA_PAD = (0.26, 0.32)    # met1 under via1 on a 0.23 um stripe
TRACK_H = 0.28            # met2 track over the diffusion
TRACK_OFFSET = 0.22       # drain track above, source track below the diffusion centre
TRACK_END = 0.2           # met2 beyond the outer vias
LICON = 0.17
MCON = 0.17
TAP_W = 0.41
IMPLANT = 0.125           # nsdm/psdm enclosure of diff and tap
NWELL_TAP = 0.2           # nwell enclosure of n-tap

# Spacings in um
FINGER_GAP = 0.5          # diffusion gap between the fingers of a split device
DEVICE_GAP = 0.6          # between the footprints of two devices, implants included
RING_CLEAR = 0.35         # between a row and a tap
BLOCK_GAP = 1.5           # between the p-tap ring and the n-well
ROW_LIMIT = 40.0          # widest row of devices


def snap(value):
    return round(value / GRID) * GRID


def box(left, bottom, right, top):
    return db.DBox(snap(left), snap(bottom), snap(right), snap(top))


def union(boxes):
    found = db.DBox()
    for one in boxes:
        found += one
    return found


# Shapes of the top cell
class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def rect(self, layer, shape):
        if shape.width() > 0 and shape.height() > 0:
            self.cell.shapes(self.index[layer]).insert(shape)
        return shape

    def centred(self, layer, x, y, width, height):
        x, y = snap(x), snap(y)
        return self.rect(layer, box(x - width / 2, y - height / 2, x + width / 2, y + height / 2))

    def label(self, layer, text, x, y):
        x, y = snap(x), snap(y)
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(text, db.DTrans(x, y)))
        self.cell.shapes(self.layout.layer(*PINS[layer])).insert(box(x - 0.07, y - 0.07, x + 0.07, y + 0.07))

    def via1(self, x, y):
        self.centred("via1", x, y, VIA1, VIA1)
        self.centred("met1", x, y, *VIA_PAD)

    # Centred row of cuts along a line
    def cuts(self, layer, size, x0, y0, x1, y1, pitch=0.5):
        length = abs(x1 - x0) + abs(y1 - y0)
        count = max(1, int((length - size) // pitch) + 1)
        start = (length - (count - 1) * pitch) / 2
        for k in range(count):
            t = start + k * pitch
            if x0 == x1:
                self.centred(layer, x0, min(y0, y1) + t, size, size)
            else:
                self.centred(layer, min(x0, x1) + t, y0, size, size)

    # Tap with li and licon, and met1 with mcon where metal is set
    def tap(self, shape, kind, metal=False):
        self.rect("tap", shape)
        self.rect("li", shape)
        self.rect("psdm" if kind == "p" else "nsdm", shape.enlarged(IMPLANT, IMPLANT))
        layers = [("licon", LICON)] + ([("mcon", MCON)] if metal else [])
        if metal:
            self.rect("met1", shape)
        centre = shape.center()
        for layer, size in layers:
            if shape.width() >= shape.height():
                self.cuts(layer, size, shape.left + 0.35, centre.y, shape.right - 0.35, centre.y)
            else:
                self.cuts(layer, size, centre.x, shape.bottom + 0.35, centre.x, shape.top - 0.35)

    # Closed tap ring around inner
    def ring(self, inner, kind):
        outer = inner.enlarged(TAP_W, TAP_W)
        sides = {
            "bottom": box(outer.left, outer.bottom, outer.right, inner.bottom),
            "top": box(outer.left, inner.top, outer.right, outer.top),
            "left": box(outer.left, inner.bottom, inner.left, inner.top),
            "right": box(inner.right, inner.bottom, outer.right, inner.top),
        }
        for side in sides.values():
            self.tap(side, kind, metal=True)
        return outer, sides


# Device cell drawn by the generator
class Unit:
    def __init__(self, layout, name):
        path = DEVICES / f"{name}.gds"
        if not path.is_file():
            raise SystemExit(f"{path} missing, run layout/geometry_devices.tcl in Magic first")
        layout.read(str(path))
        self.cell = layout.cell(name)
        if self.cell is None:
            raise SystemExit(f"{path} holds no cell {name}")

        def boxes(layer):
            index = layout.find_layer(*LAYERS[layer])
            if index is None:
                return []
            region = db.Region(self.cell.begin_shapes_rec(index)).merged()
            return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]

        diffs = boxes("diff")
        if len(diffs) != 1:
            raise SystemExit(f"{name}: expected one diffusion, found {len(diffs)}")
        self.diff = diff = diffs[0]
        metal = boxes("met1")
        self.stripes = sorted((shape for shape in metal if shape.bottom < diff.top and shape.top > diff.bottom),
                              key=lambda shape: shape.center().x)
        self.pads = sorted((shape for shape in metal if shape.bottom >= diff.top), key=lambda shape: shape.center().x)
        self.implants = {layer: boxes(layer) for layer in ("nsdm", "psdm", "lvtn")}

        # Leave the n-well out of the extent, because the block draws its own
        well = layout.find_layer(*LAYERS["nwell"])
        self.bbox = union(self.cell.dbbox(index) for index in layout.layer_indexes() if index != well)


# One device of the test cell, placed as one or nf instances
class Device:
    def __init__(self, name, candidate, unit):
        self.name, self.candidate, self.unit = name, candidate, unit
        extension = candidate.extension
        copies = candidate.nf if candidate.drains == "split" else 1
        step = unit.diff.width() + 2 * extension + FINGER_GAP

        # Place the instances with the left extended diffusion edge at x = 0
        self.offsets = [snap(extension - unit.diff.left + k * step) for k in range(copies)]
        self.diffs = [unit.diff.moved(db.DVector(x, 0)) for x in self.offsets]
        self.extended = [box(diff.left - extension, diff.bottom, diff.right + extension, diff.top)
                         for diff in self.diffs]
        self.implant = "nsdm" if candidate.device.startswith("nfet") else "psdm"
        parts = [unit.bbox.moved(db.DVector(x, 0)) for x in self.offsets]
        parts += [diff.enlarged(IMPLANT, IMPLANT) for diff in self.extended]
        self.footprint = union(parts)
        self.origin = db.DVector(0, 0)

    def place(self, x, y):
        self.origin = db.DVector(snap(x - self.footprint.left), snap(y))

    def moved(self, shape):
        return shape.moved(self.origin)

    @property
    def extent(self):
        return self.moved(self.footprint)

    def draw(self, top, drawing):
        unit, extension = self.unit, self.candidate.extension
        for x in self.offsets:
            shift = self.origin + db.DVector(x, 0)
            top.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans(shift)))

        # Paint the extension at both ends of every diffusion
        for diff in self.diffs:
            diff = self.moved(diff)
            drawing.rect("diff", box(diff.left - extension, diff.bottom, diff.left, diff.top))
            drawing.rect("diff", box(diff.right, diff.bottom, diff.right + extension, diff.top))

        # Give every stripe the role of its diffusion in the generator's order
        stripes = [self.moved(s.moved(db.DVector(x, 0))) for x in self.offsets for s in unit.stripes]
        roles = regions(self.candidate)
        if len(stripes) != len(roles):
            raise SystemExit(f"{self.name}: {len(stripes)} source/drain stripes for {len(roles)} diffusions")
        diff = self.moved(self.diffs[0])
        middle = diff.center().y
        ys = {"d": snap(middle + TRACK_OFFSET), "s": snap(middle - TRACK_OFFSET)}
        reach = {"d": [], "s": []}
        for stripe, role in zip(stripes, roles):
            x = stripe.center().x
            drawing.via1(x, ys[role])
            reach[role].append(x)

        # Join drains and sources on met2 tracks
        for role, port in (("d", "D"), ("s", "S")):
            left, right = min(reach[role]) - TRACK_END, max(reach[role]) + TRACK_END
            y = ys[role]
            drawing.rect("met2", box(left, y - TRACK_H / 2, right, y + TRACK_H / 2))
            drawing.label("met2", f"{port}_{self.name}", (left + right) / 2, y)

        # Join the gate pads with a met1 bar
        pads = [self.moved(p.moved(db.DVector(x, 0))) for x in self.offsets for p in unit.pads]
        if len(pads) != self.candidate.nf:
            raise SystemExit(f"{self.name}: {len(pads)} gate pads for {self.candidate.nf} fingers")
        bar = drawing.rect("met1", box(pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top))
        drawing.label("met1", f"G_{self.name}", bar.center().x, bar.center().y)


# Fill rows in test cell order
def pack(items):
    rows, row, width = [], [], 0.0
    for item in items:
        size = item.footprint.width()
        if row and width + DEVICE_GAP + size > ROW_LIMIT:
            rows.append(row)
            row, width = [], 0.0
        width += (DEVICE_GAP if row else 0.0) + size
        row.append(item)
    if row:
        rows.append(row)
    return rows


# One block of rows in a tap ring, with a tap strip between rows
# Rows are stacked upwards from y0 and the result is the ring's outer box.
def block(top, drawing, items, kind, x0, y0):
    rows = pack(items)
    y = y0 + TAP_W + RING_CLEAR
    strips = []
    for number, row in enumerate(rows):
        if number:
            strips.append(y + RING_CLEAR)
            y += 2 * RING_CLEAR + TAP_W
        base = y - min(item.footprint.bottom for item in row)
        x = x0 + TAP_W + RING_CLEAR
        for item in row:
            item.place(x, base)
            x = item.extent.right + DEVICE_GAP
        y = max(item.extent.top for item in row)

        # Draw the implants of the whole row, because those of its devices would sit too close together
        extended = [item.moved(diff) for item in row for diff in item.extended]
        implant = row[0].implant
        drawing.rect(implant, union([diff.enlarged(IMPLANT, IMPLANT) for diff in extended]
                              + [item.moved(shape.moved(db.DVector(x, 0)))
                                 for item in row for x in item.offsets for shape in item.unit.implants[implant]]))
        drawing.rect("lvtn", union([item.moved(shape.moved(db.DVector(x, 0)))
                              for item in row for x in item.offsets for shape in item.unit.implants["lvtn"]]))
        for item in row:
            item.draw(top, drawing)
        print(f"{kind} row {number}: {' '.join(item.name for item in row)}")

    content = union([item.extent for row in rows for item in row])
    inner = box(x0 + TAP_W, y0 + TAP_W, content.right + RING_CLEAR, y + RING_CLEAR)
    outer, sides = drawing.ring(inner, kind)
    for strip in strips:
        drawing.tap(box(inner.left, strip, inner.right, strip + TAP_W), kind)
    return outer, sides


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("fukrel_geometry")
    drawing = Drawing(layout, top)

    # Read the drawn devices
    items = []
    for name, candidate in devices():
        unit = Unit(layout, f"fukrel_geo_{name.lower()}")
        items.append(Device(name, candidate, unit))
    nfets = [item for item in items if item.candidate.device.startswith("nfet")]
    pfets = [item for item in items if item.candidate.device.startswith("pfet")]
    if len(nfets) + len(pfets) != len(items):
        raise SystemExit("fukrel/testcell.py lists a device that is neither an nfet nor a pfet")

    # Draw the NMOS block in the substrate ring (VSS)
    outer, sides = block(top, drawing, nfets, "p", 0.0, 0.0)
    drawing.label("met1", "VSS", sides["bottom"].center().x, sides["bottom"].center().y)

    # Draw the PMOS block above it in one n-well (VNW)
    well_bottom = outer.top + IMPLANT + BLOCK_GAP
    outer, sides = block(top, drawing, pfets, "n", 0.0, well_bottom + NWELL_TAP)
    drawing.rect("nwell", outer.enlarged(NWELL_TAP, NWELL_TAP))
    drawing.label("met1", "VNW", sides["top"].center().x, sides["top"].center().y)

    # Flatten the devices into the top cell
    # Magic's hierarchical extraction splits a diffusion that is painted partly in
    # a device cell and partly in the top cell, which gives wrong AD to PS, so the
    # written cell holds no subcell.
    top.flatten(True)

    # Write and report
    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))
    size = top.dbbox()
    print(f"wrote {OUT.relative_to(ROOT)}: {len(items)} devices, "
          f"{size.width():.2f} x {size.height():.2f} um = {size.width() * size.height():.0f} um2")


if __name__ == "__main__":
    main()
