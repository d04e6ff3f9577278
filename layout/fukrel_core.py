#!/usr/bin/env python3
# fukrel_core placement and wiring

import argparse
import functools
import math
import pathlib
import sys
from dataclasses import dataclass

import klayout.db as db

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

from drawing import (IMPLANT, LATCHUP, RING_CLEAR, ROW_GAP, TAP_W, TP, Box, Drawing, Placed, Plan, Row,  # noqa: E402
                     Spines, Tracks, Unit, Untracked, draw_units, merge_implants, snap, stack, union_all,
                     unit_pitch, wire_row)
from placement import Refused, best_fill, common_centroid, fitting, read_sizing, smallest  # noqa: E402

SIZING = ROOT / "sizing" / "fukrel_iref.toml"
DEVICES = ROOT / "build" / "devices"
OUT = ROOT / "build" / "gds" / "fukrel_core.gds"

# Nets of drain, gate and source
NETS = {
    "N1": ("xd", "NG", "VSS"), "N2": ("NG", "NG", "ns"), "DN": ("VSS", "VSS", "VSS"),
    "MA": ("PG", "xd", "VSS"), "MC": ("VSS", "xd", "VSS"),
    "P1": ("ps1", "PG", "VDD"), "P2": ("ps2", "PG", "VDD"), "P3": ("PG", "PG", "VDD"), "DP": ("VDD", "VDD", "VDD"),
    "S1": ("xd", "VSS", "ps1"), "S2": ("NG", "VSS", "ps2"), "DS": ("VDD", "VDD", "VDD"),
    "U1": ("su", "VSS", "pu"), "U2": ("pu", "VSS", "VDD"),
}
DUMMIES = {"DN", "DP", "DS"}
NAMES = {"N1": "MN1", "N2": "MN2", "P1": "MP1", "P2": "MP2", "P3": "MP3", "S1": "MS1", "S2": "MS2"}

# Spine columns
# Tracks of the pair and MA rows reach the pair group from the left. The
# start-up devices reach the other group from the side that faces them, so the
# two groups must not interleave. The su spine comes last, next to the n-well,
# because the pull-up row reaches it from the other side.
PAIR_SPINES = ("ns_p", "xd_p", "NG_p", "PG")
OTHER_SPINES = ("ns_o", "NG_o", "xd_o", "su")
WELL_SPINES = ("ps1", "ps2", "VSS_n")
SPINE_PITCH = 0.9
CHANNEL_CLEAR = 0.6   # between a spine's half pitch and the parts beside the channel
JOINED = ("ns", "xd", "NG")
UNIT_CELLS = ("nunit", "maunit", "punit", "sunit", "mcunit", "mpu", "mnc", "msu", "res")
SIZED = {"nunit": "nmos_unit", "maunit": "ma_unit", "punit": "pmos_unit", "sunit": "series_unit",
         "mcunit": "compensation", "mpu": "startup_pullup", "mnc": "startup_cutoff", "msu": "startup"}
OTHER_GAP = 1.0     # around the start-up devices and resistor, for the thick-oxide MSU
BAND_GAP = 2.4      # between the NMOS ring and the blocks above, room for the joining tracks
WELL_MARGIN = 0.2   # n-well past the n-tap ring
WELL_SPACE = 1.0    # between a p-tap ring and the n-well
FIT_SPARE = 0.01    # kept free when a fit is planned, for the snapping of the real placement
WIDTH_STEP = 0.5    # step of the width search


# Common-centroid grid, kept because the width search sets out the same arrays often
@functools.cache
def grid_of(groups, rows, scale=(1.0, 1.0)):
    return common_centroid(list(groups), rows, scale)


def turned(device):
    return device.l > device.w


# Matched or plain rows of one unit, stacked as one item
# A tall array gets a tap strip between every two rows, so that its row pitch
# stays even and its centroids stay where the grid puts them. The reach of a
# row is kept by its kinds, because the width search plans the same rows often.
class Array:
    def __init__(self, title, unit, kinds, turn, rails, x_centre=None, x_left=None):
        self.title, self.unit, self.kinds, self.turn, self.rails = title, unit, kinds, turn, rails
        self.pitch = unit_pitch(unit, turn)
        self.x_centre, self.x_left, self.role = x_centre, x_left, None
        reach = [self.reach_of(row) for row in kinds]
        self.low = min(low for low, _ in reach)
        self.high = max(high for _, high in reach)
        self.rows, self.plans = [], []

    def reach_of(self, kinds):
        key = (self.turn, tuple(kinds), self.rails)
        if key not in self.unit.reaches:
            plan = Plan(Row(self.unit, kinds, NETS, 0.0, 0.0, self.pitch, self.turn), DUMMIES, self.rails)
            self.unit.reaches[key] = (plan.low, plan.high)
        return self.unit.reaches[key]

    @property
    def width(self):
        return max(len(row) for row in self.kinds) * self.pitch

    def row_x0(self, length):
        if self.x_left is not None:
            return self.x_left
        return self.x_centre - length * self.pitch / 2

    # Items for the stacker, one for the array or one a row
    def items(self):
        span = len(self.kinds) * (self.high - self.low) + (len(self.kinds) - 1) * ROW_GAP
        if span + 2 * RING_CLEAR + TAP_W <= 2 * LATCHUP:
            return [Whole(self)]
        return [OneRow(self, index) for index in range(len(self.kinds))]

    def place_row(self, index, y):
        row = Row(self.unit, self.kinds[index], NETS, self.row_x0(len(self.kinds[index])), y, self.pitch, self.turn)
        self.plans.append(Plan(row, DUMMIES, self.rails))
        self.rows.append(row)

    def print_rows(self):
        for index in reversed(range(len(self.kinds))):
            print(f"{self.title} row {index}: {' '.join(self.kinds[index])}")


class Whole:
    def __init__(self, array):
        self.array, self.title = array, array.title

    def reach(self):
        a = self.array
        return a.low, a.high + (len(a.kinds) - 1) * (a.high - a.low + ROW_GAP)

    def place(self, y):
        a = self.array
        for index in range(len(a.kinds)):
            a.place_row(index, snap(y + index * (a.high - a.low + ROW_GAP)))


class OneRow:
    def __init__(self, array, index):
        self.array, self.index = array, index
        self.title = f"{array.title} row {index}"
        self.strip_before = True if index else None

    def reach(self):
        return self.array.low, self.array.high

    def place(self, y):
        self.array.place_row(self.index, y)


def items_of(arrays):
    return [item for array in arrays for item in array.items()]


def place_item(item, y):
    item.place(y)


def skip_item(item, y):
    pass


# Top of a stack that is only planned
def planned_top(items, bottom):
    for item in items:
        low, high = item.reach()
        if high - low + 2 * RING_CLEAR + TAP_W > 2 * LATCHUP:
            return math.inf
    return stack(items, bottom, skip_item)[1]


# Unit and row pitch of an array, taken from one row that holds every kind
def pitches(unit, turn, kinds, rails):
    probe = Array("probe", unit, [kinds], turn, rails)
    return probe.pitch, probe.high - probe.low + ROW_GAP


# Capacitor rows of at most per_row, of lengths that differ by one at most
def capacitor_rows(unit, count, turn, per_row, title, role):
    rows = math.ceil(count / per_row)
    lengths = [count // rows + (1 if k < count % rows else 0) for k in range(rows)]
    arrays = [Array(f"{title} {k}", unit, [["MC"] * length], turn, ("VSS",)) for k, length in enumerate(lengths)]
    for a in arrays:
        a.role = role
    return arrays


# Capacitors that fit a free space
# The space is width wide and runs from the tap edge bottom to the content top
# limit, above the head items. Of the two orientations, the one that holds the
# most capacitors wins, or the one that stacks lower with as many. A turned
# capacitor whose tracks do not fit between its bars stays upright.
def fill(unit, count, width, bottom, limit, title, role, head=()):
    options = []
    for turn in (True, False):
        per_row = fitting(width, unit_pitch(unit, turn))
        if count < 1 or per_row < 1:
            continue
        chosen, rows = None, 1
        try:
            while True:
                option = capacitor_rows(unit, min(count, rows * per_row), turn, per_row, title, role)
                top = planned_top(items_of(list(head) + option), bottom)
                if top > limit - FIT_SPARE:
                    break
                chosen = (count_of(option), top, option)
                if chosen[0] == count:
                    break
                rows += 1
        except Untracked:
            continue
        if chosen:
            options.append(chosen)
    best = best_fill(options)
    return best[2] if best else []


# Capacitor rows across the full width, in the orientation that stacks lower
def full_rows(unit, count, width, bottom):
    options = []
    for turn in (True, False):
        per_row = fitting(width, unit_pitch(unit, turn))
        if per_row < 1:
            continue
        try:
            option = capacitor_rows(unit, count, turn, per_row, "MC", "full")
        except Untracked:
            continue
        options.append((count, planned_top(items_of(option), bottom), option))
    best = best_fill(options)
    if best is None:
        raise Unfit(f"no capacitor fits the width of {width:.2f} um")
    return best[2]


def count_of(arrays):
    return sum(len(a.kinds[0]) for a in arrays)


# Centroid of each group from the centre of its array
def report_centroids(array, groups):
    live = [p for row in array.rows for p in row.placed if p.name not in DUMMIES]
    centre = union_all(p.diff for p in live)
    for kind in groups:
        found = [p.diff for p in live if p.name == kind]
        dx = round(sum(b.cx for b in found) / len(found) - centre.cx, 3) + 0.0
        dy = round(sum(b.cy for b in found) / len(found) - centre.cy, 3) + 0.0
        units = "1 unit" if len(found) == 1 else f"{len(found)} units"
        print(f"centroid {NAMES.get(kind, kind)}: {dx:+.3f} um in x, {dy:+.3f} um in y from the "
              f"{array.title} centre ({units})")


# Track ends for one row
# Each track runs over its vias and on to the spine of its net, or to the ring
# sides for a rail. A net with neither stays between its own vias.
def draw_tracks(d, tracks, spines, found, spine_of, rail_to):
    for (net, y), xs in found.items():
        reach = list(xs)
        spine = spine_of.get(net)
        if spine:
            reach.append(spines.x[spine])
        for x in rail_to.get(net, ()):
            reach.append(x)
        if len(reach) < 2 and not spine:
            raise SystemExit(f"track {net} at y={y:.3f} joins a single via")
        tracks.add(d, net, y, min(reach) - 0.2, max(reach) + 0.2)
        if spine:
            spines.reach(d, spine, y)
        for x in rail_to.get(net, ()):
            d.via1(x, y, "s")


def wire_array(d, tracks, spines, array, spine_of, rail_to):
    for plan in array.plans:
        draw_tracks(d, tracks, spines, wire_row(d, plan), spine_of, rail_to)


# Start-up devices and resistor
# They stand in one column, each in the ring of its generator, MNC at the
# bottom, MSU above it and the resistor on top. Their spines lie on one side of
# the column, and their VSS tracks end on a ring side.
class Others:
    def __init__(self, units, sizing):
        self.mnc, self.msu, self.res = units["mnc"], units["msu"], units["res"]
        self.sizing = sizing
        self.width = max(u.bbox.width for u in (self.mnc, self.msu, self.res))
        self.height = sum(u.bbox.height for u in (self.mnc, self.msu, self.res)) + 2 * OTHER_GAP

    def place(self, x_left, y_bottom):
        self.parts = {}
        y = y_bottom
        for name, unit in (("MNC", self.mnc), ("MSU", self.msu), ("R", self.res)):
            self.parts[name] = Placed(unit, snap(x_left - unit.bbox.left), snap(y - unit.bbox.bottom), name=name)
            y += unit.bbox.height + OTHER_GAP
        self.bbox = union_all(p.bbox for p in self.parts.values())

    def insert(self, cell):
        for p in self.parts.values():
            p.insert(cell)

    def wire(self, d, tracks, spines, spine_of, rail_to, spines_right):
        found = {}

        def via(net, x, y, pad="v"):
            d.via1(x, y, pad)
            found.setdefault((net, snap(y)), []).append(x)

        def tie(x, y):
            d.ring_tie(x, y)
            found.setdefault(("VSS", snap(y)), []).append(x)

        # Wire MNC, drains inside
        m = self.parts["MNC"]
        stripes = m.stripes
        if len(stripes) < 3:
            raise SystemExit(f"MNC: {len(stripes)} stripes, the cut-off needs two fingers or more")
        drains, sources = stripes[1::2], stripes[0::2]
        top = min(s.top for s in stripes)
        bottom = max(s.bottom for s in stripes)
        y_su, y_vss = snap(top - 0.45), snap(top - 0.45 - 0.6)
        if y_vss < bottom + 0.3:
            raise SystemExit("MNC: its fingers are too short for two tracks")
        for s in drains:
            via("su", s.cx, y_su)
        for s in sources:
            via("VSS", s.cx, y_vss)
        tie(m.ring_x[1], y_vss)
        y_ng = snap(m.pads[0].cy)
        for pad in m.pads:
            via("NG", pad.cx, y_ng, "h")

        # Wire MSU, drain left on VDD and source right on xd
        # With the spines on the right, the xd track passes the right side of the
        # ring, so the ring is tied one track higher.
        u = self.parts["MSU"]
        left, right = u.stripes[0], u.stripes[-1]
        y_vdd, y_xd = snap(left.cy - 0.25), snap(left.cy + 0.25)
        via("VDD", left.cx, y_vdd)
        via("xd", right.cx, y_xd)
        gate = u.pads_below[0]
        via("su", gate.cx, snap(gate.cy), "h")
        tie(u.ring_x[1], snap(y_xd + TP) if spines_right else y_xd)

        # Chain the resistor segments
        # The live segments are joined at alternate ends from ns down to VSS, so the
        # last one ends on VSS at its top for an even count and at its bottom for an
        # odd one. Both ends of every dummy go to VSS.
        r = self.parts["R"]
        count = self.sizing.counts["segments"]
        ends_each = self.sizing.counts["resistor_dummies"] // 2
        total = count + 2 * ends_each
        pads = sorted(r.metal, key=lambda b: b.cx)
        if len(pads) != 2 * total:
            raise SystemExit(f"resistor: {len(pads)} end pads for {total} segments")
        segments = [sorted(pads[2 * k: 2 * k + 2], key=lambda b: b.cy) for k in range(total)]
        live = segments[ends_each: total - ends_each]
        dummies = segments[:ends_each] + segments[total - ends_each:]
        for k in range(count - 1):
            end = 0 if k % 2 == 0 else 1
            a, b = live[k][end], live[k + 1][end]
            d.rect("met1", a.left, a.bottom, b.right, a.top)
        free_end = 0 if count % 2 else 1
        top_pad = live[0][1]
        y_ns = snap(top_pad.bottom + 0.4)
        y_top, y_bottom = snap(top_pad.top - 0.4), snap(live[0][0].bottom + 0.4)
        via("ns", top_pad.cx, y_ns)
        vss_pads = [(live[-1][free_end], y_top if free_end else y_bottom)]
        vss_pads += [(segment[1], y_top) for segment in dummies] + [(segment[0], y_bottom) for segment in dummies]
        for pad, y in vss_pads:
            via("VSS", pad.cx, y)
        for y in (y_top, y_bottom):
            for x in r.ring_x:
                tie(x, y)

        draw_tracks(d, tracks, spines, found, spine_of, rail_to)


def load_units(devices, sizing):
    layout = db.Layout()
    layout.dbu = 0.001
    units = {name: Unit(layout, devices / f"fukrel_{name}.gds", f"fukrel_{name}") for name in UNIT_CELLS}

    # check the units against the sizing
    # A unit drawn from another sizing would pass DRC and fail LVS much later.
    counts = sizing.counts
    for name, section in SIZED.items():
        device, unit = sizing.units[section], units[name]
        fingers = counts["cutoff_fingers"] if name == "mnc" else 1
        drawn = (len(unit.poly), round(unit.diff.height, 3), sorted({round(b.width, 3) for b in unit.poly}))
        wanted = (fingers, round(device.w / fingers, 3), [round(device.l, 3)])
        if drawn != wanted:
            raise SystemExit(f"{devices / f'fukrel_{name}.gds'} is drawn with {drawn[0]} finger(s) of w = "
                             f"{drawn[1]:g}, l = {', '.join(f'{v:g}' for v in drawn[2])}, and {sizing.path} "
                             f"[{section}] asks for {wanted[0]} of w = {wanted[1]:g}, l = {wanted[2][0]:g}; "
                             f"draw the units again with FUKREL_SIZING set to the sizing")
    stripes = len(units["res"].poly)
    if stripes != counts["segments"] + counts["resistor_dummies"]:
        raise SystemExit(f"{devices / 'fukrel_res.gds'} has {stripes} segments, and {sizing.path} [resistor] asks "
                         f"for {counts['segments']} and {counts['resistor_dummies']} dummies; draw the units again "
                         f"with FUKREL_SIZING set to the sizing")
    return layout, units


# Floorplan choices
# The start-up column stands either in the NMOS block right of the spine
# channel ("nmos") or in the side block left of the n-well ("side").
@dataclass(frozen=True)
class Form:
    startup: str
    ma_turned: bool
    width: float

    def __str__(self):
        where = "right of the spines" if self.startup == "nmos" else "left of the n-well"
        return f"start-up column {where}, MA {'turned' if self.ma_turned else 'upright'}, width {self.width:.2f} um"


class Unfit(Exception):
    """A form whose parts do not fit its width."""


# Arrays stacked in one column of a block
# bottom and limit are the tap edge below and the highest content top, both
# from the base of the block. The strips of the column run from left to right.
@dataclass
class Column:
    arrays: list
    bottom: float
    limit: float
    left: float
    right: float
    kind: str = "p"


# The core cell
# The NMOS block fills the bottom in one p-tap ring with full rows of
# capacitors, then a section of the pair column, the spine channel and either
# the start-up column or more capacitors. The n-well stands above it on the
# right, and a p-tap side block on its left takes the start-up column or
# capacitors. Capacitors go to the free spaces first and to full rows last.
class Core:
    def __init__(self, sizing, units, form):
        self.sizing, self.units, self.form, self.counts = sizing, units, form, sizing.counts
        counts = self.counts
        nunit, punit = units["nunit"], units["punit"]
        n_turn, p_turn = turned(sizing.units["nmos_unit"]), turned(sizing.units["pmos_unit"])

        # fill the matched arrays in common centroid
        # MN1 and MN2 share one array. MA gets a row of its own, because [ma_unit]
        # may differ from the pair's unit.
        grid = grid_of((("N1", counts["mn1"]), ("N2", counts["mn2"])), sizing.nmos_rows,
                       pitches(nunit, n_turn, ["DN", "N1", "N2"], ("VSS",)))
        self.pair = Array("NMOS pair", nunit, [["DN"] + row + ["DN"] for row in grid], n_turn, ("VSS",))
        self.ma = Array("MA", units["maunit"], [["MA"] * counts["ma"]], form.ma_turned, ("VSS",))
        grid = grid_of((("P1", counts["mp1"]), ("P2", counts["mp2"]), ("P3", counts["mp3"])), sizing.pmos_rows,
                       pitches(punit, p_turn, ["DP", "P1", "P2", "P3"], ("VDD",)))
        self.pmos = Array("PMOS", punit, [["DP"] + row + ["DP"] for row in grid], p_turn, ("VDD",))
        ends = ["DS"] * sizing.series_ends
        grid = grid_of((("S1", counts["mp1"]), ("S2", counts["mp2"])), 1)
        self.series = Array("series", units["sunit"], [ends + grid[0] + ends], False, ("VDD",))
        self.pullups = Array("pull-up", units["mpu"], [["U1", "U2"]], False, ("VDD",))
        self.pair.role = self.ma.role = "pair"
        self.pmos.role = self.series.role = self.pullups.role = "well"
        self.others = Others(units, sizing)
        self.mcunit = units["mcunit"]
        self.left_width = max(self.pair.width, self.ma.width)
        self.well_width = max(self.pmos.width, self.series.width, self.pullups.width)
        self.spines = Spines()
        self.strips = []

    # Set out the spine channel and the width of every block
    def plan_columns(self):
        form, spines = self.form, self.spines
        self.x_content = TAP_W + RING_CLEAR
        self.pair.x_centre = self.ma.x_centre = self.x_content + self.left_width / 2
        x_channel = snap(self.x_content + self.left_width + CHANNEL_CLEAR + SPINE_PITCH / 2)
        channel = PAIR_SPINES + (OTHER_SPINES + ("VDD",) if form.startup == "nmos" else ())
        for k, net in enumerate(channel):
            spines.column(net, x_channel + k * SPINE_PITCH)
        for k, net in enumerate(WELL_SPINES):
            spines.column(net, x_channel - (k + 1) * SPINE_PITCH)
        x_last = x_channel + (len(channel) - 1) * SPINE_PITCH
        self.x_after = snap(x_last + SPINE_PITCH / 2 + CHANNEL_CLEAR)
        self.n_in = (TAP_W, snap(form.width - TAP_W))
        if form.startup == "nmos":
            if self.x_after + self.others.width + OTHER_GAP > self.n_in[1]:
                raise Unfit("the start-up column does not fit right of the spines")
        elif x_last + 1.0 > self.n_in[1]:
            raise Unfit("the spine channel does not fit the NMOS block")

        # set out the n-well on the right
        # It reaches left over every spine that its rows use, so that no track of
        # the n-well crosses the side block.
        w_right = snap(form.width - WELL_MARGIN - TAP_W)
        reached = [spines.x[net] for net in PAIR_SPINES + WELL_SPINES]
        if form.startup == "nmos":
            reached += [spines.x["su"], spines.x["VDD"]]
        w_left = snap(min(w_right - self.well_width - 2 * RING_CLEAR, min(reached) - 1.0))
        if w_left < TAP_W:
            raise Unfit("the n-well does not fit the width")
        self.w_in = (w_left, w_right)
        self.pmos.x_centre = (w_left + w_right) / 2
        self.series.x_left = self.pullups.x_left = w_left + RING_CLEAR

        # set out the side block left of the n-well
        # With the start-up column in it, the other spines stand between the block
        # and the n-well.
        well_edge = w_left - TAP_W - WELL_MARGIN
        self.side_in = None
        if form.startup == "side":
            x_side = snap(well_edge - 2 * CHANNEL_CLEAR - len(OTHER_SPINES) * SPINE_PITCH - TAP_W)
            for k, net in enumerate(OTHER_SPINES):
                spines.column(net, x_side + TAP_W + CHANNEL_CLEAR + (k + 0.5) * SPINE_PITCH)
            if x_side - TAP_W < self.others.width + 2 * OTHER_GAP:
                raise Unfit("the start-up column does not fit left of the n-well")
            self.side_in = (TAP_W, x_side)
        else:
            x_side = snap(well_edge - WELL_SPACE - TAP_W)
            if x_side - TAP_W >= 2 * RING_CLEAR + unit_pitch(self.mcunit, True):
                self.side_in = (TAP_W, x_side)

    # Share the section of the NMOS block
    # Columns are planned from a base of 0. The result is the content top and
    # the columns.
    def plan_section(self, count):
        head = [self.ma, self.pair]
        top = planned_top(items_of(head), 0.0)
        left, right = self.n_in
        column_right = self.x_content + self.left_width + RING_CLEAR
        if self.form.startup == "nmos":
            self.others_at = (self.x_after, OTHER_GAP)
            limit = max(top, OTHER_GAP + self.others.height + OTHER_GAP - RING_CLEAR)
            arrays = fill(self.mcunit, count, self.left_width, 0.0, limit, "MC pair column", "column", head)
            for a in arrays:
                a.x_left = self.x_content
            return limit, [Column(head + arrays, 0.0, limit, left, column_right)]
        columns = [Column(head, 0.0, top, left, column_right)]
        arrays = fill(self.mcunit, count, right - RING_CLEAR - self.x_after, 0.0, top, "MC section", "section")
        for a in arrays:
            a.x_left = self.x_after
        if arrays:
            columns.append(Column(arrays, 0.0, top, self.x_after - RING_CLEAR, right))
        return top, columns

    # Share the blocks above the band
    def plan_upper(self, count):
        well = Column([self.pmos, self.series, self.pullups], 0.0, 0.0, *self.w_in, kind="n")
        limit = planned_top(items_of(well.arrays), 0.0)
        columns = [well]
        if self.form.startup == "side":
            left, right = self.side_in
            x_others = snap(right - OTHER_GAP - self.others.width)
            self.others_at = (x_others, OTHER_GAP)
            limit = max(limit, OTHER_GAP + self.others.height + OTHER_GAP - RING_CLEAR)
            x_left = left + RING_CLEAR
            arrays = fill(self.mcunit, count, x_others - OTHER_GAP - x_left, 0.0, limit, "MC side", "side")
            for a in arrays:
                a.x_left = x_left
            if arrays:
                columns.append(Column(arrays, 0.0, limit, left, x_others - OTHER_GAP + RING_CLEAR))
            above = snap(OTHER_GAP + self.others.height + OTHER_GAP - RING_CLEAR)
            arrays = fill(self.mcunit, count - count_of(arrays), right - RING_CLEAR - x_others, above, limit,
                          "MC above", "above")
            for a in arrays:
                a.x_left = x_others
            if arrays:
                columns.append(Column(arrays, above, limit, x_others - RING_CLEAR, right))
        elif self.side_in:
            left, right = self.side_in
            arrays = fill(self.mcunit, count, right - left - 2 * RING_CLEAR, 0.0, limit, "MC side", "side")
            for a in arrays:
                a.x_left = left + RING_CLEAR
            if arrays:
                columns.append(Column(arrays, 0.0, limit, left, right))
        well.limit = limit
        return limit, columns

    # Stack one column from a base
    # stack() takes the ring above as the next tap, so a column that stops short
    # of the ring gets a strip of its own on top.
    def stack_column(self, column, base, place):
        bottom, limit = base + column.bottom, base + column.limit
        strips, top = stack(items_of(column.arrays), bottom, place)
        if top > limit + 1e-6:
            raise SystemExit(f"{column.arrays[-1].title}: placed up to y={top:.3f}, above the planned {limit:.3f}")
        if limit > top + 2 * RING_CLEAR + TAP_W:
            strips.append(snap(top + RING_CLEAR))
        self.strips += [(Box(column.left, y, column.right, y + TAP_W), column.kind) for y in strips]

    # Place every part of the form
    # With place set to skip_item, only the outline is worked out.
    def place(self, place=place_item):
        count = self.counts["compensation"]
        self.plan_columns()

        # share the capacitors out, free spaces first
        section_top, section = self.plan_section(count)
        placed = count_of(self.capacitors(section))
        upper_top, upper = self.plan_upper(count - placed)
        placed += count_of(self.capacitors(upper))
        self.columns = section + upper

        # stack the full rows and the section of the NMOS block
        base = self.n_in[0]
        if placed < count:
            full = full_rows(self.mcunit, count - placed, self.n_in[1] - self.n_in[0] - 2 * RING_CLEAR, base)
            for a in full:
                a.x_left = self.x_content
            strips, top = stack(items_of(full), base, place)
            strips.append(snap(top + RING_CLEAR))
            self.strips += [(Box(self.n_in[0], y, self.n_in[1], y + TAP_W), "p") for y in strips]
            self.columns.insert(0, Column(full, 0.0, 0.0, *self.n_in))
            base = strips[-1] + TAP_W
        for column in section:
            self.stack_column(column, base, place)
        if self.form.startup == "nmos" and place is place_item:
            self.others.place(self.others_at[0], base + self.others_at[1])
        self.n_box = Box(self.n_in[0], self.n_in[0], self.n_in[1], snap(base + section_top + RING_CLEAR))

        # stack the blocks above the band
        base = snap(self.n_box.top + TAP_W + BAND_GAP) + TAP_W
        for column in upper:
            self.stack_column(column, base, place)
        if self.form.startup == "side" and place is place_item:
            self.others.place(self.others_at[0], base + self.others_at[1])
        top = snap(base + upper_top + RING_CLEAR)
        self.w_box = Box(self.w_in[0], base, self.w_in[1], top)
        self.side_box = Box(self.side_in[0], base, self.side_in[1], top) if self.side_in else None
        outlines = [self.n_box.grown(TAP_W + IMPLANT), self.w_box.grown(TAP_W + WELL_MARGIN)]
        if self.side_box:
            outlines.append(self.side_box.grown(TAP_W + IMPLANT))
        self.bbox = union_all(outlines)
        return self.bbox

    def arrays(self):
        return [a for column in self.columns for a in column.arrays]

    @staticmethod
    def capacitors(columns, role=None):
        return [a for column in columns for a in column.arrays
                if a.role not in ("pair", "well") and (role is None or a.role == role)]

    def report(self):
        print(f"form: {self.form}")
        for array in (self.pmos, self.series, self.pullups, self.pair, self.ma):
            array.print_rows()
        for role, title in (("full", "full rows"), ("column", "pair column"), ("section", "section"),
                            ("side", "side block"), ("above", "above the start-up column")):
            rows = self.capacitors(self.columns, role)
            if rows:
                print(f"MC {title}: {' + '.join(str(len(a.kinds[0])) for a in rows)}")
        report_centroids(self.pair, ("N1", "N2"))
        report_centroids(self.pmos, ("P1", "P2", "P3"))
        report_centroids(self.series, ("S1", "S2"))

    # Draw the rings, strips and units into a new top cell
    def draw(self, layout):
        self.top = layout.create_cell("fukrel_core")
        d = self.d = Drawing(layout, self.top)
        self.n_outer, self.n_centre = d.ring(self.n_box, "p")
        self.w_outer, self.w_centre = d.ring(self.w_box, "n")
        d.box("nwell", self.w_outer.grown(WELL_MARGIN))
        if self.side_box:
            self.s_outer, self.s_centre = d.ring(self.side_box, "p")

            # tie the side ring to the NMOS ring across the band
            for x in (self.s_outer.left, self.s_outer.right - TAP_W):
                d.rect("met1", x, self.n_outer.top - TAP_W, x + TAP_W, self.s_outer.bottom + TAP_W)
        for box, kind in self.strips:
            d.tap_strip(box, kind)
        rows = [row for a in self.arrays() for row in a.rows]
        draw_units(self.top, rows)
        merge_implants(d, rows)
        self.others.insert(self.top)

    # Wire the rows to their spines and rings
    def wire(self):
        d, spines, tracks = self.d, self.spines, Tracks()
        n_left, n_right = self.n_centre["left"], self.n_centre["right"]
        s_left, s_right = (self.s_centre["left"], self.s_centre["right"]) if self.side_box else (None, None)

        # add a spine over the capacitors that reach no other
        # It joins the xd spines in the band above the NMOS ring.
        local = []
        for role in ("section", "side"):
            rows = self.capacitors(self.columns, role)
            if rows:
                local.append(f"xd_{role}")
                spines.column(local[-1], rows[0].x_left + rows[0].pitch / 2)
        side_rails = [s_left] + ([s_right] if self.form.startup == "nmos" else [])
        wiring = {
            "full": ({"xd": "xd_p"}, {"VSS": [n_left, n_right]}),
            "column": ({"xd": "xd_p"}, {"VSS": [n_left]}),
            "section": ({"xd": "xd_section"}, {"VSS": [n_right]}),
            "side": ({"xd": "xd_side"}, {"VSS": side_rails}),
            "above": ({"xd": "xd_o"}, {"VSS": [s_right]}),
            "pair": ({"ns": "ns_p", "xd": "xd_p", "NG": "NG_p", "PG": "PG"}, {"VSS": [n_left]}),
            "well": ({"PG": "PG", "ps1": "ps1", "ps2": "ps2", "xd": "xd_p", "NG": "NG_p", "su": "su", "VSS": "VSS_n"},
                     {"VDD": [self.w_centre["left"], self.w_centre["right"]]}),
        }
        for a in self.arrays():
            wire_array(d, tracks, spines, a, *wiring[a.role])
        other_spines = {"ns": "ns_o", "xd": "xd_o", "NG": "NG_o", "su": "su"}
        if self.form.startup == "nmos":
            self.others.wire(d, tracks, spines, dict(other_spines, VDD="VDD"), {"VSS": [n_right]}, False)
        else:
            self.others.wire(d, tracks, spines, other_spines, {"VSS": [s_right], "VDD": [self.w_centre["left"]]},
                             True)

        # join the split spines in the band above the NMOS ring
        for k, net in enumerate(JOINED):
            names = [f"{net}_p", f"{net}_o"] + (local if net == "xd" else [])
            xs = [spines.x[name] for name in names]
            y = snap(self.n_outer.top + 0.6 + k * TP)
            tracks.add(d, net, y, min(xs) - 0.2, max(xs) + 0.2)
            for name in names:
                spines.reach(d, name, y)

        # tie VSS_n to the NMOS ring and VDD to the n-tap ring
        ties = [("VSS_n", "VSS", self.n_centre["top"])]
        if self.form.startup == "nmos":
            ties.append(("VDD", "VDD", self.w_centre["bottom"]))
        for spine, net, y in ties:
            x = spines.x[spine]
            tracks.add(d, net, y, x - 0.2, x + 0.2)
            d.stack(x, y)
            spines.ys[spine].append(y)
        spines.draw(d)

    def label(self):
        d = self.d
        d.label("met1", "VSS", self.n_outer.cx, self.n_centre["bottom"])
        d.label("met1", "VDD", self.w_outer.cx, self.w_centre["top"])
        for net, spine in (("PG", "PG"), ("NG", "NG_p")):
            d.label("met3", net, self.spines.x[spine], max(self.spines.ys[spine]))


# Forms worth trying
# MA is a plain row, so it may stand upright even when its l is the larger.
# The width runs in steps from that of the pair column, far enough for the
# side block to hold the start-up column and a few capacitors beside the n-well.
def forms(sizing, units):
    for turn in [False, True] if turned(sizing.units["ma_unit"]) else [False]:
        probe = Core(sizing, units, Form("side", turn, 0.0))
        narrowest = snap(2 * (TAP_W + RING_CLEAR) + probe.left_width)
        widest = narrowest + probe.well_width + probe.others.width + 4 * unit_pitch(units["mcunit"], True)
        for startup in ("nmos", "side"):
            for k in range(int((widest - narrowest) / WIDTH_STEP) + 1):
                yield Form(startup, turn, snap(narrowest + k * WIDTH_STEP))


# The form of the least area
def choose(sizing, units):
    outlines = []
    for form in forms(sizing, units):
        try:
            bbox = Core(sizing, units, form).place(skip_item)
        except Unfit:
            continue
        outlines.append((bbox.width, bbox.height, form))
    best = smallest(outlines)
    if best is None:
        raise SystemExit(f"{sizing.path}: no form of the core fits any width from the pair column's up")
    print(f"forms that fit: {len(outlines)}, the least area {best[0]:.2f} x {best[1]:.2f} um")
    return best[2]


def build(sizing, devices):
    layout, units = load_units(devices, sizing)
    core = Core(sizing, units, choose(sizing, units))
    core.place()
    core.report()
    core.draw(layout)
    core.wire()
    core.label()
    return layout, core.top


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw fukrel_core from a sizing")
    parser.add_argument("--sizing", type=pathlib.Path, default=SIZING, help="sizing file (TOML)")
    parser.add_argument("--devices", type=pathlib.Path, default=DEVICES, help="folder of the units from devices.tcl")
    parser.add_argument("--out", type=pathlib.Path, default=OUT, help="GDS file to write")
    args = parser.parse_args(argv)
    try:
        sizing = read_sizing(args.sizing)
    except Refused as error:
        raise SystemExit(str(error)) from None
    print(f"sizing {sizing.path}")
    layout, top = build(sizing, args.devices)

    # Write and report
    args.out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.out))
    bb = Box.of(top.bbox())
    print(f"wrote {args.out}: {bb.width:.2f} x {bb.height:.2f} um = {bb.width * bb.height:.0f} um2")


if __name__ == "__main__":
    main()
