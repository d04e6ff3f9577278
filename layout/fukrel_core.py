#!/usr/bin/env python3
# fukrel_core placement and wiring

import argparse
import math
import pathlib
import sys

import klayout.db as db

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

from drawing import (LATCHUP, RING_CLEAR, ROW_GAP, TAP_W, TP, Box, Drawing, Placed, Plan, Row,  # noqa: E402
                     Spines, Tracks, Unit, draw_units, merge_implants, snap, stack, union_all, unit_pitch,
                     wire_row)
from placement import Refused, common_centroid, read_sizing  # noqa: E402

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
# Tracks of the pair and MA rows reach the first group from the left and tracks
# of the start-up devices and resistor reach the second from the right, so the
# two groups must not interleave. The n-well and capacitor rows are alone in
# their height and may reach any column.
PAIR_SPINES = ("ns_p", "xd_p", "NG_p", "PG")
OTHER_SPINES = ("ns_o", "xd_o", "NG_o", "su", "VDD")
WELL_SPINES = ("ps1", "ps2", "VSS_n")
SPINE_PITCH = 0.9
JOINED = ("ns", "xd", "NG")
UNIT_CELLS = ("nunit", "maunit", "punit", "sunit", "mcunit", "mpu", "mnc", "msu", "res")
SIZED = {"nunit": "nmos_unit", "maunit": "ma_unit", "punit": "pmos_unit", "sunit": "series_unit",
         "mcunit": "compensation", "mpu": "startup_pullup", "mnc": "startup_cutoff", "msu": "startup"}
OTHER_GAP = 1.0     # around the start-up devices and resistor, for the thick-oxide MSU
BAND_GAP = 2.4      # between the NMOS ring and the n-tap ring, room for the joining tracks


def turned(device):
    return device.l > device.w


# Matched or plain rows of one unit, stacked as one item
# A tall array gets a tap strip between every two rows, so that its row pitch
# stays even and its centroids stay where the grid puts them.
class Array:
    def __init__(self, title, unit, kinds, turn, rails, x_centre=None, x_left=None):
        self.title, self.unit, self.kinds, self.turn, self.rails = title, unit, kinds, turn, rails
        self.pitch = unit_pitch(unit, turn)
        self.x_centre, self.x_left = x_centre, x_left
        probes = [Row(unit, row, NETS, 0.0, 0.0, self.pitch, turn) for row in kinds]
        self.plans = [Plan(row, DUMMIES, rails) for row in probes]
        self.low = min(plan.low for plan in self.plans)
        self.high = max(plan.high for plan in self.plans)
        self.rows = []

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
        self.plans[index].row = row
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


# Unit and row pitch of an array, taken from one row that holds every kind
def pitches(unit, turn, kinds, rails):
    probe = Array("probe", unit, [kinds], turn, rails)
    return probe.pitch, probe.high - probe.low + ROW_GAP


# Rows of capacitors filled up to width
def capacitors(unit, count, turn, width, x_left):
    per_row = max(1, int(width // unit_pitch(unit, turn)))
    rows = math.ceil(count / per_row)
    per_row = math.ceil(count / rows)
    return [Array(f"MC {k}", unit, [["MC"] * min(per_row, count - k * per_row)], turn, ("VSS",), x_left=x_left)
            for k in range(rows)]


def items_of(arrays):
    return [item for array in arrays for item in array.items()]


def place_item(item, y):
    item.place(y)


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
# They sit in a column right of the spines, each in the ring of its generator,
# MNC at the bottom, MSU above it and the resistor on top.
class Others:
    def __init__(self, units, sizing):
        self.mnc, self.msu, self.res = units["mnc"], units["msu"], units["res"]
        self.sizing = sizing
        self.width = max(u.bbox.width for u in (self.mnc, self.msu, self.res))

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

    def wire(self, d, tracks, spines, x_ring):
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
        u = self.parts["MSU"]
        left, right = u.stripes[0], u.stripes[-1]
        y_vdd, y_xd = snap(left.cy - 0.25), snap(left.cy + 0.25)
        via("VDD", left.cx, y_vdd)
        via("xd", right.cx, y_xd)
        gate = u.pads_below[0]
        via("su", gate.cx, snap(gate.cy), "h")
        tie(u.ring_x[1], y_xd)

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

        # Draw the tracks
        spine_of = {"ns": "ns_o", "xd": "xd_o", "NG": "NG_o", "su": "su", "VDD": "VDD"}
        draw_tracks(d, tracks, spines, found, spine_of, {"VSS": [x_ring]})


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


# The core cell, built bottom up
class Core:
    def __init__(self, sizing, devices):
        self.sizing, self.counts = sizing, sizing.counts
        self.layout, self.units = load_units(devices, sizing)
        self.top = self.layout.create_cell("fukrel_core")
        self.d = Drawing(self.layout, self.top)
        self.tracks, self.spines = Tracks(), Spines()
        self.x_inner = TAP_W
        self.x_content = TAP_W + RING_CLEAR

    # Fill the matched arrays in common centroid
    # MN1 and MN2 share one array. MA gets a row of its own, because [ma_unit]
    # may differ from the pair's unit.
    def plan(self):
        units, counts, sizing = self.units, self.counts, self.sizing
        nunit, punit = units["nunit"], units["punit"]
        n_turn, p_turn = turned(sizing.units["nmos_unit"]), turned(sizing.units["pmos_unit"])
        grid = common_centroid([("N1", counts["mn1"]), ("N2", counts["mn2"])], sizing.nmos_rows,
                               pitches(nunit, n_turn, ["DN", "N1", "N2"], ("VSS",)))
        self.pair = Array("NMOS pair", nunit, [["DN"] + row + ["DN"] for row in grid], n_turn, ("VSS",))
        self.ma = Array("MA", units["maunit"], [["MA"] * counts["ma"]], turned(sizing.units["ma_unit"]), ("VSS",))
        grid = common_centroid([("P1", counts["mp1"]), ("P2", counts["mp2"]), ("P3", counts["mp3"])],
                               sizing.pmos_rows, pitches(punit, p_turn, ["DP", "P1", "P2", "P3"], ("VDD",)))
        self.pmos = Array("PMOS", punit, [["DP"] + row + ["DP"] for row in grid], p_turn, ("VDD",))
        ends = ["DS"] * sizing.series_ends
        grid = common_centroid([("S1", counts["mp1"]), ("S2", counts["mp2"])], 1)
        self.series = Array("series", units["sunit"], [ends + grid[0] + ends], False, ("VDD",))
        self.pullups = Array("pull-up", units["mpu"], [["U1", "U2"]], False, ("VDD",))
        self.others = Others(units, sizing)

        # set out the pair column, the spine channel and the start-up column
        self.left_width = max(self.pair.width, self.ma.width)
        self.pair.x_centre = self.ma.x_centre = self.x_content + self.left_width / 2
        x_channel = snap(self.x_content + self.left_width + 0.6 + SPINE_PITCH / 2)
        columns = PAIR_SPINES + OTHER_SPINES
        for k, net in enumerate(columns):
            self.spines.column(net, x_channel + k * SPINE_PITCH)
        for k, net in enumerate(WELL_SPINES):
            self.spines.column(net, x_channel - (k + 1) * SPINE_PITCH)
        self.x_last_spine = x_channel + (len(columns) - 1) * SPINE_PITCH
        self.x_others = snap(self.x_last_spine + SPINE_PITCH / 2 + 0.6)
        self.well_width = max(self.pmos.width, self.series.width, self.pullups.width)

        # fill the capacitor rows to the widest part
        # The capacitors are not matched, so they take the orientation that stacks lower.
        width = max(self.x_others + self.others.width - self.x_content, self.well_width)
        options = [capacitors(units["mcunit"], counts["compensation"], turn, width, self.x_content)
                   for turn in (True, False)]
        self.mcs = min(options, key=lambda option: stack(items_of(option), self.x_inner, lambda item, y: None)[1])

    # Stack the NMOS block in its p-tap ring
    # The capacitor rows come first, then a strip across the block, then the
    # pair column beside the start-up column.
    def place_nmos(self):
        d = self.d
        strips_low, top_low = stack(items_of(self.mcs), self.x_inner, place_item)
        strip_mid = snap(top_low + RING_CLEAR)
        section = strip_mid + TAP_W
        strips_left, top_left = stack(items_of([self.ma, self.pair]), section, place_item)
        self.others.place(self.x_others, section + OTHER_GAP)
        right = max(self.x_content + max(a.width for a in self.mcs), self.others.bbox.right + OTHER_GAP,
                    self.x_last_spine + 1.0)
        inner = Box(self.x_inner, self.x_inner, right + RING_CLEAR,
                    max(top_left, self.others.bbox.top + OTHER_GAP - RING_CLEAR) + RING_CLEAR)
        self.n_outer, self.n_centre = d.ring(inner, "p")
        for y in strips_low + [strip_mid]:
            d.tap_strip(Box(inner.left, y, inner.right, y + TAP_W), "p")

        # close the pair column with a strip when the start-up column is the taller
        if inner.top > top_left + 2 * RING_CLEAR + TAP_W:
            strips_left.append(snap(top_left + RING_CLEAR))
        for y in strips_left:
            d.tap_strip(Box(inner.left, y, self.x_content + self.left_width + RING_CLEAR, y + TAP_W), "p")

    # Stack the n-well block in its n-tap ring
    # The ring reaches past the last spine, where VDD is tied to it.
    def place_nwell(self):
        d = self.d
        bottom = snap(self.n_outer.top + BAND_GAP) + TAP_W
        self.pmos.x_centre = self.x_content + self.well_width / 2
        self.series.x_left = self.pullups.x_left = self.x_content
        strips, top = stack(items_of([self.pmos, self.series, self.pullups]), bottom, place_item)
        right = max(self.x_content + self.well_width, self.spines.x["VDD"] + 1.0) + RING_CLEAR
        inner = Box(self.x_inner, bottom, right, top + RING_CLEAR)
        self.w_outer, self.w_centre = d.ring(inner, "n")
        for y in strips:
            d.tap_strip(Box(inner.left, y, inner.right, y + TAP_W), "n")
        d.box("nwell", self.w_outer.grown(0.2))

    def report(self):
        for array in (self.pmos, self.series, self.pullups, self.pair, self.ma):
            array.print_rows()
        print(f"MC rows: {' + '.join(str(len(a.kinds[0])) for a in self.mcs)}")
        report_centroids(self.pair, ("N1", "N2"))
        report_centroids(self.pmos, ("P1", "P2", "P3"))
        report_centroids(self.series, ("S1", "S2"))

    def draw_units(self):
        rows = [row for a in self.mcs + [self.ma, self.pair, self.pmos, self.series, self.pullups] for row in a.rows]
        draw_units(self.top, rows)
        merge_implants(self.d, rows)
        self.others.insert(self.top)

    def wire(self):
        d, tracks, spines = self.d, self.tracks, self.spines

        # wire the rows to their spines and rings
        n_left, n_right = self.n_centre["left"], self.n_centre["right"]
        for a in self.mcs:
            wire_array(d, tracks, spines, a, {"xd": "xd_p"}, {"VSS": [n_left, n_right]})
        pair_spines = {"ns": "ns_p", "xd": "xd_p", "NG": "NG_p", "PG": "PG"}
        for a in (self.ma, self.pair):
            wire_array(d, tracks, spines, a, pair_spines, {"VSS": [n_left]})
        well_spines = {"PG": "PG", "ps1": "ps1", "ps2": "ps2", "xd": "xd_p", "NG": "NG_p", "su": "su", "VSS": "VSS_n"}
        for a in (self.pmos, self.series, self.pullups):
            wire_array(d, tracks, spines, a, well_spines, {"VDD": [self.w_centre["left"], self.w_centre["right"]]})
        self.others.wire(d, tracks, spines, n_right)

        # join the split spines above the NMOS ring
        for k, net in enumerate(JOINED):
            y = snap(self.n_outer.top + 0.6 + k * TP)
            tracks.add(d, net, y, spines.x[f"{net}_p"] - 0.2, spines.x[f"{net}_o"] + 0.2)
            spines.reach(d, f"{net}_p", y)
            spines.reach(d, f"{net}_o", y)

        # tie VSS_n to the NMOS ring and VDD to the n-tap ring
        for spine, net, y in (("VSS_n", "VSS", self.n_centre["top"]), ("VDD", "VDD", self.w_centre["bottom"])):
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


def build(sizing, devices):
    core = Core(sizing, devices)
    core.plan()
    core.place_nmos()
    core.place_nwell()
    core.report()
    core.draw_units()
    core.wire()
    core.label()
    return core.layout, core.top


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
