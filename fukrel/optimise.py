# Least area of fukrel_iref under the limits

import math
import multiprocessing
import os
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize

from fukrel import FukrelError, block, budget, loopgain, provenance, reference, spice

ROOT = Path(__file__).resolve().parent.parent
MARGIN_DB = 1.0
NOISE_TARGET = reference.NOISE_LIMIT / 10 ** (MARGIN_DB / 10)
LEG_SIGMA_MAX = 0.8
TRIM_ROOM = 2
CARRY_MAX = 1.0
LINE_MAX = 2.5
HEADROOM = 0.05
STARTUP_SHARE_MAX = 1e-3
STARTUP_POINT = (85.0, 1.3)
PHASE_MARGIN_MIN = 45.0
# The model's loop leaves out the series devices, the start-up branch and the layout's wiring. Against the
# core study's double injection at tt, 27 C it read 2.5 degrees high on fukrel_core (73.9 against 71.4) and
# 2.6 degrees high on the first searched sizing (53.2 against 50.6), so its margin is taken this much lower.
# On a sizing whose loop is unstable it reads further off (-21.6 against -34.9), still far below the limit.
PHASE_MARGIN_MODEL_ERROR = 5.0
AREA_LIMIT = 20000.0
INSTANCE_MAX = 500
OUTPUT_CURRENT = 10e-6
LOW_SUPPLY = 1.1
MSB_LEGS = 63
OUTPUT_LEGS = 4
MNO_MAX = 64
SEED = 7

# Unit geometries the search may pick, W and L in um, in order of gate area so that neighbouring choices are alike
by_area = lambda units: sorted(units, key=lambda unit: (unit[0] * unit[1], unit[1]))
NMOS_UNITS = by_area([(w, l) for w in (1.0, 2.0, 5.0, 10.0, 20.0) for l in (1.0, 2.0, 4.0, 8.0, 16.0)])
PMOS_UNITS = by_area([(w, l) for w in (2.0, 5.0, 10.0, 20.0) for l in (1.0, 2.0, 4.0, 8.0, 16.0, 20.0)])
DAC_UNITS = by_area([(w, l) for w in (1.0, 2.0, 5.0) for l in (2.0, 4.0, 8.0, 16.0)])
SERIES_UNITS = [(2.0, 0.5), (5.0, 0.5), (10.0, 0.5)]
MIRROR_RESISTORS = [("res_xhigh_po_1p41", 1.41), ("res_xhigh_po_2p85", 2.85), ("res_xhigh_po_5p73", 5.73)]
INPUT_UNITS = by_area([(5.0, 4.0), (10.0, 2.0), (10.0, 1.0), (20.0, 1.0)])
TAIL_UNITS = by_area([(1.0, 20.0), (1.0, 10.0), (1.0, 5.0), (2.0, 4.0), (5.0, 4.0)])

# Resistor segments are simulated at these lengths and interpolated between them
RESISTOR_LENGTHS = (1.0, 2.0, 4.0, 8.0, 16.0, 32.0)
LENGTH_STEP = 0.05

# The mirror's degeneration is searched as its drop (V) at tt, 27 C, and drawn as the nearest whole segments
DROP_STEP = 0.005
SEGMENTS_MAX = 32

# The DAC base is drawn as fewer, wider devices of at most this finger width (um)
BASE_FINGER = 20.0
MIRROR_DUMMIES = 4
DAC_DUMMIES = 4
INVERTER_DEVICES = 12
STARTUP_DEVICES = 4

# Loop gain: MOS capacitor per gate area (cgg of nfet_01v8_lvt 10/15 um at 0.48 V, tt, 27 C), wiring per net,
# and the frequency grid
GATE_CAPACITANCE = 6.3e-3
WIRE_CAPACITANCE = 100e-15
LOOP_FREQUENCIES = np.logspace(0, 9, 73)

# Start-up device leakage, tabulated against its source voltage
LEAK_SOURCES = tuple(round(0.15 + 0.05 * step, 2) for step in range(12))


class SearchError(FukrelError):
    """A search that cannot be configured or run."""


@dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    integer: bool = True
    step: float = 1.0


UNIT_CHOICES = {"nmos_unit": NMOS_UNITS, "ma_unit": NMOS_UNITS, "pmos_unit": PMOS_UNITS, "dac_unit": DAC_UNITS,
                "series_unit": SERIES_UNITS, "mirror_unit": NMOS_UNITS, "input_unit": INPUT_UNITS,
                "tail_unit": TAIL_UNITS, "load_unit": PMOS_UNITS}
UNIT_TYPES = {"nmos_unit": "nfet", "ma_unit": "nfet", "pmos_unit": "pfet", "dac_unit": "pfet", "series_unit": "pfet",
              "mirror_unit": "nfet", "input_unit": "nfet", "tail_unit": "nfet", "load_unit": "pfet"}


def choice(name):
    return Variable(name, 0, len(UNIT_CHOICES[name]) - 1)


BLOCK_VARIABLES = (
    choice("dac_unit"), choice("series_unit"), choice("mirror_unit"),
    Variable("base", 100, 160), Variable("code", 16, 40), Variable("mnx", 1, 16), Variable("mirror_drop", 0.05, 0.3, False, DROP_STEP),
    Variable("mirror_resistor", 0, len(MIRROR_RESISTORS) - 1), Variable("mirror_length", 1.0, 16.0, False, LENGTH_STEP),
    Variable("compensation", 0, 48),
    Variable("segments", 1, 16), Variable("segment_length", 1.0, 32.0, False, LENGTH_STEP),
)
CORE_VARIABLES = {
    block.VARIANT: (choice("nmos_unit"), choice("ma_unit"), choice("pmos_unit"), Variable("mn1", 1, 16),
                    Variable("mn2", 1, 96), Variable("ma", 1, 16), Variable("mp1", 1, 8), Variable("mp2", 1, 8),
                    Variable("mp3", 1, 16)),
    block.PMOS_PAIR: (choice("nmos_unit"), Variable("ma_unit", 0, len(PMOS_UNITS) - 1), choice("pmos_unit"),
                      Variable("mp1", 1, 16), Variable("mp2", 1, 96), Variable("ma", 1, 16), Variable("mn1", 1, 8),
                      Variable("mn2", 1, 8), Variable("mn3", 1, 8)),
    block.AMPLIFIER: (choice("nmos_unit"), choice("pmos_unit"), choice("input_unit"), choice("tail_unit"),
                      choice("load_unit"), Variable("mn1", 1, 16), Variable("mn2", 1, 96), Variable("mp1", 1, 8),
                      Variable("mp2", 1, 8), Variable("mi", 1, 16), Variable("ml", 1, 8), Variable("mt", 1, 8)),
}


def variables_of(variant, bounds=None):
    """The variables of a variant's search, with the bounds given as NAME=LOW:HIGH overrides."""
    if variant not in CORE_VARIABLES:
        raise SearchError(f"no search for the core variant {variant!r}")
    found = {variable.name: variable for variable in CORE_VARIABLES[variant] + BLOCK_VARIABLES}
    for text in bounds or ():
        name, _, span = text.partition("=")
        low, _, high = span.partition(":")
        if name not in found:
            raise SearchError(f"bound {text!r}: {name!r} is not a variable of the {variant} search "
                              f"({', '.join(found)})")
        try:
            low, high = float(low), float(high)
        except ValueError:
            raise SearchError(f"bound {text!r} is not NAME=LOW:HIGH") from None
        if low > high:
            raise SearchError(f"bound {text!r}: the lower bound is above the upper bound")
        old = found[name]
        if old.integer and (low != int(low) or high != int(high)):
            raise SearchError(f"bound {text!r}: {name} takes whole numbers")
        if low < old.low or high > old.high:
            raise SearchError(f"bound {text!r}: {name} may range over {old.low:g} to {old.high:g} only")
        found[name] = Variable(name, low, high, old.integer)
    return tuple(found.values())


# Sizing of one point


def decode(variables, x):
    """Return the point of a search vector, integers rounded and the rest on their grid."""
    point = {}
    for variable, value in zip(variables, x):
        if variable.integer:
            point[variable.name] = int(round(float(value)))
        else:
            point[variable.name] = round(round(float(value) / variable.step) * variable.step, 4)
    return point


def sizing_data(base, point):
    """Return the tables of a block sizing from the base sizing and one point of the search."""
    data = {key: dict(table) for key, table in base.data.items() if key != "tool"}
    variant = base.variant
    for section, choices in UNIT_CHOICES.items():
        if section not in point:
            continue
        w, l = (PMOS_UNITS if section == "ma_unit" and variant == block.PMOS_PAIR else choices)[point[section]]
        device = "pfet_01v8_lvt" if section == "ma_unit" and variant == block.PMOS_PAIR else \
            f"{UNIT_TYPES[section]}_01v8_lvt"
        data[section] = {"model": block.PREFIX + device, "w": w, "l": l}
    if variant == block.VARIANT and "ma_unit" not in point:
        data["ma_unit"] = dict(data["nmos_unit"])
    for key in block.CORE_GROUPS[variant]:
        data["units"][key] = point[key]
    data["resistor"].update(segments=point["segments"], l=point["segment_length"])
    data["compensation"]["devices"] = point["compensation"]
    data["dac"] = {"base": point["base"], "code": point["code"]}
    data["mirror"] = {key: point[key] for key in ("mnx", "mno", "mnx_segments", "mno_segments")}
    device, width = MIRROR_RESISTORS[point["mirror_resistor"]]
    data["mirror_resistor"] = {"model": block.PREFIX + device, "w": width, "l": point["mirror_length"]}
    data["core"]["k"] = block.density_ratio(variant, data["units"])
    return data


def to_sizing(data, source="search point"):
    return block.parse(data, source)


def instance_count(sizing):
    """Extracted instances: every finger, dummy and resistor segment, with the base as wide devices."""
    counts, units = sizing.counts, sizing.units
    total = 0
    for element in block.core_elements(sizing):
        total += element.count * (1 if element.kind == "resistor" else element.unit.nf)
    total += counts["nmos_dummies"] + counts["pmos_dummies"] + counts["series_dummies"] + counts["dummies"]
    if sizing.full:
        base = math.ceil(counts["base"] * units["dac_unit"].w / BASE_FINGER)
        series = math.ceil(counts["base"] * units["series_unit"].w / BASE_FINGER)
        total += base + series + 2 * MSB_LEGS + DAC_DUMMIES + INVERTER_DEVICES
        total += counts["mnx"] + OUTPUT_LEGS * counts["mno"] + MIRROR_DUMMIES
        total += counts["mnx_segments"] + OUTPUT_LEGS * counts["mno_segments"] + 2 * (1 + OUTPUT_LEGS)
    return total


# Resistor lengths between the simulated ones


def add_length(values, device, length):
    """Give values the resistance of a segment of any length, interpolated between simulated lengths."""
    for library, name, grid_length, temp in list(values):
        if name != device or (library, device, length, temp) in values:
            continue
        lengths = sorted(key[2] for key in values if key[0] == library and key[1] == device and key[3] == temp)
        if not lengths[0] <= length <= lengths[-1]:
            raise reference.ModelError(f"{device} l={length:g} is outside the simulated lengths")
        upper = next(item for item in lengths if item >= length)
        lower = max(item for item in lengths if item <= length)
        low, high = values[(library, device, lower, temp)], values[(library, device, upper, temp)]
        share = 0.0 if upper == lower else (length - lower) / (upper - lower)
        values[(library, device, length, temp)] = low + share * (high - low)


# Start-up leakage


def leakage_table(sizing, kit, corners, folder):
    """Drain current of the cut-off start-up device at 85 C and 1.3 V, for each process and source voltage."""
    unit = sizing.units["startup"]
    temp, vdd = STARTUP_POINT
    table = {}
    for process in sorted({corner.process for corner in corners}):
        lines = [f"* start-up device leakage at {process}", spice.lib_line(kit, process), "",
                 f"VD d 0 {vdd:g}", "VG g 0 0", "VS s 0 0.3",
                 f"XM d g s 0 {block.PREFIX}{unit.device} w={unit.w:g} l={unit.l:g}", ".control",
                 f"option temp={temp:g}"]
        for index, source in enumerate(LEAK_SOURCES):
            lines += [f"alter VS dc={source:g}", "op", f"echo FUKREL leak {index} $&i(VD)"]
        lines += [f"echo {spice.END_MARKER}", "quit", ".endc", ".end", ""]
        run = spice.Run(f"leak_{process}", "\n".join(lines), Path(folder) / f"leak_{process}_{os.getpid()}")
        text = spice.execute(run)
        found = {}
        for _, fields, line in spice.results(run, text):
            found[int(fields[0])] = abs(spice.number(run, line, fields[1]))
        if sorted(found) != list(range(len(LEAK_SOURCES))):
            raise SearchError(f"{run.log}: {len(found)} of {len(LEAK_SOURCES)} leakage points")
        table[process] = [found[index] for index in range(len(LEAK_SOURCES))]
    return table


def leakage(table, process, source):
    """Leakage at a source voltage, interpolated in its log, held at the table's ends."""
    currents = np.log(np.maximum(table[process], 1e-30))
    return float(math.exp(np.interp(source, LEAK_SOURCES, currents)))


# Loop gain of the core


# Node whose gates every loop of the core passes through
BREAK = {block.VARIANT: "PG", block.AMPLIFIER: "PG", block.PMOS_PAIR: "NG"}


def loop_gain(sizing, circuit, frequencies=LOOP_FREQUENCIES):
    """Return the loop gain broken at the gates on the core's break node, with its diodes left whole.

    Each broken device's gate capacitance is kept on PG as a load, and the
    compensation devices are taken as their gate oxide capacitance.
    """
    node = BREAK[sizing.variant]
    devices = []
    for device in circuit.devices:
        if device.unit is None or device.nodes[1] != node or device.nodes[0] == node:
            devices.append(device)
            continue
        d, _, s, b = device.nodes
        devices.append(reference.Device(device.name, device.group, device.unit, (d, "test", s, b), device.count,
                                        device.current, dict(device.values, cgs=0.0, cgg=device.values["cgd"])))
        devices.append(reference.Device(f"{device.name}_load", device.group, None, (node, s), 1, 0.0,
                                        {"conductance": 0.0, "capacitance": device.values["cgg"]}))
    compensation = sizing.units["compensation"]
    gate = [element.nodes[1] for element in block.core_elements(sizing) if element.kind == "capacitor"]
    load = compensation.w * compensation.l * 1e-12 * GATE_CAPACITANCE * sizing.counts["compensation_devices"]
    for net in gate:
        devices.append(reference.Device("MC", "MC", None, (net, "VSS"), 1, 0.0,
                                        {"conductance": 0.0, "capacitance": load}))
    nets = {net for device in devices for net in device.nodes} - reference.GROUNDS - {"test"}
    for net in sorted(nets):
        devices.append(reference.Device(f"wire_{net}", "wire", None, (net, "VSS"), 1, 0.0,
                                        {"conductance": 0.0, "capacitance": WIRE_CAPACITANCE}))

    # stamp once at DC and once at 1 rad/s, since every term is a conductance or a capacitance
    conductance, index, _, drive, _ = reference.stamp(devices, 0.0, supply="test")
    unit, _, _, unit_drive, _ = reference.stamp(devices, 1 / (2 * math.pi), supply="test")
    capacitance, drive_capacitance = (unit - conductance).imag, (unit_drive - drive).imag
    omega = 2 * math.pi * np.asarray(frequencies, dtype=float)
    matrices = conductance.real[None, :, :] + 1j * omega[:, None, None] * capacitance[None, :, :]
    drives = drive.real[None, :] + 1j * omega[:, None] * drive_capacitance[None, :]
    try:
        voltages = np.linalg.solve(matrices, drives[:, :, None])[:, :, 0]
    except np.linalg.LinAlgError:
        raise reference.ModelError("the loop of the core is singular") from None
    return -voltages[:, index[node]]


def phase_margin(sizing, circuit):
    """Phase margin (degrees) of the core loop less the model's error, 180 where it never reaches unity gain."""
    found = loopgain.margin(LOOP_FREQUENCIES, loop_gain(sizing, circuit))
    if found.dc_gain <= 0:
        raise reference.ModelError(f"the core loop is positive at DC (T = {found.dc_gain:.3g})")
    return 180.0 if found.phase_margin is None else found.phase_margin - PHASE_MARGIN_MODEL_ERROR


# Constraints


@dataclass
class Check(budget.Figure):
    """A figure of the budget as the search takes it: bound or only reported, and the stage that scores it."""
    bound: bool = True
    stage: int = 0

    @property
    def margin(self):
        """Margin in the row's own scale, negative where the limit is missed."""
        if self.name == "noise_100hz":
            return 10 * math.log10(self.limit / self.value)
        if self.name == "startup_share":
            return math.log10(self.limit / max(self.value, 1e-30))
        scale = {"headroom_mv": 50.0, "core_headroom_mv": 50.0, "trim_room": float(TRIM_ROOM), "phase_margin_deg": PHASE_MARGIN_MIN}.get(
            self.name, abs(self.limit))
        return ((self.limit - self.value) if self.sense == "max" else (self.value - self.limit)) / scale


def core_groups(sizing):
    """The groups whose headroom is the core's own: its devices but the start-up branch, and the copy."""
    return {element.name for element in block.core_elements(sizing) if element.group != "startup"} | {"copy"}


def worst_check(checks):
    """The bound check with the least margin."""
    bound = [check for check in checks if check.bound]
    if not bound:
        raise SearchError("no constraint to take the worst of")
    return min(bound, key=lambda check: check.margin)


def extreme(points, pick):
    if not points:
        raise SearchError("no point to take the worst of")
    return pick(points, key=lambda point: point[0])


@dataclass
class Context:
    kit: object
    tables: object
    values: dict
    card: tuple
    corners: list
    leaks: dict = field(default_factory=dict)
    temperatures: tuple = reference.TEMPERATURES

    @property
    def nominal(self):
        return [corner for corner in self.corners if corner.name == "tt"][0]

    def points(self):
        return [(corner, temp, mode) for corner in self.corners for temp in self.temperatures for mode in reference.MODES]


def with_output_leg(sizing_of, point, context):
    """Draw MNX's resistor for its drop and size MNO0 for 10 uA, both at tt, 27 C and the design code."""
    trial = dict(point, mno=point["mnx"], mnx_segments=1, mno_segments=1)
    sizing = sizing_of(trial)
    circuit = reference.biased(sizing, context.tables, context.values, context.card, context.nominal, 27.0)
    dac_current = sizing.dac_units() * circuit.currents["MD"]
    segment = reference.segment_resistance(context.values, context.card, sizing.units["mirror_resistor"],
                                           context.nominal, 27.0, "simulated")
    segments = max(1, round(point["mirror_drop"] / (dac_current * segment)))
    mno = max(1, round(point["mnx"] * OUTPUT_CURRENT / dac_current))
    if mno > MNO_MAX or segments > SEGMENTS_MAX:
        raise reference.ModelError(f"the mirror would need {mno} MNO0 units and {segments} MNX segments")
    return dict(point, mno=mno, mnx_segments=segments, mno_segments=max(1, round(segments * point["mnx"] / mno)))


def trim_room(code, low, high):
    """Codes left at the nearer end, or less than zero by the codes that 10 uA lies outside the range."""
    if not 0 < low < high:
        raise reference.ModelError(f"a trim range of {low!r} to {high!r} A cannot be read")
    if code is not None:
        return min(code, budget.CODES - 1 - code)
    step = (high - low) / (budget.CODES - 1)
    return -max(budget.TRIM_CURRENT - high, low - budget.TRIM_CURRENT) / step


def held_codes(sizing, context, sigma):
    """Each corner's trim code at 27 C and 1.2 V, and the least room left at nominal and at 3 sigma of OUT0."""
    codes, rooms = {}, []
    for corner in context.corners:
        for mode in reference.MODES:
            for label, scale in (("nominal", 1.0), ("+3 sigma", 1 + budget.SIGMAS * sigma),
                                 ("-3 sigma", 1 - budget.SIGMAS * sigma)):
                code, low, high = budget.trim_code(sizing, context.tables, context.values, context.card, corner, mode,
                                                   scale)
                room = trim_room(code, low, high)
                rooms.append((room, f"{corner.name}, 27 C, 1.2 V, {mode} resistance, {label}"))
                if label == "nominal":
                    codes[corner.name, mode] = code if code is not None else (
                        0 if low > budget.TRIM_CURRENT else budget.CODES - 1)
    return codes, extreme(rooms, min)


def assess(sizing, context, objective="area", area_cap=None, early=True):
    """Every constraint of a sizing, stopping after the area or the trim stage where it misses one and early is set."""
    kit, tables, values, card = context.kit, context.tables, context.values, context.card
    checks = []
    stopped = lambda: early and any(not check.meets for check in checks if check.bound)

    # area and instance count
    area = budget.area(sizing, kit)
    checks.append(Check("area_um2", area, area_cap or AREA_LIMIT, "max", "geometry model", bound=area_cap is not None))
    checks.append(Check("instances", instance_count(sizing), INSTANCE_MAX, "max", "fingers, dummies and segments"))
    if stopped():
        return checks

    # trim coverage and the worst carry from the nominal point
    circuit = reference.biased(sizing, tables, values, card, context.nominal, 27.0)
    sigma = budget.output_sigma(circuit, kit, sizing)
    codes, room = held_codes(sizing, context, sigma)
    checks.append(Check("trim_room", room[0], TRIM_ROOM, "min", room[1], stage=1))
    _, step, where = budget.carry_steps(sizing.counts["base"], circuit.units["MD"]["sigma_id"])
    checks.append(Check("carry_step_pct", step, CARRY_MAX, "max", f"code {where} to {where + 1}, 3 sigma", stage=1))
    if stopped():
        return checks

    # noise, leg ratio, line, TC and quiescent current at 1.2 V, and the loop's phase margin
    noises, legs, lines, margins, quiescent, currents = [], [], [], [], [], {}
    for corner, temp, mode in context.points():
        code = codes[corner.name, mode]
        where = f"{corner.name}, {temp:g} C, {mode} resistance"
        point = reference.biased(sizing, tables, values, card, corner, temp, 1.2, mode, code)
        noises.append((reference.circuit_noise(point, temp)[0][0], where))
        legs.append((math.sqrt(2) * budget.output_sigma(point, kit, sizing, {"MNO0", "RO"}) * 100, where))
        change = budget.line(point)
        lines.append((abs(change), change, where))
        quiescent.append((point.currents["supply"] + sizing.dac_units(code) * point.currents["MD"], where))
        currents.setdefault((corner.name, mode), {})[temp] = point.out_current
        margins.append((phase_margin(sizing, point), where))
    noise = extreme(noises, max)
    checks.append(Check("noise_100hz", noise[0], NOISE_TARGET, "max", noise[1], objective == "area", stage=2))
    leg = extreme(legs, max)
    checks.append(Check("leg_ratio_sigma_pct", leg[0], LEG_SIGMA_MAX, "max", leg[1], stage=2))
    line = extreme(lines, max)
    checks.append(Check("line_pct_per_v", line[0], LINE_MAX, "max", f"{line[2]} ({line[1]:+.3g} %/V)", stage=2))
    margin = extreme(margins, min)
    checks.append(Check("phase_margin_deg", margin[0], PHASE_MARGIN_MIN, "min", margin[1], stage=1))

    # headroom at 1.1 V everywhere, MNO0 with its output at 0.4 V, a core PMOS in triode counted by its margin
    # The core's devices are a check of their own, because a miss of the DAC would otherwise hide theirs.
    points = budget.headroom_points(sizing, tables, values, card, context.corners, codes)
    core = core_groups(sizing)
    inside = [point for point in points if point[1].split(" at ")[0] in core]
    least = extreme(inside, min)
    checks.append(Check("core_headroom_mv", least[0] * 1e3, HEADROOM * 1e3, "min", least[1], stage=1))
    outside = [point for point in points if point[1].split(" at ")[0] not in core]
    if outside:
        least = extreme(outside, min)
        checks.append(Check("headroom_mv", least[0] * 1e3, HEADROOM * 1e3, "min", least[1], stage=2))

    # start-up device against the core current at 85 C and 1.3 V
    if sizing.variant == block.VARIANT:
        shares = []
        temp, vdd = STARTUP_POINT
        for corner in context.corners:
            for mode in reference.MODES:
                point = reference.biased(sizing, tables, values, card, corner, temp, vdd, mode, codes[corner.name, mode])
                branch = sizing.counts["mp1"] * point.unit_current
                shares.append((leakage(context.leaks, corner.process, point.voltages["xd"]) / branch,
                               f"{corner.name}, {temp:g} C, {vdd:g} V, {mode} resistance"))
        share = extreme(shares, max)
        checks.append(Check("startup_share", share[0], STARTUP_SHARE_MAX, "max", share[1], stage=2))

    # stretch rows, reported only
    tcs = []
    for (name, mode), by_temp in currents.items():
        spread = (max(by_temp.values()) - min(by_temp.values())) / by_temp[27.0]
        tcs.append((spread / (max(by_temp) - min(by_temp)) * 1e6, f"{name}, {mode} resistance"))
    tc = extreme(tcs, max)
    checks.append(Check("tc_ppm_per_c", tc[0], 1500.0, "max", f"{tc[1]} (stretch row)", bound=False))
    most = extreme(quiescent, max)
    checks.append(Check("quiescent_ua", most[0] * 1e6, budget.QUIESCENT_STRETCH * 1e6, "max",
                        f"{most[1]} (stretch row)", bound=False))
    return checks


# Search


INFEASIBLE = 1e9
LOCAL_ROUNDS = 100
LAST_STAGE = 2
STAGE_WEIGHT = 100.0
UNEVALUATED = 1 + STAGE_WEIGHT * (LAST_STAGE + 1)
CAUSES = ("no intended state", "missing table", "failed solve")


@dataclass
class Summary:
    """What a worker sends back for one point."""
    key: tuple
    objective: float
    feasible: bool
    cause: str = ""
    area: float = math.nan
    noise: float = math.nan
    worst: str = ""
    worst_margin: float = math.nan


def cause_of(error):
    text = str(error)
    if isinstance(error, reference.NoState):
        return CAUSES[0]
    if "no device table" in text or "no resistance" in text:
        return CAUSES[1]
    return CAUSES[2]


class Problem:
    """One search point to its objective, with every missed constraint folded into a penalty."""

    def __init__(self, base, context, variables, objective="area", area_cap=None):
        if objective not in ("area", "noise"):
            raise SearchError(f"objective {objective!r} is not area or noise")
        if objective == "noise" and not area_cap:
            raise SearchError("the noise objective needs an area cap")
        self.base, self.context, self.variables = base, context, variables
        self.objective, self.area_cap = objective, area_cap

    def sizing_of(self, point):
        data = sizing_data(self.base, point)
        sizing = to_sizing(data)
        for section in ("resistor", "mirror_resistor"):
            add_length(self.context.values, sizing.units[section].device, sizing.units[section].l)
        return sizing

    def complete(self, x):
        """The full point of a search vector, with MNO0 sized for 10 uA."""
        return with_output_leg(self.sizing_of, decode(self.variables, x), self.context)

    def checks(self, x, early=True):
        point = self.complete(x)
        return point, assess(self.sizing_of(point), self.context, self.objective, self.area_cap, early)

    def summary(self, x):
        key = tuple(decode(self.variables, x).values())
        try:
            _, checks = self.checks(x)
        except reference.ModelError as error:
            return Summary(key, INFEASIBLE * UNEVALUATED, False, cause_of(error))
        worst = worst_check(checks)
        named = {check.name: check.value for check in checks}
        value, feasible = score(checks, self.objective)
        return Summary(key, value, feasible, "", named.get("area_um2", math.nan), named.get("noise_100hz", math.nan),
                       worst.name, worst.margin)


def score(checks, objective):
    """The objective of a point and whether it meets every constraint, with a penalty in place of a miss."""
    missed = [check for check in checks if check.bound and not check.meets]
    named = {check.name: check.value for check in checks}
    if missed:
        # a point that passes more stages ranks ahead of one that stops earlier
        stage = min(check.stage for check in missed)
        penalty = 1 + STAGE_WEIGHT * (LAST_STAGE - stage) + sum(math.log1p(-check.margin) for check in missed)
        return INFEASIBLE * penalty, False
    return (named["area_um2"] if objective == "area" else math.log10(named["noise_100hz"])), True


def best_of(summaries):
    """The feasible summary of least objective, the first of equals; None where none is feasible."""
    found = None
    for summary in summaries:
        if summary.feasible and (found is None or summary.objective < found.objective):
            found = summary
    return found


_PROBLEM = None


def _summary(x):
    return _PROBLEM.summary(x)


@dataclass
class Outcome:
    best: Summary
    x: np.ndarray
    evaluations: int
    generations: int
    dropped: dict
    seconds: float
    local_steps: int


class Search:
    """Differential evolution from a fixed seed, then a local search around the best point."""

    def __init__(self, problem, generations, population, seed=SEED, workers=1, local_rounds=LOCAL_ROUNDS, say=None,
                 strategy="best1bin"):
        self.problem, self.generations, self.population = problem, generations, population
        self.seed, self.workers, self.local_rounds, self.strategy = seed, workers, local_rounds, strategy
        self.say = say or (lambda line: print(line, flush=True))
        self.seen = {}
        self.dropped = {cause: 0 for cause in CAUSES}
        self.evaluations = 0

    def evaluate(self, xs, mapper):
        found = list(mapper(_summary, xs))
        self.evaluations += len(found)
        for summary in found:
            self.seen[summary.key] = summary
            if summary.cause:
                self.dropped[summary.cause] += 1
        return found

    def run(self):
        global _PROBLEM
        _PROBLEM = self.problem
        variables = self.problem.variables
        bounds = [(variable.low, variable.high) for variable in variables]
        integrality = [variable.integer for variable in variables]
        start = time.monotonic()
        pool = multiprocessing.get_context("fork").Pool(self.workers) if self.workers > 1 else None
        mapper = pool.map if pool else map
        generation = [0]
        try:
            def function(xs):
                return np.array([summary.objective for summary in self.evaluate(list(np.asarray(xs).T), mapper)])

            def progress(intermediate_result):
                generation[0] += 1
                best = self.seen.get(tuple(decode(variables, intermediate_result.x).values()))
                self.report(f"generation {generation[0]}", best, start)

            found = optimize.differential_evolution(
                function, bounds, integrality=integrality, seed=self.seed, maxiter=self.generations, strategy=self.strategy,
                popsize=self.population, polish=False, tol=0, atol=0, init="latinhypercube", callback=progress,
                vectorized=True, updating="deferred")
            x, steps = self.local(self.leader(found.x), mapper, start)
        finally:
            if pool:
                pool.close()
                pool.join()
        best = self.seen[tuple(decode(variables, self.leader(x)).values())]
        return Outcome(best, np.array(best.key, dtype=float), self.evaluations, generation[0], dict(self.dropped),
                       time.monotonic() - start, steps)

    def leader(self, x):
        """The best feasible point seen so far, or x where no point was feasible."""
        best = best_of(self.seen.values())
        return np.array(best.key, dtype=float) if best else np.asarray(x, dtype=float)

    def report(self, label, best, start):
        if best is None:
            self.say(f"size: {label}, no point evaluated, {time.monotonic() - start:.0f} s")
            return
        state = "meets every constraint" if best.feasible else "misses"
        self.say(f"size: {label}, best area {best.area:.0f} um2, noise {best.noise:.3g} /Hz, {state}, "
                 f"worst {best.worst or best.cause} at margin {best.worst_margin:.3g}, "
                 f"{self.evaluations} evaluations, {time.monotonic() - start:.0f} s")

    def local(self, x, mapper, start):
        """Step each variable either way from the best point while that lowers the objective.

        An integer moves by one or two, a continuous variable by one or four of its grid steps. Infeasible points are
        compared by their penalty, so the steps also walk towards the limits.
        """
        variables = self.problem.variables
        current = self.evaluate([x], mapper)[0]
        steps = 0
        for round_number in range(self.local_rounds):
            trials = []
            for index, variable in enumerate(variables):
                moves = [factor * variable.step for factor in ((-2, -1, 1, 2) if variable.integer else (-4, -1, 1, 4))]
                for delta in moves:
                    trial = x.copy()
                    trial[index] = (round(trial[index]) if variable.integer else trial[index]) + delta
                    if variable.low <= trial[index] <= variable.high:
                        trials.append(trial)
            found = self.evaluate(trials, mapper)
            better = [summary for summary in found if summary.objective < current.objective]
            if not better:
                break
            choice = min(range(len(found)), key=lambda item: found[item].objective)
            x, current = trials[choice], found[choice]
            steps += 1
            self.report(f"local step {round_number + 1}", current, start)
        return x, steps


# Records


def gate_area(sizing):
    """Gate area (um2) of the core, every DAC unit and switch, and the four output legs, without dummies."""
    units, counts = sizing.units, sizing.counts
    area = lambda name: units[name].w * units[name].l
    total = sum(element.unit.w * element.unit.l * element.count for element in block.core_elements(sizing)
                if element.kind != "resistor" and element.group != "startup")
    if sizing.full:
        legs = counts["base"] + MSB_LEGS
        total += (area("dac_unit") + area("series_unit")) * legs
        total += area("mirror_unit") * (counts["mnx"] + OUTPUT_LEGS * counts["mno"])
    return total


SECTION_ORDER = ("tool", "core", "nmos_unit", "ma_unit", "pmos_unit", "input_unit", "tail_unit", "load_unit",
                 "series_unit", "units", "resistor", "compensation", "startup", "startup_pullup", "startup_cutoff",
                 "dac", "dac_unit", "mirror_unit", "mirror", "mirror_resistor")


def write_sizing(path, data, command, feasible, record=None):
    """Write a sizing file, saying which command made it, with the search's record in [tool]."""
    verdict = ("It meets every constraint of the search in the block model." if feasible
               else "It misses a constraint of the search in the block model.")
    lines = ["# fukrel_iref sizing", f"# Written by `{command}` at commit {provenance.commit()}. {verdict}",
             "# Do not edit by hand.", ""]
    data = dict(data, tool={"made_by": command, "commit": provenance.commit(), **(record or {})})
    for section in SECTION_ORDER:
        if section not in data:
            continue
        lines.append(f"[{section}]")
        for key, value in data[section].items():
            text = f'"{value}"' if isinstance(value, str) else repr(value)
            lines.append(f"{key} = {text}")
        lines.append("")
    Path(path).write_text("\n".join(lines))


# Command line


def add_arguments(parser):
    parser.add_argument("--base", default="sizing/fukrel_iref.toml",
                        help="sizing whose core variant, start-up, compensation unit and dummies are kept")
    parser.add_argument("--out", default="sizing/fukrel_iref.toml", help="sizing that the search writes")
    parser.add_argument("--objective", choices=("area", "noise"), default="area",
                        help="least area under every limit, or least noise under --area-cap")
    parser.add_argument("--area-cap", type=float, help="most area (um2) for the noise objective")
    parser.add_argument("--generations", type=int, default=40, help="generations of differential evolution")
    parser.add_argument("--population", type=int, default=6, help="population per variable")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--strategy", default="best1bin", choices=("best1bin", "rand1bin", "currenttobest1bin"),
                        help="differential evolution strategy")
    parser.add_argument("--bound", action="append", default=[], metavar="NAME=LOW:HIGH",
                        help="narrow one variable's range")
    parser.add_argument("--jobs", type=int, default=1, help="processes that assess search points")


def search_units():
    """Every unit whose tables the search may read."""
    units = [block.Unit("nfet_01v8_lvt", w, l) for w, l in NMOS_UNITS + INPUT_UNITS + TAIL_UNITS]
    units += [block.Unit("pfet_01v8_lvt", w, l) for w, l in PMOS_UNITS + DAC_UNITS + SERIES_UNITS]
    return list(dict.fromkeys(units))


def build_context(base, jobs, say=print):
    from fukrel import kit as kit_module

    corners = reference.spec_corners()
    kit = kit_module.load("sky130A")
    units = search_units() + reference.mos_units(base)
    say(f"size: tables of {len(units)} units at {len(corners)} corners")
    tables = reference.build_tables(list(dict.fromkeys(units)), sorted({corner.process for corner in corners}), kit,
                                    jobs=jobs, say=lambda line: None)
    resistor = base.units["resistor"]
    resistors = [(resistor.device, resistor.w)] + [item for item in MIRROR_RESISTORS if item[0] != resistor.device]
    values = reference.resistances([block.Unit(device, width, length) for device, width in resistors
                                    for length in RESISTOR_LENGTHS], corners, kit)
    context = Context(kit, tables, values, reference.resistor_card(kit), corners)
    if base.variant == block.VARIANT:
        context.leaks = leakage_table(base, kit, corners, reference.CACHE / "leakage")
    return context


def made_by(args):
    text = f"fukrel size --base {args.base} --objective {args.objective}"
    if args.area_cap:
        text += f" --area-cap {args.area_cap:g}"
    text += (f" --generations {args.generations} --population {args.population} --seed {args.seed}"
             f" --strategy {args.strategy}")
    return text + "".join(f" --bound {bound}" for bound in args.bound) + f" --out {args.out}"


def command(args):
    if args.objective == "noise" and not args.area_cap:
        raise SearchError("--objective noise needs --area-cap")
    base = block.load(args.base)
    variables = variables_of(base.variant, args.bound)
    context = build_context(base, args.jobs)
    problem = Problem(base, context, variables, args.objective, args.area_cap)
    print(f"size: {base.variant} core, {len(variables)} variables, objective {args.objective}, seed {args.seed}, "
          f"{args.generations} generations of {args.population} per variable, {args.jobs} processes")
    outcome = Search(problem, args.generations, args.population, args.seed, args.jobs, strategy=args.strategy).run()

    # full figures of the best point, or as far as they go
    try:
        point, checks = problem.checks(outcome.x, early=False)
    except reference.ModelError as error:
        print(f"size: the best point cannot be evaluated in full ({error})")
        point, checks = problem.checks(outcome.x)
    feasible = all(check.meets for check in checks if check.bound)
    record = {"seed": args.seed, "generations": outcome.generations, "evaluations": outcome.evaluations,
              "local_steps": outcome.local_steps, "seconds": round(outcome.seconds)}
    record.update({f"dropped_{cause.replace(' ', '_').replace('intended_', '')}": count
                   for cause, count in outcome.dropped.items()})
    write_sizing(args.out, sizing_data(base, point), made_by(args), feasible, record)
    print(f"size: {'the best point meets' if feasible else 'the best point misses'} every constraint; wrote {args.out}")
    print(f"size: {outcome.evaluations} evaluations, {outcome.generations} generations, {outcome.local_steps} local "
          f"steps, {outcome.seconds:.0f} s")
    for cause, count in outcome.dropped.items():
        print(f"size: {count} points dropped, {cause}")
    for check in sorted(checks, key=lambda item: item.margin):
        print(f"{check.name} = {check.value:.4g}")
        print(f"# {check.name} at {check.where}; limit {check.limit:g}, margin {check.margin:.3g}"
              + ("" if check.bound else ", reported only"))
    print(f"size_evaluations = {outcome.evaluations}")
    print(f"size_seconds = {outcome.seconds:.0f}")
    print(f"gate_area_um2 = {gate_area(to_sizing(sizing_data(base, point))):.1f}")
    print("# STI spread term off")
    return 0
