# Placement, wiring, rings and labels of the core's cells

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
TP = 0.5            # pitch of met2 tracks (0.32 wide, 0.18 apart)
SD_PITCH = 0.6      # pitch of source/drain tracks over an upright row's diffusion
STUB_W = 0.26       # met1 stub from a terminal to its track
VIA1 = 0.15
VIA2 = 0.2
MCON = 0.17
LICON = 0.17
TAP_W = 0.41        # licon 0.17 plus 2 x 0.12 (licon.7)
IMPLANT = 0.125     # psdm/nsdm enclosure of tap or diff
SPINE_W = 0.4       # met3 spine width (via2 enclosure 0.065 and more)
STACK_PAD = 0.4     # met2 pad under a via2 that sits on a via1

# Spacings in um
RING_CLEAR = 0.35   # free space between a ring or tap strip and what it encloses
ROW_GAP = 0.45      # between the outlines of two rows, over the lvtn spacing of 0.38
LATCHUP = 13.5      # largest distance of a diffusion from a tap (LU.2 and LU.3 allow 15)


def snap(v):
    return round(v / GRID) * GRID


def dbu(v):
    return int(round(snap(v) * 1000))


# Round up to step
def up(v, step=0.01):
    return round(-(-round(v / step, 6) // 1) * step, 3)


# Rectangle in um
class Box:
    def __init__(self, left, bottom, right, top):
        self.left, self.bottom, self.right, self.top = (min(left, right), min(bottom, top), max(left, right),
                                                        max(bottom, top))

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

    def grown(self, d, dy=None):
        dy = d if dy is None else dy
        return Box(self.left - d, self.bottom - dy, self.right + d, self.top + dy)

    def union(self, other):
        if other is None:
            return self
        return Box(min(self.left, other.left), min(self.bottom, other.bottom), max(self.right, other.right),
                   max(self.top, other.top))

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
        index = self.layout.layer(*LABELS[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))
        index = self.layout.layer(*PINS[layer])
        self.cell.shapes(index).insert(db.Box(dbu(x) - 70, dbu(y) - 70, dbu(x) + 70, dbu(y) + 70))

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

    # Via2 on a track end under a spine
    def via2(self, x, y):
        self.centred("via2", x, y, VIA2, VIA2)

    # Via1 and via2 stacked on a met1 shape
    def stack(self, x, y):
        self.centred("via1", x, y, VIA1, VIA1)
        self.centred("met1", x, y, 0.32, 0.32)
        self.centred("met2", x, y, STACK_PAD, STACK_PAD)
        self.centred("via2", x, y, VIA2, VIA2)

    # Horizontal met2 track
    def track(self, y, x0, x1):
        return self.rect("met2", min(x0, x1), y - TRACK_W / 2, max(x0, x1), y + TRACK_W / 2)

    def vline(self, x, y0, y1, layer="met1", width=STUB_W):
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
    def ring(self, inner, kind):
        w = TAP_W
        outer = inner.grown(w)
        sides = {
            "bottom": Box(outer.left, outer.bottom, outer.right, inner.bottom),
            "top": Box(outer.left, inner.top, outer.right, outer.top),
            "left": Box(outer.left, outer.bottom, inner.left, outer.top),
            "right": Box(inner.right, outer.bottom, outer.right, outer.top),
        }
        for side in sides.values():
            for layer in ("tap", "li", "met1"):
                self.box(layer, side)
        implant = "psdm" if kind == "p" else "nsdm"
        ob, ib = outer.grown(IMPLANT), inner.grown(-IMPLANT)
        for b in (Box(ob.left, ob.bottom, ob.right, ib.bottom), Box(ob.left, ib.top, ob.right, ob.top),
                  Box(ob.left, ob.bottom, ib.left, ob.top), Box(ib.right, ob.bottom, ob.right, ob.top)):
            self.box(implant, b)
        centre = {"bottom": inner.bottom - w / 2, "top": inner.top + w / 2, "left": inner.left - w / 2,
                  "right": inner.right + w / 2}
        m = 0.35  # keep cuts off the corners
        for layer, size in (("licon", LICON), ("mcon", MCON)):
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

    # Tie a met2 track to a generated li ring
    def ring_tie(self, x, y):
        self.centred("li", x, y, 0.33, 0.33)
        self.mcon_pad(x, y)
        self.via1(x, y, None)


# Generated unit devices
class Unit:
    def __init__(self, layout, path, name):
        if not path.is_file():
            raise SystemExit(f"{path}: unit device missing, devices.tcl draws it")
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise SystemExit(f"{path}: not a readable GDS file ({str(error).splitlines()[0]})") from None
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
            self.stripes = sorted((b for b in metal if b.bottom < d.top and b.top > d.bottom and b.height > b.width),
                                  key=lambda b: b.cx)
            self.pads = sorted((b for b in metal if b.bottom >= d.top), key=lambda b: b.cx)
            self.pads_below = sorted((b for b in metal if b.top <= d.bottom), key=lambda b: b.cx)
        elif not diffs:  # resistor, terminals on the end pads
            self.diff, self.stripes, self.pads, self.pads_below = None, [], sorted(metal, key=lambda b: (b.cx, b.cy)), []
        else:
            raise SystemExit(f"{name}: expected one diffusion, found {len(diffs)}")
        self.implants = {layer: boxes(layer) for layer in ("nsdm", "psdm", "lvtn", "nwell", "hvi")}
        self.poly = boxes("poly")
        self.li = boxes("li")
        self.pitch, self.reaches = {}, {}

        # Find a generated li ring
        self.li_ring = None
        index = layout.find_layer(*LAYERS["li"])
        for poly in db.Region(self.cell.begin_shapes_rec(index)).merged().each():
            if poly.holes():
                hole = db.Polygon([pt for pt in poly.each_point_hole(0)]).bbox()
                self.li_ring = (Box.of(poly.bbox()), Box.of(hole))


# Unit placed, turned and mirrored
class Placed:
    def __init__(self, unit, x, y, rot=0, mirror=False, name="", nets=None):
        self.unit, self.name, self.nets = unit, name, nets
        self.trans = db.DCplxTrans(1.0, rot, mirror, x, y)
        self.bbox = unit.bbox.transformed(self.trans)
        self.diff = unit.diff.transformed(self.trans) if unit.diff else None
        self.stripes = [b.transformed(self.trans) for b in unit.stripes]
        self.pads = [b.transformed(self.trans) for b in unit.pads]
        self.pads_below = [b.transformed(self.trans) for b in unit.pads_below]
        self.metal = [b.transformed(self.trans) for b in unit.metal]
        self.implants = {k: [b.transformed(self.trans) for b in v] for k, v in unit.implants.items()}
        self.ring_x = None
        if unit.li_ring:
            # Ring side centre lines
            outer, hole = (b.transformed(self.trans) for b in unit.li_ring)
            self.ring_x = ((outer.left + hole.left) / 2, (outer.right + hole.right) / 2)

    def insert(self, cell):
        t = self.trans
        cell.insert(db.CellInstArray(self.unit.cell.cell_index(),
                                     db.ICplxTrans(1.0, t.angle, t.is_mirror(), dbu(t.disp.x), dbu(t.disp.y))))


# Met2 tracks of the whole cell
# Every horizontal met2 shape is entered here, so that two nets can never come
# closer than the track pitch.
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


# Vertical met3 spines, one column a net
# A track reaches the spine of its net with a via2 under the spine. The spine
# runs between the outermost vias.
class Spines:
    def __init__(self):
        self.x = {}       # net: column x
        self.ys = {}      # net: via2 ys

    def column(self, net, x):
        if net in self.x:
            raise SystemExit(f"spine {net} placed twice")
        self.x[net] = snap(x)
        self.ys[net] = []

    def reach(self, drawing, net, y):
        drawing.via2(self.x[net], y)
        self.ys[net].append(y)

    def draw(self, drawing):
        for net, x in self.x.items():
            ys = self.ys[net]
            if len(ys) < 2:
                raise SystemExit(f"spine {net} reaches fewer than two tracks, so it would be left open")
            drawing.vline(x, min(ys) - 0.2, max(ys) + 0.2, "met3", SPINE_W)


# Row of units
# An upright unit has its gate pad on top and its drain and source as vertical
# stripes (the drain on the left). A turned unit is rotated by 90 degrees, so the
# stripes become bars below (drain) and above (source) and the gate pad lies on
# the left. x0 is the left outline edge of the first unit and y the origin of
# every unit in the row.
class Row:
    def __init__(self, unit, kinds, nets, x0, y, pitch, turned=False):
        self.unit, self.kinds, self.y, self.pitch, self.turned = unit, kinds, y, pitch, turned
        rot = 90 if turned else 0
        probe = Placed(unit, 0, 0, rot)
        self.placed = [Placed(unit, x0 - probe.bbox.left + k * pitch, y, rot, name=kind, nets=nets[kind])
                       for k, kind in enumerate(kinds)]


# Pitch of a unit, worked out once for each orientation
def unit_pitch(unit, turned):
    if turned not in unit.pitch:
        unit.pitch[turned] = pitch_of(unit, turned)
    return unit.pitch[turned]


# Pitch of units side by side in a row
# Each layer keeps its spacing, and the via pads reach 0.015 past a stripe.
def pitch_of(unit, turned):
    probe = Placed(unit, 0, 0, 90 if turned else 0)

    def width(layer):
        found = union_all(b.transformed(probe.trans) for b in {"diff": [unit.diff], "poly": unit.poly,
                                                                 "met1": unit.metal, "li": unit.li}[layer])
        return found.width if found else 0.0

    return up(max(width("diff") + 0.27, width("poly") + 0.21, width("met1") + 0.03 + 0.14,
                  width("li") + 0.17) + 0.02)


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


class Untracked(SystemExit):
    """A turned row whose tracks do not fit between its bars."""


# Track plan of one row
# It maps each source or drain net, and each gate net as ("gate", net), to the y
# of its track about the row origin, and knows how far the row reaches below
# (low) and above (high) its origin with the tracks included.
class Plan:
    def __init__(self, row, dummies, rails):
        self.row, self.dummies, self.rails = row, dummies, rails
        self.ys = {}
        live = [p for p in row.placed if p.name not in dummies]
        self.sd_nets = list(dict.fromkeys(n for p in live for n in (p.nets[0], p.nets[2])))
        self.gate_nets = list(dict.fromkeys(p.nets[1] for p in live))
        for rail in rails:
            if any(p.name in dummies for p in row.placed) and rail not in self.sd_nets:
                self.sd_nets.append(rail)
        if row.turned:
            self.plan_turned()
        else:
            self.plan_upright()

    # Upright rows
    # Source and drain tracks go over the diffusion first and then into a channel
    # below the row, reached by stretching the stripes down. The first gate net
    # sits on the gate pads and every other one above them.
    def plan_upright(self):
        u = self.row.unit
        p = Placed(u, 0, 0)
        slots = []
        y = p.diff.top - 0.45
        while y >= p.diff.bottom + 0.3:
            slots.append(snap(y))
            y -= SD_PITCH
        y = p.diff.bottom - 0.4
        while len(slots) < len(self.sd_nets):
            slots.append(snap(y))
            y -= TP
        for net, y in zip(self.sd_nets, slots):
            self.ys[net] = y
        pad = p.pads[0]
        for k, net in enumerate(self.gate_nets):
            self.ys[("gate", net)] = snap(pad.cy + k * TP)
        ys = list(self.ys.values())
        self.low = min([y - TRACK_W / 2 for y in ys] + [p.bbox.bottom])
        self.high = max([y + TRACK_W / 2 for y in ys] + [p.bbox.top])

    # Turned rows
    # Every track runs over the units between the two bars, and the bars reach
    # their tracks with stubs. A stub must stop short of the opposite bar, so a
    # track next to a bar can only carry a net that no unit has on the other bar.
    # Gate tracks must also lie on the gate pad. A net that is both a gate and a
    # drain has one track.
    def plan_turned(self):
        u = self.row.unit
        p = Placed(u, 0, 0, 90)
        low_bar, high_bar = p.stripes[0], p.stripes[-1]
        gate = p.pads[0]
        first, last = low_bar.cy, high_bar.cy
        count = int((last - first) / TP + 1e-6) + 1
        span = (count - 1) * TP
        slots = [snap(first + (last - first - span) / 2 + k * TP) for k in range(count)]
        middle = (first + last) / 2

        # classify the slots and the nets
        def zone(y):
            if y < low_bar.top + 0.3:
                return "low"
            if y > high_bar.bottom - 0.3:
                return "high"
            return "inner"

        live = [q for q in self.row.placed if q.name not in self.dummies]
        on_low = {q.nets[0] for q in live}
        on_high = {q.nets[2] for q in live}

        def fits(net, y):
            if ("gate", net) in self.wanted and not gate.bottom + 0.17 <= y <= gate.top - 0.17:
                return False
            where = zone(y)
            return where == "inner" or (where == "low" and net not in on_high) or (where == "high" and net not in on_low)

        # hand out the slots, the most constrained nets first
        self.wanted = {("gate", net) for net in self.gate_nets}
        nets = self.gate_nets + [n for n in self.sd_nets if n not in self.gate_nets]
        nets.sort(key=lambda n: (n not in self.gate_nets, not (n in on_low and n in on_high)))
        free = list(slots)
        for net in nets:
            choices = [y for y in free if fits(net, y)]
            if not choices:
                raise Untracked(f"{u.name}: a turned row of l = {gate.height + 0.04:.2f} um has {len(slots)} "
                                f"tracks and cannot place {net} among {', '.join(nets)}")
            outer = [y for y in choices if zone(y) != "inner"]
            y = min(outer or choices, key=lambda y: (abs(y - middle), y))
            free.remove(y)
            if net in self.gate_nets:
                self.ys[("gate", net)] = y
            if net in self.sd_nets:
                self.ys[net] = y
        self.low, self.high = p.bbox.bottom, p.bbox.top


# Wire one planned row
# The vias are drawn here and the tracks are left to the caller, which knows
# where each one must reach. The result maps (net, y) to the xs of its vias.
def wire_row(d, plan):
    row = plan.row
    found = {}

    def via(key, x, pad="v"):
        net = key[1] if isinstance(key, tuple) else key
        y = snap(plan.ys[key] + row.y)
        d.via1(x, y, pad)
        found.setdefault((net, y), []).append(x)
        return y

    for p in row.placed:
        drain, gate, source = p.nets
        dummy = p.name in plan.dummies
        pad = p.pads[0]
        if row.turned:
            low, high = p.stripes[0], p.stripes[-1]
            if dummy:
                # join the gate pad and both bars, and tie them at the rail's track
                d.rect("met1", pad.left, low.bottom, low.left + 0.4, high.top)
                via(drain, pad.cx)
                continue
            for bar, net, x in ((low, drain, low.left + STUB_W / 2 + 0.1),
                                (high, source, high.right - STUB_W / 2 - 0.1)):
                y = snap(plan.ys[net] + row.y)
                d.vline(x, bar.cy, y + (0.16 if y > bar.cy else -0.16))
                via(net, x)
            via(("gate", gate), pad.cx)
        else:
            left, right = p.stripes[0], p.stripes[-1]
            if dummy:
                d.rect("met1", left.left, left.top - 0.3, right.right, pad.top)
            for stripe, net in ((left, drain), (right, source)):
                y = snap(plan.ys[net] + row.y)
                if y < stripe.bottom + 0.16:
                    d.rect("met1", stripe.left, y - 0.16, stripe.right, stripe.bottom + 0.1)
                via(net, stripe.cx)
            if dummy:
                continue
            y = snap(plan.ys[("gate", gate)] + row.y)
            if y > pad.cy + 0.01:
                d.rect("met1", pad.cx - STUB_W / 2, pad.bottom, pad.cx + STUB_W / 2, y + 0.16)
                via(("gate", gate), pad.cx, None)
            else:
                via(("gate", gate), pad.cx, "h")
    return found


# Stack items and tap strips bottom up
# A tap strip goes in before an item whenever the stretch between two taps would
# otherwise pass 2 x LATCHUP, so every diffusion stays within LATCHUP of a tap.
# Each item tells its reach (low, high) about its origin and is placed by place.
# An item whose strip_before is True or False forces or forbids the strip.
# bottom is the inner edge of the tap below. The result is the list of strip
# bottoms and the top of the last item.
def stack(items, bottom, place):
    strips = []
    tap = bottom - TAP_W / 2
    cursor = bottom + RING_CLEAR
    for index, item in enumerate(items):
        low, high = item.reach()
        if high - low + 2 * RING_CLEAR + TAP_W > 2 * LATCHUP:
            raise SystemExit(f"{item.title}: {high - low:.2f} um tall, too tall to stay within {LATCHUP} um of a tap")
        wanted = getattr(item, "strip_before", None)
        if wanted is None:
            wanted = cursor + high - low + RING_CLEAR + TAP_W / 2 - tap > 2 * LATCHUP
        if index and wanted:
            strip = snap(cursor - ROW_GAP + RING_CLEAR)
            strips.append(strip)
            tap = strip + TAP_W / 2
            cursor = strip + TAP_W + RING_CLEAR
        elif cursor + high - low + RING_CLEAR + TAP_W / 2 - tap > 2 * LATCHUP:
            raise SystemExit(f"{item.title}: would lie further than {LATCHUP} um from every tap")
        y = snap(cursor - low)
        place(item, y)
        cursor = y + high + ROW_GAP
    return strips, cursor - ROW_GAP
