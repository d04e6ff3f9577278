#!/usr/bin/env python3
# fukrel_core placement and wiring

import pathlib
import tomllib

import klayout.db as db

# Layers (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "hvi": (75, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}

GRID = 0.005

# Wiring rules in um, with margin
TRACK_W = 0.32      # met2 track width (via1 enclosure 0.085 across it)
LINE_W = 0.32       # met1 vertical line width
VIA1 = 0.15
MCON = 0.17
LICON = 0.17
TAP_W = 0.41        # licon 0.17 plus 2 x 0.12 (licon.7)
IMPLANT = 0.125     # psdm/nsdm enclosure of tap or diff
NWELL_TAP = 0.18    # nwell enclosure of n-tap
NWELL_PDIFF = 0.18  # nwell enclosure of p-diffusion


def snap(v):
    return round(v / GRID) * GRID


def dbu(v):
    return int(round(snap(v) * 1000))


# Rectangle in um
class Box:
    def __init__(self, left, bottom, right, top):
        self.left, self.bottom, self.right, self.top = (min(left, right), min(bottom, top), max(left, right), max(bottom, top))

    @classmethod
    def of(cls, kbox, scale=0.001):
        return cls(kbox.left * scale, kbox.bottom * scale, kbox.right * scale, kbox.top * scale)

    @property
    def cx(self):
        return (self.left + self.right) / 2

    @property
    def cy(self):
        return (self.bottom + self.top) / 2

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    def moved(self, dx, dy):
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def grown(self, d, dy=None):
        dy = d if dy is None else dy
        return Box(self.left - d, self.bottom - dy, self.right + d, self.top + dy)

    def union(self, other):
        if other is None:
            return self
        return Box(min(self.left, other.left), min(self.bottom, other.bottom), max(self.right, other.right), max(self.top, other.top))

    def transformed(self, trans):
        a = trans * db.DPoint(self.left, self.bottom)
        b = trans * db.DPoint(self.right, self.top)
        return Box(a.x, a.y, b.x, b.y)

    def __repr__(self):
        return f"Box({self.left:.3f}, {self.bottom:.3f}, {self.right:.3f}, {self.top:.3f})"


def union_all(boxes):
    out = None
    for one in boxes:
        out = one if out is None else out.union(one)
    return out


# Shapes, vias and rings of one cell
class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.index = {name: layout.layer(*ld) for name, ld in LAYERS.items()}

    def layer(self, name):
        return self.index[name]

    def rect(self, layer, left, bottom, right, top):
        box = db.Box(dbu(min(left, right)), dbu(min(bottom, top)), dbu(max(left, right)), dbu(max(bottom, top)))
        if box.width() > 0 and box.height() > 0:
            self.cell.shapes(self.index[layer]).insert(box)
        return Box(left, bottom, right, top)

    def box(self, layer, b):
        return self.rect(layer, b.left, b.bottom, b.right, b.top)

    def centred(self, layer, x, y, w, h):
        x, y = snap(x), snap(y)
        return self.rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def label(self, layer, text, x, y):
        li = self.layout.layer(*LABELS[layer])
        self.cell.shapes(li).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))
        pi = self.layout.layer(*PINS[layer])
        self.cell.shapes(pi).insert(db.Box(dbu(x) - 70, dbu(y) - 70, dbu(x) + 70, dbu(y) + 70))

    # Via1 with pads
    # The pad codes are 'v' (0.26 wide, 0.32 tall), 'h' (turned) and 's' (0.32 square).
    # No met2 pad is drawn by default because the via is expected on a 0.32 track.
    def via1(self, x, y, m1="v", m2=None):
        self.centred("via1", x, y, VIA1, VIA1)
        pads = {"v": (0.26, 0.32), "h": (0.32, 0.26), "s": (0.32, 0.32)}
        if m1:
            self.centred("met1", x, y, *pads[m1])
        if m2:
            self.centred("met2", x, y, *pads[m2])

    # Horizontal met2 track
    def track(self, y, x0, x1):
        return self.rect("met2", min(x0, x1), y - TRACK_W / 2, max(x0, x1), y + TRACK_W / 2)

    def vline(self, x, y0, y1, layer="met1", width=LINE_W):
        return self.rect(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))

    # Mcon with met1 pad
    # The li under it is not drawn here and must already exist.
    def mcon_pad(self, x, y):
        self.centred("mcon", x, y, MCON, MCON)
        self.centred("met1", x, y, 0.32, 0.32)

    # Centred row of cuts
    def cuts_along(self, layer, size, pitch, x0, y0, x1, y1):
        length = abs(x1 - x0) + abs(y1 - y0)
        count = max(1, int((length - size) // pitch) + 1)
        span = (count - 1) * pitch
        for k in range(count):
            t = (length - span) / 2 + k * pitch
            if x0 == x1:
                self.centred(layer, x0, min(y0, y1) + t, size, size)
            else:
                self.centred(layer, min(x0, x1) + t, y0, size, size)

    # Closed tap ring around inner
    def ring(self, inner, kind, metal=True, gaps=()):
        w = TAP_W
        outer = inner.grown(w)
        sides = {
            "bottom": Box(outer.left, outer.bottom, outer.right, inner.bottom),
            "top": Box(outer.left, inner.top, outer.right, outer.top),
            "left": Box(outer.left, outer.bottom, inner.left, outer.top),
            "right": Box(inner.right, outer.bottom, outer.right, outer.top),
        }
        for side in sides.values():
            self.box("tap", side)
            self.box("li", side)
            if metal:
                self.box("met1", side)
        implant = "psdm" if kind == "p" else "nsdm"
        ob, ib = outer.grown(IMPLANT), inner.grown(-IMPLANT)
        for b in (Box(ob.left, ob.bottom, ob.right, ib.bottom), Box(ob.left, ib.top, ob.right, ob.top),
                  Box(ob.left, ob.bottom, ib.left, ob.top), Box(ib.right, ob.bottom, ob.right, ob.top)):
            self.box(implant, b)
        centre = {"bottom": inner.bottom - w / 2, "top": inner.top + w / 2, "left": inner.left - w / 2, "right": inner.right + w / 2}
        m = 0.35  # keep cuts off the corners
        # licon and mcon rows
        for layer, size in (("licon", LICON),) + ((("mcon", MCON),) if metal else ()):
            self.cuts_along(layer, size, 0.5, outer.left + m, centre["bottom"], outer.right - m, centre["bottom"])
            self.cuts_along(layer, size, 0.5, outer.left + m, centre["top"], outer.right - m, centre["top"])
            self.cuts_along(layer, size, 0.5, centre["left"], inner.bottom + 0.2, centre["left"], inner.top - 0.2)
            self.cuts_along(layer, size, 0.5, centre["right"], inner.bottom + 0.2, centre["right"], inner.top - 0.2)
        return outer, centre

    # Straight tap strip
    # It has no metal of its own and must overlap a ring to be tied.
    def tap_strip(self, b, kind):
        self.box("tap", b)
        self.box("li", b)
        self.box("psdm" if kind == "p" else "nsdm", b.grown(IMPLANT))
        if b.width >= b.height:
            self.cuts_along("licon", LICON, 0.5, b.left + 0.3, b.cy, b.right - 0.3, b.cy)
        else:
            self.cuts_along("licon", LICON, 0.5, b.cx, b.bottom + 0.3, b.cx, b.top - 0.3)


# Generated unit devices
class Unit:
    def __init__(self, layout, path, name):
        layout.read(str(path))
        self.cell = layout.cell(name)
        if self.cell is None:
            raise SystemExit(f"{path} holds no cell {name}")
        self.name = name

        def boxes(layer):
            index = layout.find_layer(*LAYERS[layer])
            if index is None:
                return []
            region = db.Region(self.cell.begin_shapes_rec(index)).merged()
            return [Box.of(p.bbox()) for p in region.each()]

        self.bbox = Box.of(self.cell.bbox())
        diffs = boxes("diff")
        metal = boxes("met1")
        self.metal = metal
        if len(diffs) == 1:
            self.diff = d = diffs[0]
            self.stripes = sorted((b for b in metal if b.bottom < d.top and b.top > d.bottom and b.height > b.width), key=lambda b: b.cx)
            self.pads = sorted((b for b in metal if b.bottom >= d.top), key=lambda b: b.cx)
        elif not diffs:  # resistor, terminals on the end pads
            self.diff, self.stripes, self.pads = None, [], sorted(metal, key=lambda b: (b.cx, b.cy))
        else:
            raise SystemExit(f"{name}: expected one diffusion, found {len(diffs)}")
        self.implants = {layer: boxes(layer) for layer in ("nsdm", "psdm", "lvtn", "nwell", "hvi")}
        self.poly = boxes("poly")
        self.taps = boxes("tap")
        self.li = boxes("li")
        # Find a generated li ring
        self.li_ring = None
        index = layout.find_layer(*LAYERS["li"])
        for poly in db.Region(self.cell.begin_shapes_rec(index)).merged().each():
            if poly.holes():
                hole = db.Polygon([pt for pt in poly.each_point_hole(0)]).bbox()
                self.li_ring = (Box.of(poly.bbox()), Box.of(hole))


# Unit placed, turned and mirrored
class Placed:
    def __init__(self, unit, x, y, rot=0, mirror=False, name=""):
        self.unit, self.name = unit, name
        self.trans = db.DCplxTrans(1.0, rot, mirror, x, y)
        self.bbox = unit.bbox.transformed(self.trans)
        self.diff = unit.diff.transformed(self.trans) if unit.diff else None
        self.stripes = [b.transformed(self.trans) for b in unit.stripes]
        self.pads = [b.transformed(self.trans) for b in unit.pads]
        self.metal = [b.transformed(self.trans) for b in unit.metal]
        self.implants = {k: [b.transformed(self.trans) for b in v] for k, v in unit.implants.items()}
        self.li = [b.transformed(self.trans) for b in unit.li]
        self.taps = [b.transformed(self.trans) for b in unit.taps]
        if unit.li_ring:
            outer, hole = (b.transformed(self.trans) for b in unit.li_ring)
            # Ring side centre lines
            self.ring_x = ((outer.left + hole.left) / 2, (outer.right + hole.right) / 2)
        else:
            self.ring_x = None

    def insert(self, cell):
        t = self.trans
        cell.insert(db.CellInstArray(self.unit.cell.cell_index(), db.ICplxTrans(1.0, t.angle, t.is_mirror(), dbu(t.disp.x), dbu(t.disp.y))))


# Paths
HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
SIZING = ROOT / "sizing" / "fukrel_core.toml"
DEVICES = ROOT / "build" / "devices"
OUT = ROOT / "build" / "gds" / "fukrel_core.gds"

# Spacings
TP = 0.5          # pitch of met2 tracks (0.32 wide, 0.18 apart)
SD_PITCH = 0.6    # pitch of source/drain tracks over a row's diffusion
RING_CLEAR = 0.35  # free space between a ring and what it encloses
DIFF_SPACE = 0.27


# Round up to step
def up(v, step=0.01):
    return round(-(-round(v / step, 6) // 1) * step, 3)


# NMOS rows, top first
# MN1 is placed in the middle and MA in point-symmetric quads around it, which
# puts the centroid of each device at the centre of the array.
def matched_nmos(units, rows=3):
    n1, n2, na = units["mn1"], units["mn2"], units["ma"]
    total = n1 + n2 + na
    if total % rows or n1 != 1 or na % 4:
        raise SystemExit(f"NMOS array: {n1}+{n2}+{na} units do not make {rows} rows with MN1 at the centre and MA in quads")
    cols = total // rows
    grid = [["N2"] * cols for _ in range(rows)]
    rc, cc = rows // 2, cols // 2
    grid[rc][cc] = "N1"
    quads = []
    for dr in range(rc, 0, -1):        # outer rows first, then spread along the row
        for dc in range(cols // 3, cc + 1):
            quads.append((dr, dc))
    for dr, dc in quads[: na // 4]:
        for r, c in ((rc - dr, cc - dc), (rc - dr, cc + dc), (rc + dr, cc - dc), (rc + dr, cc + dc)):
            grid[r][c] = "MA"
    return grid


# PMOS 3x3 common centroid
def matched_pmos(units, rows=3):
    p1, p2, p3 = units["mp1"], units["mp2"], units["mp3"]
    if (p1, p2, p3) != (1, 4, 4) or rows != 3:
        raise SystemExit(f"PMOS array: the 3x3 common centroid needs mp1=1, mp2=4, mp3=4, not {p1}, {p2}, {p3}")
    return [["P2", "P3", "P2"], ["P3", "P1", "P3"], ["P2", "P3", "P2"]]


# MS1 between the MS2 units
def series_row(units):
    s1, s2 = units["mp1"], units["mp2"]
    return ["S2"] * (s2 // 2) + ["S1"] * s1 + ["S2"] * (s2 - s2 // 2)


# Nets of drain, gate and source
# The drain is the left stripe of a unit and the source the right one.
NETS = {
    "N1": ("xd", "NG", "VSS"), "N2": ("NG", "NG", "ns"), "MA": ("PG", "xd", "VSS"), "DN": ("VSS", "VSS", "VSS"),
    "P1": ("ps1", "PG", "VDD"), "P2": ("ps2", "PG", "VDD"), "P3": ("PG", "PG", "VDD"), "DP": ("VDD", "VDD", "VDD"),
    "S1": ("xd", "VSS", "ps1"), "S2": ("NG", "VSS", "ps2"), "DS": ("VDD", "VDD", "VDD"),
    "MC": ("VSS", "xd", "VSS"),
}
DUMMIES = {"DN", "DP", "DS"}


# Met2 tracks of one cell
class Tracks:
    def __init__(self):
        self.items = []   # (net, y, x0, x1)

    def clash(self, net, y, x0, x1):
        for other, oy, a, b in self.items:
            if other != net and abs(oy - y) < TP - 1e-6 and a < x1 + 0.2 and x0 < b + 0.2:
                return (other, oy, a, b)
        return None

    def add(self, drawing, net, y, x0, x1):
        x0, x1 = min(x0, x1), max(x0, x1)
        hit = self.clash(net, y, x0, x1)
        if hit:
            raise SystemExit(f"met2 track {net} at y={y:.3f} x {x0:.2f}..{x1:.2f} clashes with {hit}")
        self.items.append((net, y, x0, x1))
        drawing.track(y, x0, x1)

    # Nearest free track to want
    def free_y(self, net, want, x0, x1, lo, hi):
        best = None
        for k in range(0, 400):
            for y in (want + k * 0.05, want - k * 0.05):
                y = snap(y)
                if lo <= y <= hi and not self.clash(net, y, x0, x1):
                    return y
        return best


# Row of one unit kind
# The row is centred at y and x0 is the left diffusion edge of its first unit.
class Row:
    def __init__(self, unit, kinds, x0, y, pitch, rot=0):
        self.unit, self.kinds, self.y, self.pitch = unit, kinds, y, pitch
        self.placed = []
        for k, kind in enumerate(kinds):
            p = Placed(unit, 0, 0, rot)
            dx = x0 - p.diff.left + k * pitch
            self.placed.append(Placed(unit, dx, y, rot, name=kind))

    @property
    def bbox(self):
        return union_all(p.bbox for p in self.placed)


def draw_units(cell, rows):
    for row in rows:
        for p in row.placed:
            p.insert(cell)


# Draw one rectangle of each implant over a whole row, because the implants of
# the units would otherwise sit too close together.
def merge_implants(d, rows):
    for row in rows:
        for layer in ("nsdm", "psdm", "lvtn"):
            boxes = [b for p in row.placed for b in p.implants[layer]]
            if boxes:
                d.box(layer, union_all(boxes))


# Tracks and vias of one row
# A track runs from x_left to its last via, or to x_right for the nets in full,
# which meet the ring there. The x positions in extra are vias drawn elsewhere
# on the same tracks. The result maps each net, or ("gate", net), to its ys.
def wire_row(d, tracks, row, sd_nets, gate_nets, x_left, x_right, full=(), extra=None):
    u = row.unit
    ys = {}

    # Assign track positions
    sd_top = row.y + u.diff.top - 0.45
    for k, net in enumerate(sd_nets):
        y = snap(sd_top - k * SD_PITCH)
        if y < row.y + u.diff.bottom + 0.3:
            raise SystemExit(f"too many source/drain tracks over row at y={row.y}")
        ys.setdefault(net, []).append(y)
    pad = u.pads[0]
    for k, net in enumerate(gate_nets):
        ys.setdefault(("gate", net), []).append(snap(row.y + pad.cy + k * TP))
    reach = {key: [] for key in ys}
    for net, xs in (extra or {}).items():
        if net in reach:
            reach[net] += xs

    # Connect terminals
    for p in row.placed:
        drain, gate, source = NETS[p.name]
        if p.name in DUMMIES:  # bridge dummy gate to both stripes
            left, right = p.stripes[0], p.stripes[-1]
            d.rect("met1", left.left, left.top - 0.3, right.right, p.pads[0].top)
        for stripe, net in zip((p.stripes[0], p.stripes[-1]), (drain, source)):
            for y in ys.get(net, []):
                d.via1(stripe.cx, y, "v")
                reach[net].append(stripe.cx)
        if p.name in DUMMIES:
            continue
        g = p.pads[0]
        k = gate_nets.index(gate)
        y = ys[("gate", gate)][0]
        reach[("gate", gate)].append(g.cx)
        if k == 0:
            d.via1(g.cx, y, "h")
        else:
            d.rect("met1", g.cx - 0.13, g.bottom, g.cx + 0.13, y + 0.16)
            d.via1(g.cx, y, None)

    # Draw the tracks
    for key, values in ys.items():
        net = key[1] if isinstance(key, tuple) else key
        right = x_right if net in full else max(reach[key]) + 0.3
        for y in values:
            tracks.add(d, net, y, x_left, right)
    return ys


# Block in its own cell
class Block:
    def __init__(self, layout, name):
        self.cell = layout.create_cell(name)
        self.d = Drawing(layout, self.cell)
        self.tracks = Tracks()
        self.exits = []      # (net, y) of met2 tracks to the bus
        self.lines = []      # (net, x, y0, y1) of met1 lines


# NMOS array and capacitors
def nmos_block(layout, units, S):
    b = Block(layout, "nmos_block")
    d = b.d
    nu, mc = units["nunit"], units["mcunit"]
    grid = matched_nmos(S["units"])
    dummies = S["units"]["nmos_dummies"]
    if dummies != 2 * len(grid):
        raise SystemExit(f"nmos_dummies = {dummies}: the layout has one dummy at each end of each of {len(grid)} rows")
    kinds = [["DN"] + row + ["DN"] for row in grid]
    for r, row in enumerate(kinds):
        print(f"NMOS row {r}: {' '.join(row)}")
    pitch = up(nu.diff.width + DIFF_SPACE)
    gate_sets = [list(dict.fromkeys(NETS[k][1] for k in row if k not in DUMMIES)) for row in kinds]
    ntr = max(len(g) for g in gate_sets)
    stub_top = nu.pads[0].cy + (ntr - 1) * TP + 0.16
    row_pitch = up(stub_top - nu.diff.bottom + 0.25)

    # Capacitor row, turned 90 degrees
    mcs = S["compensation"]["devices"]
    mc_probe = Placed(mc, 0, 0, 90)
    mc_poly = union_all([b.transformed(mc_probe.trans) for b in mc.poly])
    mc_pitch = up(max(mc_probe.diff.width + DIFF_SPACE, mc_poly.width + 0.21 + 0.04))
    mc_y = 0.0
    nrows = len(kinds)
    mc_row = Row(mc, ["MC"] * mcs, 0.0, mc_y, mc_pitch, rot=90)

    # A p-tap strip is placed between the capacitors and the array to keep all
    # n-diffusion within the latch-up distance of a tap (LU.2).
    y_strip = mc_row.bbox.top + RING_CLEAR + TAP_W / 2
    y_bottom_row = y_strip + TAP_W / 2 + RING_CLEAR - nu.bbox.bottom
    rows = [Row(nu, kinds[r], 0.0, snap(y_bottom_row + (nrows - 1 - r) * row_pitch), pitch) for r in range(nrows)]
    # Centre capacitors under the array
    shift = (rows[0].bbox.cx - mc_row.bbox.cx)
    mc_row = Row(mc, ["MC"] * mcs, snap(shift + mc_row.placed[0].diff.left), mc_y, mc_pitch, rot=90)
    draw_units(b.cell, rows + [mc_row])
    merge_implants(d, rows + [mc_row])

    # p-tap ring and strip
    content = union_all([r.bbox for r in rows] + [mc_row.bbox])
    content = Box(content.left, content.bottom, content.right, max(content.top, rows[0].y + stub_top))
    inner = content.grown(RING_CLEAR)
    outer, centre = d.ring(inner, "p")
    d.tap_strip(Box(inner.left, y_strip - TAP_W / 2, inner.right, y_strip + TAP_W / 2), "p")
    x_left, x_right = outer.left, outer.right

    # Array rows
    for r, row in enumerate(rows):
        sd = list(dict.fromkeys([n for k in row.kinds if k not in DUMMIES for n in (NETS[k][0], NETS[k][2])] + ["VSS"]))
        sd.sort(key=lambda n: n == "VSS")
        ys = wire_row(d, b.tracks, row, sd, gate_sets[r], x_left, x_right, full=("VSS",))
        for key, values in ys.items():
            net = key[1] if isinstance(key, tuple) else key
            for y in values:
                if net == "VSS":
                    d.via1(centre["left"], y, "s")
                    d.via1(centre["right"], y, "s")
                else:
                    b.exits.append((net, y))

    # Wire capacitor gates to xd and stripes to VSS
    # The gate is the left pad of each turned unit.
    p0 = mc_row.placed[0]
    y_gate = snap(mc_row.y)
    for p in mc_row.placed:
        d.via1(p.pads[0].cx, y_gate, "v")
    b.tracks.add(d, "xd", y_gate, x_left, mc_row.placed[-1].pads[0].cx + 0.3)
    b.exits.append(("xd", y_gate))
    for stripe_index in (0, 1):
        y = snap(p0.stripes[stripe_index].cy)
        for p in mc_row.placed:
            s = p.stripes[stripe_index]
            for x in (s.left + 0.6, s.cx, s.right - 0.6):
                d.via1(x, y, "h")
        b.tracks.add(d, "VSS", y, centre["left"] - 0.2, centre["right"] + 0.2)
        d.via1(centre["left"], y, "s")
        d.via1(centre["right"], y, "s")
    b.ring_outer, b.ring_centre = outer, centre
    b.rows, b.mc_row = rows, mc_row
    return b


# PMOS array, series row and pull-ups
def nwell_block(layout, units, S):
    b = Block(layout, "pmos_block")
    d = b.d
    pu, su, mpu = units["punit"], units["sunit"], units["mpu"]
    grid = matched_pmos(S["units"])
    if S["units"]["pmos_dummies"] != 2 * len(grid):
        raise SystemExit("pmos_dummies: the layout has one dummy at each end of each row")
    if S["units"]["series_dummies"] != 2:
        raise SystemExit("series_dummies: the layout has one dummy at each end of the series row")
    kinds = [["DP"] + row + ["DP"] for row in grid]
    skinds = ["DS"] + series_row(S["units"]) + ["DS"]
    for r, row in enumerate(kinds):
        print(f"PMOS row {r}: {' '.join(row)}")
    print(f"series row: {' '.join(skinds)}")
    pitch = up(pu.diff.width + DIFF_SPACE)
    spitch = up(max(su.diff.width + DIFF_SPACE, su.stripes[-1].cx - su.stripes[0].cx + 0.26 + 0.2))
    row_pitch = up(max(pu.pads[0].top, su.pads[0].top) + 0.16 - min(pu.diff.bottom, su.diff.bottom) + 0.25)
    nrows = len(kinds)
    rows = [Row(pu, kinds[r], 0.0, snap((nrows - 1 - r) * row_pitch), pitch) for r in range(nrows)]

    # ps1 and ps2 lines, then series row
    gap_lines = ["ps1", "ps2"]
    x_lines = [snap(rows[0].placed[-1].stripes[-1].right + 0.14 + 0.16 + 0.2 + k * 0.6) for k in range(len(gap_lines))]
    x_series = x_lines[-1] + 0.16 + 0.14 + 0.2 - (su.stripes[0].left - su.diff.left)
    srow = Row(su, skinds, snap(x_series), rows[0].y, spitch)

    # Place the pull-ups right of rows 1 and 2
    # MPU2 is turned by 270 degrees rather than 90 so that its pads face out.
    m1p = Placed(mpu, 0, 0, 90)
    m2p = Placed(mpu, 0, 0, 270)
    y_mid = (rows[1].y + rows[-1].y) / 2
    x_m1 = x_lines[-1] + 0.16 + 0.3 - m1p.bbox.left
    mp1 = Placed(mpu, snap(x_m1), snap(y_mid), 90, name="MPU1")
    x_m2 = mp1.bbox.right + 0.4 - m2p.bbox.left
    mp2 = Placed(mpu, snap(x_m2), snap(y_mid), 270, name="MPU2")
    for p in (mp1, mp2):
        p.insert(b.cell)
    draw_units(b.cell, rows + [srow])
    merge_implants(d, rows + [srow])
    for p in (mp1, mp2):
        for layer in ("psdm", "lvtn"):
            for bx in p.implants[layer]:
                d.box(layer, bx)

    # n-tap ring
    content = union_all([r.bbox for r in rows] + [srow.bbox, mp1.bbox, mp2.bbox])
    content = Box(content.left, content.bottom, content.right, max(content.top, rows[0].y + pu.pads[0].top + 0.2))
    inner = content.grown(RING_CLEAR)
    outer, centre = d.ring(inner, "n")

    # An n-tap strip is placed between the array and the series row to keep all
    # p-diffusion within the latch-up distance of a tap (LU.3).
    x_strip = rows[0].placed[-1].diff.right + 0.4 + TAP_W / 2
    d.tap_strip(Box(x_strip - TAP_W / 2, inner.bottom, x_strip + TAP_W / 2, inner.top), "n")
    d.box("nwell", outer.grown(0.18 + 0.02))
    x_left = outer.left

    # Array rows
    # The top PMOS row (band 0) shares its source/drain tracks with the series row.
    sd0 = ["xd", "ps1", "PG", "ps2", "VDD", "NG"]
    top_nets = {}
    for r, row in enumerate(rows):
        if r == 0:
            sd = sd0
        else:
            sd = list(dict.fromkeys([n for k in row.kinds if k not in DUMMIES for n in (NETS[k][0], NETS[k][2])] + ["VDD"]))
        gates = ["PG"]
        extra = {net: [x] for net, x in zip(gap_lines, x_lines)}
        if r == 0:   # series row stripes
            for p in srow.placed:
                for stripe, net in zip((p.stripes[0], p.stripes[-1]), (NETS[p.name][0], NETS[p.name][2])):
                    extra.setdefault(net, []).append(stripe.cx)
        ys = wire_row(d, b.tracks, row, sd, gates, x_left, centre["right"] + 0.3, extra=extra)
        if r == 0:
            top_nets = ys
        for key, values in ys.items():
            net = key[1] if isinstance(key, tuple) else key
            for y in values:
                if net == "VDD":
                    d.via1(centre["left"], y, "s")
                elif net in gap_lines:
                    x = x_lines[gap_lines.index(net)]
                    d.via1(x, y, "s")
                    b.lines.append((net, x, y))
                else:
                    b.exits.append((net, y))

    # Wire the series row
    # Its sources and drains use the band 0 tracks. Its gates go to a VSS track in the
    # right part of the channel above band 0.
    for p in srow.placed:
        drain, _, source = NETS[p.name]
        if p.name in DUMMIES:
            left, right = p.stripes[0], p.stripes[-1]
            d.rect("met1", left.left, left.top - 0.3, right.right, p.pads[0].top)
        for stripe, net in zip((p.stripes[0], p.stripes[-1]), (drain, source)):
            for y in top_nets.get(net, []):
                d.via1(stripe.cx, y, "v")
    y_sg = snap(srow.y + su.pads[0].cy)
    first = next(p for p in srow.placed if p.name not in DUMMIES)
    for p in srow.placed:
        if p.name not in DUMMIES:
            d.via1(p.pads[0].cx, y_sg, "h")
    b.tracks.add(d, "VSS", y_sg, first.pads[0].cx - 0.3, outer.right + 0.6)
    b.vss_exits = [y_sg]
    b.tracks.add(d, "VDD", top_nets["VDD"][0], srow.placed[-1].stripes[-1].cx, centre["right"] + 0.3)
    d.via1(centre["right"], top_nets["VDD"][0], "s")

    # Draw ps1 and ps2
    for net, x in zip(gap_lines, x_lines):
        ys = [y for n, _, y in b.lines if n == net]
        d.vline(x, min(ys) - 0.16, max(ys) + 0.16)

    # Wire the pull-ups
    # Their tops are joined as net pu. The bottom of MPU1 goes to su, the bottom of
    # MPU2 to the VDD ring, and both gates to VSS.
    t1, t2 = max(mp1.stripes, key=lambda s: s.cy), max(mp2.stripes, key=lambda s: s.cy)
    d.rect("met1", t1.left, t1.bottom, t2.right, t1.top)
    b1, b2 = min(mp1.stripes, key=lambda s: s.cy), min(mp2.stripes, key=lambda s: s.cy)
    d.rect("met1", b2.cx - 0.13, outer.bottom + 0.1, b2.cx + 0.13, b2.top)
    y_su = snap(b1.cy)
    d.via1(b1.cx, y_su, "h")
    b.tracks.add(d, "su", y_su, b1.cx - 0.2, outer.right + 0.6)
    b.su_exit = y_su
    y_g = b.tracks.free_y("VSS", snap(y_mid), mp1.pads[0].cx - 0.3, outer.right + 0.6, b1.top + 1, t1.bottom - 1)
    for p in (mp1, mp2):
        d.via1(p.pads[0].cx, y_g, "v")
    b.tracks.add(d, "VSS", y_g, mp1.pads[0].cx - 0.2, outer.right + 0.6)
    b.vss_exits.append(y_g)
    b.ring_outer, b.ring_centre = outer, centre
    b.rows, b.srow, b.top_nets = rows, srow, top_nets
    return b


# MNC, MSU and resistor
# They are placed right of the n-well and above the NMOS ring, each in the ring
# of its generator. The result holds the met2 exits that must reach the bus.
def right_column(layout, top, d, tracks, units, S, nb, n_off, pb, p_off, x_bus):
    mnc, msu, res = units["mnc"], units["msu"], units["res"]
    ox, oy = p_off
    pr = pb.ring_outer.moved(ox, oy)
    nr = nb.ring_outer.moved(*n_off)
    nwell_right = pr.right + 0.2
    exits = {}

    # VSS line beside the n-well
    xv = snap(nwell_right + 0.45)
    vss_ys = [y + oy for y in pb.vss_exits]
    for y in vss_ys:
        tracks.add(d, "VSS", y, pr.right, xv + 0.25)
        d.via1(xv, y, "s")
    x_dev = xv + 0.16 + 0.3

    # Tie to a generated ring
    def ring_tie(x, y):
        d.centred("li", x, y, 0.33, 0.33)
        d.mcon_pad(x, y)
        d.via1(x, y, None)

    # Mirror MNC so that its gate pads face down
    # It must clear the NMOS ring while its drain stripes still cross the su track of MPU1.
    y_su = pb.su_exit + oy
    probe = Placed(mnc, 0, 0, 0, True)
    s_low, s_high = min(st.bottom for st in probe.stripes), max(st.top for st in probe.stripes)
    ym = snap(max(nr.top + 0.125 + 0.4 + mnc.bbox.top, y_su + 0.3 - s_high))
    m = Placed(mnc, snap(x_dev - mnc.bbox.left), ym, 0, True, name="MNC")
    m.insert(top)
    stripes = m.stripes
    if not ym + s_low + 0.3 <= y_su <= ym + s_high - 0.3:
        raise SystemExit("MNC: its drain stripes do not reach the su track")
    drains, sources = stripes[1::2], stripes[0::2]
    for st in drains:
        d.via1(st.cx, y_su, "v")
    tracks.add(d, "su", y_su, pr.right, drains[-1].cx + 0.25)
    y_ms = snap(y_su + 0.6 if y_su + 0.6 + 0.3 <= max(st.top for st in stripes) else y_su - 0.6)
    for st in sources:
        d.via1(st.cx, y_ms, "v")
    for x in m.ring_x:
        ring_tie(x, y_ms)
    tracks.add(d, "VSS", y_ms, xv - 0.2, m.ring_x[1] + 0.25)
    d.via1(xv, y_ms, "s")

    # Bar the MNC gate pads
    gate_pads = sorted([b for b in m.metal if b.top <= min(st.bottom for st in stripes)], key=lambda b: b.cx)
    bar = Box(gate_pads[0].left, gate_pads[0].bottom, gate_pads[-1].right, gate_pads[0].top)
    d.box("met1", bar)
    y_ng = snap(bar.cy)
    d.via1(gate_pads[0].cx, y_ng, "h")
    exits.setdefault("NG", []).append((y_ng, gate_pads[0].cx + 0.25))

    # MSU above the last MNC drain
    ys = snap(m.bbox.top + 0.6 + msu.bbox.top)
    xs = snap(drains[-1].cx)
    u = Placed(msu, xs, ys, 0, name="MSU")
    u.insert(top)
    # Join that drain to the lower MSU gate pad
    low_pad = min((b for b in u.metal if b.width > b.height and abs(b.cx - xs) < 0.05), key=lambda b: b.cy)
    d.rect("met1", xs - 0.13, drains[-1].top - 0.3, xs + 0.13, low_pad.top)
    left, right = u.stripes[0], u.stripes[-1]
    y_vdd, y_xd = snap(ys - 0.25), snap(ys + 0.25)
    d.via1(left.cx, y_vdd, "v")
    tracks.add(d, "VDD", y_vdd, pr.right - TAP_W / 2 - 0.2, left.cx + 0.2)
    d.via1(pr.right - TAP_W / 2, y_vdd, "s")
    d.via1(right.cx, y_xd, "v")
    exits.setdefault("xd", []).append((y_xd, right.cx + 0.2))
    lx, rx = u.ring_x
    y_us = snap(ys + 0.85)
    ring_tie(lx, y_us)
    tracks.add(d, "VSS", y_us, xv - 0.2, lx + 0.25)
    d.via1(xv, y_us, "s")

    # Resistor above MSU
    # R1 runs from ns to rm and R2 from rm to VSS. Both ends of each dummy go to VSS.
    yr = snap(u.bbox.top + 0.8 - res.bbox.bottom)
    xr = snap(x_dev - res.bbox.left)
    r = Placed(res, xr, yr, 0, name="R")
    r.insert(top)
    nseg = S["resistor"]["segments"] + S["resistor"]["dummies"]
    ends = sorted(r.metal, key=lambda b: b.cx)
    if len(ends) != 2 * nseg:
        raise SystemExit(f"resistor: {len(ends)} end pads for {nseg} segments")
    segs = [sorted(ends[2 * k: 2 * k + 2], key=lambda b: b.cy) for k in range(nseg)]   # bottom, top
    nd = S["resistor"]["dummies"] // 2
    live = segs[nd: nseg - nd]
    dummies = segs[:nd] + segs[nseg - nd:]
    if len(live) != 2:
        raise SystemExit("resistor: the layout chains two segments, R1 and R2")
    r1, r2 = live

    # Chain R1 and R2, tie the rest
    d.rect("met1", r1[0].left, r1[0].bottom, r2[0].right, r1[0].top)      # rm
    top_pad = r1[1]
    y_ns = snap(top_pad.bottom + 0.4)
    y_rv = snap(top_pad.top - 0.4)
    d.via1(r1[1].cx, y_ns, "v")
    exits.setdefault("ns", []).append((y_ns, r1[1].cx + 0.2))
    for pad in [r2[1]] + [s[1] for s in dummies]:
        d.via1(pad.cx, y_rv, "v")
    y_rb = snap(r1[0].cy)
    for pad in [s[0] for s in dummies]:
        d.via1(pad.cx, y_rb, "v")
    lx, rx = r.ring_x
    for y in (y_rv, y_rb):
        for x in (lx, rx):
            ring_tie(x, y)
        tracks.add(d, "VSS", y, xv - 0.2, rx + 0.25)
        d.via1(xv, y, "s")

    # VSS line down to the NMOS ring
    all_vss = vss_ys + [y_ms, y_us, y_rv, y_rb]
    d.vline(xv, nr.top - TAP_W, max(all_vss) + 0.16)
    return exits


def main():
    S = tomllib.loads(SIZING.read_text())

    # refuse an MA unit of its own, which this layout cannot draw yet
    if "ma_unit" in S and S["ma_unit"] != S["nmos_unit"]:
        raise SystemExit(f"{SIZING}: [ma_unit] differs from [nmos_unit], and MA is drawn from the pair's unit")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("fukrel_core")
    units = {n: Unit(layout, DEVICES / f"fukrel_{n}.gds", f"fukrel_{n}")
             for n in ("nunit", "punit", "sunit", "mcunit", "mpu", "mnc", "msu", "res")}
    nb = nmos_block(layout, units, S)
    pb = nwell_block(layout, units, S)

    # Bus lines, outermost first
    bus = ["ns", "xd", "NG", "PG"]
    x_bus = {net: 0.3 + k * 0.6 for k, net in enumerate(bus)}
    x0 = x_bus[bus[-1]] + 0.16 + 0.5
    # NMOS block below the n-well block
    nbox = Box.of(nb.cell.bbox())
    pbox = Box.of(pb.cell.bbox())
    n_off = (snap(x0 - nbox.left), snap(-nbox.bottom))
    p_off = (snap(x0 - pbox.left), snap(n_off[1] + nbox.top + 0.3 - pbox.bottom))
    for blk, off in ((nb, n_off), (pb, p_off)):
        top.insert(db.CellInstArray(blk.cell.cell_index(), db.Trans(int(round(off[0] * 1000)), int(round(off[1] * 1000)))))

    # Collect tracks in top coordinates
    d = Drawing(layout, top)
    tracks = Tracks()
    for blk, off in ((nb, n_off), (pb, p_off)):
        for net, y, a, b in blk.tracks.items:
            tracks.items.append((net, y + off[1], a + off[0], b + off[0]))
    exits = right_column(layout, top, d, tracks, units, S, nb, n_off, pb, p_off, x_bus)

    # Route exits to the bus
    ends = {net: [] for net in bus}
    for blk, off in ((nb, n_off), (pb, p_off)):
        left = Box.of(blk.cell.bbox()).left + off[0]
        for net, y in blk.exits:
            exits.setdefault(net, []).append((y + off[1], left + 0.5))
    for net, items in exits.items():
        for y, x_end in items:
            tracks.add(d, net, y, x_bus[net] - 0.2, x_end)
            d.via1(x_bus[net], y, "s")
            ends[net].append(y)
    for net, ys in ends.items():
        if ys:
            d.vline(x_bus[net], min(ys) - 0.16, max(ys) + 0.16)

    # Port labels
    d.label("met1", "PG", x_bus["PG"], max(ends["PG"]))
    d.label("met1", "NG", x_bus["NG"], max(ends["NG"]))
    nr = nb.ring_outer.moved(*n_off)
    d.label("met1", "VSS", nr.cx, nr.bottom + TAP_W / 2)
    pr = pb.ring_outer.moved(*p_off)
    d.label("met1", "VDD", pr.cx, pr.top - TAP_W / 2)

    # Flatten the blocks, keep the units
    for inst in list(top.each_inst()):
        if inst.cell.name in ("nmos_block", "pmos_block"):
            inst.flatten(1)
    for name in ("nmos_block", "pmos_block"):
        layout.delete_cell(layout.cell(name).cell_index())

    # Write and report
    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))
    bb = Box.of(top.bbox())
    print(f"wrote {OUT.relative_to(ROOT)}: {bb.width:.2f} x {bb.height:.2f} um = {bb.width * bb.height:.0f} um2")


if __name__ == "__main__":
    main()
