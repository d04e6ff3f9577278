# Headroom and noise of the other core variants

import math
import sys
import time
from dataclasses import dataclass, field

import numpy as np

from fukrel import reference
from fukrel.block import Unit
from fukrel.reference import ModelError, NoState

HEADROOM = 0.05
LOW_SUPPLY = 1.1
FREQUENCY = 100.0
NOISE_POINTS = (("tt", 27.0), ("sf", -40.0))
DESIGN_POINT = ("tt", 27.0)
SMALL_SIGNAL = ("gm", "gmbs", "gds", "cgs", "cgd", "cdb")

# Units, W and L in um
NMOS_PAIR = Unit("nfet_01v8_lvt", 5.0, 4.0)
PMOS_UNIT = Unit("pfet_01v8_lvt", 10.0, 4.0)
PMOS_PAIR = Unit("pfet_01v8_lvt", 5.0, 4.0)
NMOS_MIRROR = Unit("nfet_01v8_lvt", 10.0, 4.0)
PAIR_CHOICES = (PMOS_PAIR, Unit("pfet_01v8_lvt", 10.0, 2.0), Unit("pfet_01v8_lvt", 20.0, 1.0))
MIRROR_CHOICES = (NMOS_MIRROR, Unit("nfet_01v8_lvt", 20.0, 2.0))
UNITS = (NMOS_PAIR, PMOS_UNIT, PMOS_PAIR, NMOS_MIRROR, *PAIR_CHOICES[1:], *MIRROR_CHOICES[1:])
RESISTOR = Unit("res_xhigh_po_1p41", 1.41, 24.0)
SEGMENTS = 2

# Second trial of the replica core
TRIAL = {"mn1": 4, "mn2": 16, "mp1": 4, "mp2": 1, "mp3": 4, "ma": 4}

# Groups of the PMOS pair
PAIR_DEVICES = ("MN2", "MN1", "MA'", "MP1", "MP2", "MN3")
PAIR_GROUPS = ("MP1", "MP2", "R")
MIRROR_GROUPS = ("MN1", "MN2", "MN3", "copy")

# Sweep of the PMOS pair
SWEEP_DROPS = (0.04, 0.08, 0.12, 0.16, 0.2, 0.25, 0.3)
SWEEP_DENSITIES = (2e-8, 5e-8, 1e-7, 2e-7, 5e-7, 1e-6, 2e-6)

# Units of each PMOS source and cascode of the wider folded cascode
WIDE_FOLD = 4


@dataclass
class Context:
    tables: reference.Tables
    values: dict
    card: tuple
    corners: list
    temperatures: tuple = reference.TEMPERATURES

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise ModelError(f"corner '{name}' is not among {', '.join(corner.name for corner in self.corners)}")

    def points(self):
        return [(corner, temp, mode) for corner in self.corners for temp in self.temperatures
                for mode in reference.MODES]


def context(kit=None, corners=None, temperatures=reference.TEMPERATURES, jobs=None, say=print):
    """Build or read the device tables and the resistor values that every analysis here needs."""
    if kit is None:
        from fukrel import kit as kit_module

        kit = kit_module.load("sky130A")
    corners = list(corners or reference.spec_corners())
    processes = sorted({corner.process for corner in corners})
    tables = reference.build_tables(UNITS, processes, kit, jobs=jobs, temperatures=temperatures, say=say)
    values = reference.resistances([RESISTOR], corners, kit, temperatures=temperatures)
    return Context(tables, values, reference.resistor_card(kit), corners, tuple(temperatures))


def segment(context, corner, temp, mode):
    return reference.segment_resistance(context.values, context.card, RESISTOR, corner, temp, mode)


def scaled(context, resistance, corner, temp, mode):
    """A resistance drawn for its value at tt, 27 C, at another corner, temperature and mode."""
    design = context.corner(DESIGN_POINT[0])
    return resistance * segment(context, corner, temp, mode) / segment(context, design, DESIGN_POINT[1], "simulated")


# Headroom rules


def stack_margin(vds, vdsat):
    return vds - vdsat


def least(margins):
    """Return the device with the least VDS - VDSAT and its margin."""
    if not margins:
        raise ModelError("no margins to pick the least from")
    for name, value in margins.items():
        if not math.isfinite(value):
            raise ModelError(f"margin of {name} is not a number ({value!r})")
    name = min(margins, key=margins.get)
    return name, margins[name]


def holds(margins, need=HEADROOM):
    return least(margins)[1] >= need


# Bias


def body_vgs(tables, unit, process, temp, current, drop):
    """Gate-source magnitude of a unit whose source sits drop volts from its body."""
    values = tables.at(unit, process, temp, current)
    return values["vgs"] + values["gmbs"] / values["gm"] * drop


def table_span(tables, process, temp, feeds):
    """Log range of a current that keeps every unit it feeds inside its table."""
    low, high = -math.inf, math.inf
    for unit, factor in feeds:
        _, logs, _, _ = tables.curve(unit, process, temp)
        low = max(low, logs[0] - math.log(factor))
        high = min(high, logs[-1] - math.log(factor))
    if not low + 0.02 < high:
        raise ModelError(f"no current keeps every unit inside its table at {process}, {temp:g} C")
    return low + 0.01, high - 0.01


def solve_log(function, span, where):
    """Solve function(log current) = 0 for the one crossing inside span."""
    return reference.scan_root(function, span[0], span[1], where)


def loop_current(tables, unit, process, temp, ratio, diode_units, copy_units, resistance=None, drop=None, feeds=()):
    """Current I of the degenerated device from VGS(copy at ratio I) = VGS(degenerated at I) + I R.

    Give either the resistance, or the drop that the resistance must hold at the solution.
    """
    if (resistance is None) == (drop is None):
        raise ModelError("give the resistance or the drop of the loop, not both")

    def loop(log_current):
        current = math.exp(log_current)
        held = current * resistance if drop is None else drop
        return (tables.at(unit, process, temp, ratio * current / copy_units)["vgs"]
                - body_vgs(tables, unit, process, temp, current / diode_units, held) - held)

    span = table_span(tables, process, temp, [(unit, 1 / diode_units), (unit, ratio / copy_units), *feeds])
    return solve_log(loop, span, f"{process}, {temp:g} C")


@dataclass
class Point:
    corner: str
    temp: float
    mode: str
    vdd: float
    current: float
    drop: float
    voltages: dict
    currents: dict
    margins: dict

    @property
    def least(self):
        return least(self.margins)


# Second trial of the replica core


def trial_point(context, corner, temp, mode="simulated", vdd=LOW_SUPPLY, counts=TRIAL):
    """Bias of the replica core of the second trial, for the figures that the variants are held against."""
    tables, process = context.tables, corner.process
    resistance = SEGMENTS * segment(context, corner, temp, mode)
    ratio = counts["mp1"] / counts["mp2"]
    feeds = [(PMOS_UNIT, 1 / counts["mp2"]), (NMOS_PAIR, counts["mp3"] / (counts["mp2"] * counts["ma"]))]
    loop = loop_current(tables, NMOS_PAIR, process, temp, ratio, counts["mn2"], counts["mn1"], resistance=resistance,
                        feeds=feeds)
    unit_current = loop / counts["mp2"]
    currents = {"MN2": loop / counts["mn2"], "MN1": ratio * loop / counts["mn1"], "MP": unit_current,
                "MA": counts["mp3"] * unit_current / counts["ma"]}
    drop = loop * resistance
    at = {name: tables.at(PMOS_UNIT if name == "MP" else NMOS_PAIR, process, temp, current)
          for name, current in currents.items()}
    ng = at["MN2"]["vgs"] + at["MN2"]["gmbs"] / at["MN2"]["gm"] * drop + drop
    xd = at["MA"]["vgs"]
    pg = vdd - at["MP"]["vgs"]
    margins = {"MN1": stack_margin(xd, at["MN1"]["vdsat"]), "MN2": stack_margin(ng - drop, at["MN2"]["vdsat"]),
               "MA": stack_margin(pg, at["MA"]["vdsat"]), "MP1": stack_margin(vdd - xd, at["MP"]["vdsat"]),
               "MP2": stack_margin(vdd - ng, at["MP"]["vdsat"]), "MP3": stack_margin(vdd - pg, at["MP"]["vdsat"])}
    return Point(corner.name, temp, mode, vdd, unit_current, drop, {"NG": ng, "xd": xd, "PG": pg}, currents, margins)


# Small-signal circuits


@dataclass
class Circuit:
    devices: list = field(default_factory=list)
    noise: dict = field(default_factory=dict)

    def mos(self, tables, process, temp, name, unit, nodes, count, current, group=None):
        """Add count units at current per unit, with their drain current noise at 100 Hz."""
        values = tables.at(unit, process, temp, current)
        device = reference.Device(name, group or name, unit, nodes, count, current)
        device.values = {key: count * values[key] for key in SMALL_SIGNAL}
        self.devices.append(device)
        self.noise[name] = count * (values["thermal"] + values["flicker_100"])
        return values

    def resistor(self, name, nodes, resistance, temp):
        device = reference.Device(name, name, None, nodes, 1, 0.0, {"conductance": 1 / resistance})
        self.devices.append(device)
        self.noise[name] = 4 * reference.BOLTZMANN * (temp + reference.KELVIN) / resistance

    def transconductor(self, name, output, plus, minus, transconductance, conductance, noise):
        """An ideal amplifier from plus and minus into output, as two devices of opposite gm."""
        for suffix, gate, sign, load in (("", minus, 1.0, conductance), (" plus", plus, -1.0, 0.0)):
            device = reference.Device(name + suffix, name, Unit("ideal", 1.0, 1.0), (output, gate, "VSS", "VSS"), 1)
            device.values = {"gm": sign * transconductance, "gmbs": 0.0, "gds": load, "cgs": 0.0, "cgd": 0.0,
                             "cdb": 0.0}
            self.devices.append(device)
        self.noise[name] = noise
        self.noise[name + " plus"] = 0.0

    def gains(self):
        found = reference.gains(self.devices, FREQUENCY)
        for name, gain in found.items():
            if not np.isfinite(gain):
                raise ModelError(f"the current gain of {name} is not a number")
        return found


@dataclass
class Noise:
    corner: str
    temp: float
    out_current: float
    total: float
    shares: dict
    gains: dict
    extra: dict = field(default_factory=dict)


def relative_noise(circuit, corner, temp, out_current):
    """Sum every source through its power gain to OUT0, relative to the output current."""
    if not out_current > 0:
        raise ModelError(f"output current {out_current!r} at {corner}, {temp:g} C")
    found = circuit.gains()
    shares = {}
    for device in circuit.devices:
        part = circuit.noise[device.name] * abs(found[device.name]) ** 2 / out_current ** 2
        shares[device.group] = shares.get(device.group, 0.0) + part
    total = sum(shares.values())
    if not total > 0:
        raise ModelError(f"the noise at {corner}, {temp:g} C sums to {total!r}")
    return Noise(corner, temp, out_current, total, shares, found)


def trial_noise(context, corner_name, temp):
    corner = context.corner(corner_name)
    point = trial_point(context, corner, temp)
    tables, process, currents = context.tables, corner.process, point.currents
    circuit = Circuit()
    circuit.mos(tables, process, temp, "MP1", PMOS_UNIT, ("xd", "PG", "VDD", "VDD"), TRIAL["mp1"], currents["MP"])
    circuit.mos(tables, process, temp, "MP2", PMOS_UNIT, ("NG", "PG", "VDD", "VDD"), TRIAL["mp2"], currents["MP"])
    circuit.mos(tables, process, temp, "MP3", PMOS_UNIT, ("PG", "PG", "VDD", "VDD"), TRIAL["mp3"], currents["MP"])
    circuit.mos(tables, process, temp, "MN1", NMOS_PAIR, ("xd", "NG", "VSS", "VSS"), TRIAL["mn1"], currents["MN1"])
    circuit.mos(tables, process, temp, "MN2", NMOS_PAIR, ("NG", "NG", "ns", "VSS"), TRIAL["mn2"], currents["MN2"])
    circuit.mos(tables, process, temp, "MA", NMOS_PAIR, ("PG", "xd", "VSS", "VSS"), TRIAL["ma"], currents["MA"])
    circuit.resistor("R", ("ns", "VSS"), point.drop / (currents["MN2"] * TRIAL["mn2"]), temp)
    circuit.mos(tables, process, temp, "copy", PMOS_UNIT, ("OUT0", "PG", "VDD", "VDD"), 1, currents["MP"])
    return relative_noise(circuit, corner_name, temp, point.current)


# PMOS pair


@dataclass(frozen=True)
class PairDesign:
    """The replica core mirrored: a PMOS pair on PGp and an NMOS mirror on NGn."""
    resistance: float
    pair: Unit = PMOS_PAIR
    mirror: Unit = NMOS_MIRROR
    mp1: float = 4.0
    mp2: float = 16.0
    mn1: float = 4.0
    mn2: float = 1.0
    mn3: float = 4.0
    ma: float = 4.0

    @property
    def ratio(self):
        return self.mn1 / self.mn2

    @property
    def k(self):
        return self.ratio * self.mp2 / self.mp1

    def feeds(self):
        return [(self.mirror, 1 / self.mn2), (self.pair, self.mn3 / (self.mn2 * self.ma))]


def loop_drop(context, shape, current):
    """Drop across R that the loop of a PMOS pair at fixed unit counts holds at a current in MP2, at tt, 27 C."""
    corner, temp = context.corner(DESIGN_POINT[0]), DESIGN_POINT[1]
    tables = context.tables
    diode = tables.at(shape.pair, corner.process, temp, current / shape.mp2)
    copy = tables.at(shape.pair, corner.process, temp, shape.ratio * current / shape.mp1)
    drop = (copy["vgs"] - diode["vgs"]) / (1 + diode["gmbs"] / diode["gm"])
    if not drop > 0:
        raise ModelError(f"the PMOS pair holds no drop at {current:.3g} A (K = {shape.k:g})")
    return drop


def pair_design(context, current, pair=PMOS_PAIR, mirror=NMOS_MIRROR, **counts):
    """A PMOS pair at fixed unit counts, with R drawn for a current in MP2 at tt, 27 C."""
    shape = PairDesign(1.0, pair, mirror, **counts)
    return PairDesign(loop_drop(context, shape, current) / current, pair, mirror, **counts)


def least_drop(context, shape):
    """The lowest drop that the pair's loop holds at tt, 27 C inside the tables, and its current."""
    corner, temp = context.corner(DESIGN_POINT[0]), DESIGN_POINT[1]
    low, _ = table_span(context.tables, corner.process, temp,
                        [(shape.pair, 1 / shape.mp2), (shape.pair, shape.ratio / shape.mp1), *shape.feeds()])
    return loop_drop(context, shape, math.exp(low)), math.exp(low)


def swept_design(context, drop, density, current, pair=PMOS_PAIR, mirror=NMOS_MIRROR):
    """A PMOS pair whose MP2 runs at density per unit and holds drop at tt, 27 C, with the mirror as in the trial.

    MP1 and MP2 then have the unit counts, not whole, that the loop asks for at the design point.
    """
    corner, temp = context.corner(DESIGN_POINT[0]), DESIGN_POINT[1]
    tables = context.tables
    target = body_vgs(tables, pair, corner.process, temp, density, drop) + drop
    copy_density = tables.current_at(pair, corner.process, temp, target)
    ratio = PairDesign(1.0).ratio
    return PairDesign(drop / current, pair, mirror, mp1=ratio * current / copy_density, mp2=current / density)


def pair_point(context, design, corner, temp, mode="simulated", vdd=LOW_SUPPLY):
    """Bias and VDS - VDSAT of every device of the PMOS pair."""
    # solve the loop with R at this corner
    tables, process = context.tables, corner.process
    resistance = scaled(context, design.resistance, corner, temp, mode)
    current = loop_current(tables, design.pair, process, temp, design.ratio, design.mp2, design.mp1,
                           resistance=resistance, feeds=design.feeds())
    drop = current * resistance
    currents = {"MP2": current / design.mp2, "MP1": design.ratio * current / design.mp1,
                "MN": current / design.mn2, "MA'": design.mn3 * current / (design.mn2 * design.ma)}
    at = {name: tables.at(design.mirror if name == "MN" else design.pair, process, temp, value)
          for name, value in currents.items()}

    # stack every drain from the rails
    vsg2 = at["MP2"]["vgs"] + at["MP2"]["gmbs"] / at["MP2"]["gm"] * drop
    pg = vdd - drop - vsg2
    xd = vdd - at["MA'"]["vgs"]
    ng = at["MN"]["vgs"]
    margins = {"MN2": stack_margin(pg, at["MN"]["vdsat"]), "MN1": stack_margin(xd, at["MN"]["vdsat"]),
               "MA'": stack_margin(vdd - ng, at["MA'"]["vdsat"]), "MP1": stack_margin(vdd - xd, at["MP1"]["vdsat"]),
               "MP2": stack_margin(vsg2, at["MP2"]["vdsat"]), "MN3": stack_margin(ng, at["MN"]["vdsat"])}
    voltages = {"PGp": pg, "xdp": xd, "NGn": ng, "sp": vdd - drop}
    return Point(corner.name, temp, mode, vdd, current, drop, voltages, currents, margins)


def pair_points(context, design, vdd=LOW_SUPPLY):
    return [pair_point(context, design, corner, temp, mode, vdd) for corner, temp, mode in context.points()]


def worst_point(points):
    if not points:
        raise ModelError("no points to pick the worst from")
    return min(points, key=lambda point: point.least[1])


def pair_circuit(context, design, corner_name, temp, output="mirror"):
    """Small-signal PMOS pair, OUT0 on one NMOS mirror unit on NGn or one PMOS pair unit on PGp."""
    corner = context.corner(corner_name)
    point = pair_point(context, design, corner, temp)
    tables, process, currents = context.tables, corner.process, point.currents
    circuit = Circuit()

    # pair, replica and mirror
    circuit.mos(tables, process, temp, "MP2", design.pair, ("PGp", "PGp", "sp", "VDD"), design.mp2, currents["MP2"])
    circuit.resistor("R", ("sp", "VDD"), point.drop / point.current, temp)
    circuit.mos(tables, process, temp, "MP1", design.pair, ("xdp", "PGp", "VDD", "VDD"), design.mp1, currents["MP1"])
    circuit.mos(tables, process, temp, "MA'", design.pair, ("NGn", "xdp", "VDD", "VDD"), design.ma, currents["MA'"])
    circuit.mos(tables, process, temp, "MN3", design.mirror, ("NGn", "NGn", "VSS", "VSS"), design.mn3, currents["MN"])
    circuit.mos(tables, process, temp, "MN1", design.mirror, ("xdp", "NGn", "VSS", "VSS"), design.mn1, currents["MN"])
    circuit.mos(tables, process, temp, "MN2", design.mirror, ("PGp", "NGn", "VSS", "VSS"), design.mn2, currents["MN"])

    # one unit copies into OUT0
    if output == "mirror":
        circuit.mos(tables, process, temp, "copy", design.mirror, ("OUT0", "NGn", "VSS", "VSS"), 1, currents["MN"])
        out_current = currents["MN"]
    elif output == "pmos":
        circuit.mos(tables, process, temp, "copy", design.pair, ("OUT0", "PGp", "VDD", "VDD"), 1, currents["MP1"])
        out_current = currents["MP1"]
    else:
        raise ModelError(f"output '{output}' is not mirror or pmos")
    return circuit, point, out_current


def pair_noise(context, design, corner_name, temp, output="mirror"):
    circuit, point, out_current = pair_circuit(context, design, corner_name, temp, output)
    return relative_noise(circuit, corner_name, temp, out_current)


def resistor_gain_by_hand(context, design, corner_name, temp):
    """Current gain of R's noise to I2 from the linearised loop equation, with every gds left out."""
    corner = context.corner(corner_name)
    point = pair_point(context, design, corner, temp)
    tables, process = context.tables, corner.process
    diode = tables.at(design.pair, process, temp, point.currents["MP2"])
    copy = tables.at(design.pair, process, temp, point.currents["MP1"])
    resistance = point.drop / point.current
    degeneration = (1 + diode["gmbs"] / diode["gm"]) * resistance
    return degeneration / (degeneration + 1 / (design.mp2 * diode["gm"]) - design.ratio / (design.mp1 * copy["gm"]))


@dataclass
class PairAnalysis:
    trial: list
    trial_noise: list
    design: PairDesign
    least_drop: tuple
    slopes: dict
    points: list
    sweep: dict
    choices: list
    noise: dict


def analyse_pair(context, say=print):
    """The PMOS pair at the areas of the second trial, its sweep, its unit choices and its noise."""
    design_corner, design_temp = context.corner(DESIGN_POINT[0]), DESIGN_POINT[1]

    # hold the variant against the second trial
    say("variants: second trial of the replica core")
    trial = [trial_point(context, corner, temp, mode) for corner, temp, mode in context.points()]
    reference_point = trial_point(context, design_corner, design_temp)
    trial_figures = [trial_noise(context, corner, temp) for corner, temp in NOISE_POINTS]

    say(f"variants: PMOS pair at {reference_point.current * 1e6:.2f} uA in MP2")
    current = reference_point.current * TRIAL["mp2"]
    design = pair_design(context, current)
    lowest = least_drop(context, design)
    density = lowest[1] / design.mp2
    slopes = {unit.device: context.tables.at(unit, design_corner.process, design_temp, density)["gm"] / density
              for unit in (PMOS_PAIR, NMOS_PAIR)}
    points = pair_points(context, design)

    say("variants: PMOS pair sweep of drop and density")
    sweep = {}
    for drop in SWEEP_DROPS:
        for density in SWEEP_DENSITIES:
            try:
                swept = swept_design(context, drop, density, current)
                sweep[(drop, density)] = (swept, worst_point(pair_points(context, swept)))
            except ModelError as exc:
                sweep[(drop, density)] = exc

    say("variants: PMOS pair unit choices")
    choices = []
    for pair in PAIR_CHOICES:
        for mirror in MIRROR_CHOICES:
            chosen = pair_design(context, current, pair, mirror)
            choices.append((chosen, worst_point(pair_points(context, chosen))))

    say("variants: PMOS pair noise")
    noise = {output: [pair_noise(context, design, corner, temp, output) for corner, temp in NOISE_POINTS]
             for output in ("mirror", "pmos")}
    return PairAnalysis(trial, trial_figures, design, lowest, slopes, points, sweep, choices, noise)


# Amplifier


def amplifier_core(context, corner, temp, mode="simulated", vdd=LOW_SUPPLY, counts=TRIAL):
    """Bias of the core with MN1 the diode on NG, MN2 with R, and xd held at NG."""
    tables, process = context.tables, corner.process
    resistance = SEGMENTS * segment(context, corner, temp, mode)
    ratio = counts["mp1"] / counts["mp2"]
    loop = loop_current(tables, NMOS_PAIR, process, temp, ratio, counts["mn2"], counts["mn1"], resistance=resistance,
                        feeds=[(PMOS_UNIT, 1 / counts["mp2"])])
    unit_current = loop / counts["mp2"]
    currents = {"MN2": loop / counts["mn2"], "MN1": ratio * loop / counts["mn1"], "MP": unit_current}
    at = {name: tables.at(PMOS_UNIT if name == "MP" else NMOS_PAIR, process, temp, value)
          for name, value in currents.items()}
    ng = at["MN1"]["vgs"]
    pg = vdd - at["MP"]["vgs"]
    drop = loop * resistance
    margins = {"MN1": stack_margin(ng, at["MN1"]["vdsat"]), "MN2": stack_margin(ng - drop, at["MN2"]["vdsat"]),
               "MP1": stack_margin(vdd - ng, at["MP"]["vdsat"]), "MP2": stack_margin(vdd - ng, at["MP"]["vdsat"])}
    return Point(corner.name, temp, mode, vdd, unit_current, drop, {"NG": ng, "xd": ng, "PG": pg}, currents, margins)


@dataclass
class Stack:
    """An amplifier's VDS - VDSAT and the output range that keeps every device 50 mV in saturation."""
    margins: dict
    low: float
    high: float

    def reaches(self, level):
        return holds(self.margins) and self.low <= level <= self.high


def nmos_input(tables, process, temp, vdd, level, tail, shift=0.0):
    """NMOS pair of 4 units a side with its body on VSS, NMOS tail of one unit, PMOS mirror load."""
    inputs = tables.at(NMOS_PAIR, process, temp, tail / 8)
    source = (level + shift - inputs["vgs"]) / (1 + inputs["gmbs"] / inputs["gm"])
    bottom = tables.at(NMOS_PAIR, process, temp, tail)
    load = tables.at(PMOS_UNIT, process, temp, tail / 2)
    margins = {"tail": stack_margin(source, bottom["vdsat"]),
               "inputs": stack_margin(vdd - load["vgs"] - source, inputs["vdsat"]),
               "load": stack_margin(load["vgs"], load["vdsat"])}
    return Stack(margins, source + inputs["vdsat"] + HEADROOM, vdd - load["vdsat"] - HEADROOM)


def pmos_input(tables, process, temp, vdd, level, tail):
    """PMOS pair of 4 units a side in a well of its own on the common source, PMOS tail, NMOS mirror load."""
    inputs = tables.at(PMOS_PAIR, process, temp, tail / 8)
    source = level + inputs["vgs"]
    top = tables.at(PMOS_UNIT, process, temp, tail)
    load = tables.at(NMOS_PAIR, process, temp, tail / 2)
    margins = {"tail": stack_margin(vdd - source, top["vdsat"]),
               "inputs": stack_margin(source - load["vgs"], inputs["vdsat"]),
               "load": stack_margin(load["vgs"], load["vdsat"])}
    return Stack(margins, load["vdsat"] + HEADROOM, source - inputs["vdsat"] - HEADROOM)


def folded_input(tables, process, temp, vdd, level, tail, shift=0.0, units=1):
    """NMOS pair folded into PMOS sources and PMOS cascodes of units each, over an NMOS mirror that drives the output.

    The fold nodes are taken at the highest level that leaves the PMOS sources 50 mV, which is the best
    case for the input devices; the cascode gate bias is not part of the stack.
    """
    inputs = tables.at(NMOS_PAIR, process, temp, tail / 8)
    source = (level + shift - inputs["vgs"]) / (1 + inputs["gmbs"] / inputs["gm"])
    bottom = tables.at(NMOS_PAIR, process, temp, tail)
    fold = tables.at(PMOS_UNIT, process, temp, tail / units)
    cascode = tables.at(PMOS_UNIT, process, temp, tail / 2 / units)
    mirror = tables.at(NMOS_PAIR, process, temp, tail / 2)
    node = vdd - fold["vdsat"] - HEADROOM
    margins = {"tail": stack_margin(source, bottom["vdsat"]), "inputs": stack_margin(node - source, inputs["vdsat"]),
               "cascode": stack_margin(node - mirror["vgs"], cascode["vdsat"]),
               "mirror": stack_margin(mirror["vgs"], mirror["vdsat"])}
    return Stack(margins, mirror["vdsat"] + HEADROOM, node - cascode["vdsat"] - HEADROOM)


def least_shift(tables, process, temp, level, tail):
    """Rise of the inputs that leaves the NMOS tail exactly 50 mV."""
    inputs = tables.at(NMOS_PAIR, process, temp, tail / 8)
    bottom = tables.at(NMOS_PAIR, process, temp, tail)
    return (bottom["vdsat"] + HEADROOM) * (1 + inputs["gmbs"] / inputs["gm"]) + inputs["vgs"] - level


@dataclass
class AmplifierPoint:
    core: Point
    stacks: dict


def amplifier_point(context, corner, temp, mode="simulated", vdd=LOW_SUPPLY, shift=0.0):
    core = amplifier_core(context, corner, temp, mode, vdd)
    tables, process, level, tail = context.tables, corner.process, core.voltages["NG"], core.currents["MN1"]
    stacks = {"nmos": nmos_input(tables, process, temp, vdd, level, tail),
              "pmos": pmos_input(tables, process, temp, vdd, level, tail),
              "nmos shifted": nmos_input(tables, process, temp, vdd, level, tail, shift),
              "folded": folded_input(tables, process, temp, vdd, level, tail),
              "shifted": folded_input(tables, process, temp, vdd, level, tail, shift),
              "wide": folded_input(tables, process, temp, vdd, level, tail, shift, WIDE_FOLD)}
    return AmplifierPoint(core, stacks)


def amplifier_circuit(context, corner_name, temp, inputs="nmos"):
    """Small-signal core with an ideal amplifier from xd and NG to PG, which carries its input pair's noise."""
    corner = context.corner(corner_name)
    core = amplifier_core(context, corner, temp)
    tables, process, currents = context.tables, corner.process, core.currents
    circuit = Circuit()

    # core without MA and MP3
    circuit.mos(tables, process, temp, "MP1", PMOS_UNIT, ("NG", "PG", "VDD", "VDD"), TRIAL["mp1"], currents["MP"])
    circuit.mos(tables, process, temp, "MP2", PMOS_UNIT, ("xd", "PG", "VDD", "VDD"), TRIAL["mp2"], currents["MP"])
    circuit.mos(tables, process, temp, "MN1", NMOS_PAIR, ("NG", "NG", "VSS", "VSS"), TRIAL["mn1"], currents["MN1"])
    circuit.mos(tables, process, temp, "MN2", NMOS_PAIR, ("xd", "NG", "ns", "VSS"), TRIAL["mn2"], currents["MN2"])
    circuit.resistor("R", ("ns", "VSS"), core.drop / (currents["MN2"] * TRIAL["mn2"]), temp)
    circuit.mos(tables, process, temp, "copy", PMOS_UNIT, ("OUT0", "PG", "VDD", "VDD"), 1, currents["MP"])

    # amplifier of the study deck: tail at MN1's density, 4 input units a side, one load unit a side
    tail = currents["MN1"]
    input_unit, load_unit = (NMOS_PAIR, PMOS_UNIT) if inputs == "nmos" else (PMOS_PAIR, NMOS_PAIR)
    if inputs not in ("nmos", "pmos"):
        raise ModelError(f"amplifier inputs '{inputs}' are not nmos or pmos")
    pair = tables.at(input_unit, process, temp, tail / 8)
    load = tables.at(load_unit, process, temp, tail / 2)
    transconductance = 4 * pair["gm"]
    pair_noise = 2 * 4 * (pair["thermal"] + pair["flicker_100"])
    load_noise = 2 * (load["thermal"] + load["flicker_100"])

    # xd above NG must raise PG, so that the loop through MP2 is negative
    circuit.transconductor("amplifier", "PG", "xd", "NG", transconductance, 4 * pair["gds"] + load["gds"], pair_noise)
    extra = {"transconductance": transconductance, "pair_noise": pair_noise, "load_noise": load_noise,
             "input_voltage_noise": pair_noise / transconductance ** 2}
    return circuit, core, extra


def amplifier_noise(context, corner_name, temp, inputs="nmos"):
    circuit, core, extra = amplifier_circuit(context, corner_name, temp, inputs)
    # split the amplifier's part into its input pair and its load
    found = relative_noise(circuit, corner_name, temp, core.current)
    gain = found.gains["amplifier"]
    found.shares["amplifier input pair"] = found.shares.pop("amplifier")
    found.shares["amplifier load"] = extra["load_noise"] * abs(gain) ** 2 / core.current ** 2
    found.total = sum(found.shares.values())

    # gain from the input noise voltage to OUT0, against the output conductances of MN2 and MP2
    mn2 = next(device for device in circuit.devices if device.name == "MN2")
    mp2 = next(device for device in circuit.devices if device.name == "MP2")
    resistance = core.drop / (core.currents["MN2"] * TRIAL["mn2"])
    degenerated = mn2.values["gds"] / (1 + (mn2.values["gm"] + mn2.values["gmbs"] + mn2.values["gds"]) * resistance)
    extra.update(voltage_gain=abs(gain) * extra["transconductance"], mn2_gds=degenerated, mp2_gds=mp2.values["gds"])
    found.extra = extra
    return found


@dataclass
class AmplifierAnalysis:
    points: list
    shift: float
    noise: dict


def analyse_amplifier(context, say=print):
    """Stacks of the amplifier forms at every corner and temperature at 1.1 V, and the amplifier core's noise."""
    # find the least rise of the inputs over every point first
    say("variants: amplifier stacks")
    shifts = []
    for corner, temp, mode in context.points():
        core = amplifier_core(context, corner, temp, mode)
        shifts.append(least_shift(context.tables, corner.process, temp, core.voltages["NG"], core.currents["MN1"]))
    shift = math.ceil(max(shifts) * 1e3) / 1e3
    points = [amplifier_point(context, corner, temp, mode, shift=shift) for corner, temp, mode in context.points()]
    say("variants: amplifier noise")
    noise = {inputs: [amplifier_noise(context, corner, temp, inputs) for corner, temp in NOISE_POINTS]
             for inputs in ("nmos", "pmos")}
    return AmplifierAnalysis(points, shift, noise)


# Markdown


def millivolts(value):
    return f"{value * 1e3:.0f}"


def where(point):
    device, value = point.least
    return f"{millivolts(value)} mV ({device} at {point.corner}, {point.temp:g} C, {point.mode} resistance)"


def share_text(value):
    return f"{value:.3f}" if value >= 1e-3 else f"{value:.2g}"


def by_row(points):
    """Group points by corner and temperature, every resistor mode together."""
    rows = {}
    for point in points:
        key = (point.corner, point.temp) if isinstance(point, Point) else (point.core.corner, point.core.temp)
        rows.setdefault(key, []).append(point)
    return rows


def share_table(columns, titles):
    groups = sorted({group for figure in columns for group in figure.shares},
                    key=lambda group: -max(figure.shares.get(group, 0.0) / figure.total for figure in columns))
    lines = ["| Group | " + " | ".join(f"{title} (/Hz) | Share" for title in titles) + " |",
             "|---" * (1 + 2 * len(titles)) + "|"]
    for group in groups:
        cells = [f"{figure.shares.get(group, 0.0):.3g} | {share_text(figure.shares.get(group, 0.0) / figure.total)}"
                 for figure in columns]
        lines.append(f"| {group} | " + " | ".join(cells) + " |")
    lines.append("| total | " + " | ".join(f"{figure.total:.3g} | 1" for figure in columns) + " |")
    return lines


def point_title(corner, temp):
    return f"{corner}, {temp:g} C"


def pair_lines(analysis):
    """Markdown of the PMOS pair."""
    design, points = analysis.design, analysis.points
    worst = worst_point(points)
    trial = worst_point(analysis.trial)
    design_point = next(point for point in points if (point.corner, point.temp, point.mode)
                        == (DESIGN_POINT[0], DESIGN_POINT[1], "simulated"))
    trial_design = next(point for point in analysis.trial if (point.corner, point.temp, point.mode)
                        == (DESIGN_POINT[0], DESIGN_POINT[1], "simulated"))
    mirror_noise, pmos_noise = analysis.noise["mirror"], analysis.noise["pmos"]
    room = holds(worst.margins)
    open_cells = [(key, found) for key, found in analysis.sweep.items() if not isinstance(found, Exception)]
    closed = [key for key, found in open_cells if not holds(found[1].margins)]
    outside = [key for key, found in analysis.sweep.items() if isinstance(found, Exception)]
    unit_room = [chosen for chosen, found in analysis.choices if holds(found.margins)]

    lines = ["## PMOS pair", "",
             f"The PMOS pair mirrors the replica core. MP2 ({design.mp2:g} units of {name(design.pair)}) is the diode "
             f"on PGp with R from VDD to its source and its n-well on VDD, MP1 ({design.mp1:g} units) copies PGp into "
             f"xdp, MA' ({design.ma:g} units of the pair unit) has its gate on xdp and feeds MN3, and the NMOS mirror "
             f"on NGn ({name(design.mirror)}, MN1 : MN2 : MN3 = {design.mn1:g} : {design.mn2:g} : {design.mn3:g}) "
             f"sinks the currents of MP1 and MP2, so K = {design.k:g}. In the same tables the second trial's "
             f"replica core carries {trial_design.current * 1e6:.2f} uA per PMOS unit at tt, 27 C with "
             f"{millivolts(trial_design.drop)} mV across R. "
             + (f"The PMOS pair cannot hold that drop at K = {design.k:g}. " if analysis.least_drop[0] > trial_design.drop
                else f"The PMOS pair could hold that drop at K = {design.k:g}, but is drawn for the current instead. ")
             + f"Its loop holds at least {millivolts(analysis.least_drop[0])} mV at the lowest current that the tables "
             f"reach ({analysis.least_drop[1] * 1e9:.0f} nA in MP2), where the pfet unit has a gm/ID of "
             f"{analysis.slopes['pfet_01v8_lvt']:.1f} /V against {analysis.slopes['nfet_01v8_lvt']:.1f} /V for the "
             f"nfet pair unit at the same current, so its drop per decade of K is larger. R is therefore drawn for the trial's current, "
             f"{design_point.current * 1e6:.2f} uA in MP2 at tt, 27 C, which takes {design.resistance / 1e3:.1f} kohm "
             f"and {millivolts(design_point.drop)} mV. R follows res_xhigh_po at every corner, temperature and "
             f"resistor mode, and the sweep below covers the trial's drop at other ratios.",
             "",
             f"The least VDS - VDSAT at 1.1 V is {where(worst)}, so the pair "
             + ("leaves 50 mV on every device at every corner and temperature." if room else
                "misses the 50 mV that every device must keep.")
             + f" MA' is a replica of MP1 (one unit and one density), so xdp sits at PGp and MN1 keeps the margin "
             f"of MN2. The replica "
             f"core of the second trial keeps {where(trial)} in the same model, which leaves out its series devices. "
             f"Each figure below is the lower of the simulated and the card resistance.",
             "",
             "| Corner | Temp (C) | I2 (uA) | Drop (mV) | MN2 (mV) | MN1 (mV) | MA' (mV) | MP1 (mV) | MP2 (mV) "
             "| MN3 (mV) | Least (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, temp), found in by_row(points).items():
        low = min(found, key=lambda point: point.least[1])
        cells = [millivolts(min(point.margins[device] for point in found)) for device in PAIR_DEVICES]
        lines.append(f"| {corner} | {temp:g} | {low.current * 1e6:.2f} | {millivolts(low.drop)} | "
                     + " | ".join(cells) + f" | {millivolts(low.least[1])} ({low.least[0]}) |")

    lines += ["",
              "The sweep holds the mirror at the trial's current and draws MP2 for the density in the header and "
              "MP1 for the drop in the first column at tt, 27 C, with unit counts that need not be whole. Each cell "
              "gives the least VDS - VDSAT over every corner, temperature and resistor mode at 1.1 V, the device "
              "that sets it and the K that the design needs.",
              "",
              "| Drop at tt, 27 C (mV) | " + " | ".join(f"MP2 at {density * 1e9:g} nA" for density in SWEEP_DENSITIES)
              + " |", "|---" * (1 + len(SWEEP_DENSITIES)) + "|"]
    for drop in SWEEP_DROPS:
        cells = []
        for density in SWEEP_DENSITIES:
            found = analysis.sweep[(drop, density)]
            if isinstance(found, NoState):
                cells.append(f"no state at {found.where}")
            elif isinstance(found, Exception):
                cells.append("outside the tables")
            else:
                device, value = found[1].least
                cells.append(f"{millivolts(value)} ({device}, K = {found[0].k:.3g})")
        lines.append(f"| {millivolts(drop)} | " + " | ".join(cells) + " |")
    lowest = min(open_cells, key=lambda item: item[1][1].least[1])
    if closed:
        lines += ["", f"{len(closed)} of {len(open_cells)} swept designs with a state inside the tables miss 50 mV: "
                  + ", ".join(f"{millivolts(drop)} mV at {density * 1e9:g} nA" for drop, density in closed) + "."]
    else:
        lines += ["", f"Every one of the {len(open_cells)} swept designs with a state inside the tables keeps 50 mV, "
                  f"the least being {millivolts(lowest[1][1].least[1])} mV ({lowest[1][1].least[0]}) at "
                  f"{millivolts(lowest[0][0])} mV and {lowest[0][1] * 1e9:g} nA."]
    stateless = [key for key in outside if isinstance(analysis.sweep[key], NoState)]
    if stateless:
        lines[-1] += (f" {len(stateless)} cells have no state inside the current range of the tables at some "
                      "corner, the first of which is named in the cell.")
    if len(outside) > len(stateless):
        lines[-1] += (f" {len(outside) - len(stateless)} cells need an MP1 density outside the device tables and "
                      "were not evaluated.")

    lines += ["", "At the trial's areas and current, other units of the same gate area give:", "",
              "| Pair unit (um) | Mirror unit (um) | R (kohm) | Least VDS - VDSAT |", "|---|---|---|---|"]
    for chosen, found in analysis.choices:
        lines.append(f"| {size(chosen.pair)} | {size(chosen.mirror)} | {chosen.resistance / 1e3:.1f} | {where(found)} |")

    def parts(figure, groups):
        return sum(figure.shares.get(group, 0.0) for group in groups) / figure.total

    lines += ["",
              "The noise is the relative noise at 100 Hz of one NMOS mirror unit on NGn, which plays the part of the "
              "trial's PMOS copy of PG. One PMOS pair unit on PGp (undegenerated, at MP1's density) would instead give "
              + " and ".join(f"{figure.total:.3g} /Hz at {point_title(figure.corner, figure.temp)}"
                             for figure in pmos_noise)
              + ". The pair (MP1, MP2 and R) carries "
              + " and ".join(f"{share_text(parts(figure, PAIR_GROUPS))}" for figure in mirror_noise)
              + " of the noise at these points, and the mirror (MN1, MN2, MN3 and the copy) "
              + " and ".join(f"{share_text(parts(figure, MIRROR_GROUPS))}" for figure in mirror_noise)
              + ". The trial's replica core gives "
              + " and ".join(f"{figure.total:.3g} /Hz at {point_title(figure.corner, figure.temp)}"
                             for figure in analysis.trial_noise)
              + " in the same model, with the thermal noise of R as 4kT/R. Every noise figure is taken with the "
              "simulated resistance. The tables are at |VDS| = 0.6 V, so the noise does not depend on the supply "
              "here.", ""]
    lines += share_table(mirror_noise, [f"PMOS pair, {point_title(figure.corner, figure.temp)}"
                                        for figure in mirror_noise])
    lines += [""] + share_table(analysis.trial_noise, [f"Second trial, {point_title(figure.corner, figure.temp)}"
                                                       for figure in analysis.trial_noise])

    worst_noise = max(mirror_noise, key=lambda figure: figure.total)
    trial_worst = max(analysis.trial_noise, key=lambda figure: figure.total)
    spare = min(min(point.margins["MN1"], point.margins["MN2"]) for point in points) - HEADROOM
    setters = sorted({analysis.sweep[key][1].least[0] for key in closed})
    closing = (f"In the sweep the margin closes only where a large drop meets a dense MP2, set by "
               f"{' and '.join(setters)}. " if closed else "The margin stays open across the sweep. ")
    lines += ["", "### Verdict", ""]
    if room:
        lines.append(f"The PMOS pair leaves room. At the trial's areas every device keeps at least "
                     f"{millivolts(worst.least[1])} mV at 1.1 V and {len(unit_room)} of {len(analysis.choices)} unit "
                     f"choices hold. {closing}It is therefore modelled like the replica core, as the variant pmos_pair of the "
                     f"block model, and checked against the chain in the trial sizings above. Its noise at the trial's areas is "
                     f"{worst_noise.total:.3g} /Hz at worst ({point_title(worst_noise.corner, worst_noise.temp)}), "
                     f"against {trial_worst.total:.3g} /Hz for the trial, because the NMOS mirror, not the pair, "
                     f"now carries the noise. MN1 and MN2 keep {millivolts(spare)} mV beyond the 50 mV at "
                     f"every point, which is the room that a degeneration of the NMOS mirror may take. Its effect on "
                     f"the noise was not computed here.")
    else:
        lines.append(f"The PMOS pair leaves no room at the trial's areas (least {where(worst)}), and this analysis "
                     f"is its result. Its noise there would be {worst_noise.total:.3g} /Hz at worst.")
    return lines


def amplifier_forms(shift):
    return (("nmos", "NMOS-input pair"), ("pmos", "PMOS-input pair"),
            ("nmos shifted", f"NMOS-input pair, inputs {millivolts(shift)} mV up"),
            ("folded", "Folded cascode"),
            ("shifted", f"Folded cascode, inputs {millivolts(shift)} mV up"),
            ("wide", f"Folded cascode, inputs {millivolts(shift)} mV up, {WIDE_FOLD}-unit sources and cascodes"))


def form_summary(points, key):
    """Least margin of a form over every point, and the points where it reaches the PG level."""
    worst = min(points, key=lambda point: least(point.stacks[key].margins)[1])
    missed = [point for point in points if not point.stacks[key].reaches(point.core.voltages["PG"])]
    return worst, least(worst.stacks[key].margins), missed


def form_table(rows, forms, detail=()):
    """One row a corner and temperature, with the margins named in detail or the least, and the output range."""
    heads = []
    for _, title in forms:
        heads += [f"{title}, {device} (mV)" for device in detail] or [f"{title}, least (mV)"]
        heads.append(f"{title}, output (V)")
    lines = ["| Corner | Temp (C) | PG needed (V) | " + " | ".join(heads) + " |", "|---" * (3 + len(heads)) + "|"]
    for (corner, temp), found in rows.items():
        levels = sorted(point.core.voltages["PG"] for point in found)
        cells = [f"{levels[0]:.3f}" if levels[-1] - levels[0] < 5e-4 else f"{levels[0]:.3f} to {levels[-1]:.3f}"]
        for key, _ in forms:
            stacks = [point.stacks[key] for point in found]
            if detail:
                cells += [millivolts(min(stack.margins[device] for stack in stacks)) for device in detail]
            else:
                device, value = min((least(stack.margins) for stack in stacks), key=lambda item: item[1])
                cells.append(f"{millivolts(value)} ({device})")
            low, high = max(stack.low for stack in stacks), min(stack.high for stack in stacks)
            if low > high:
                cells.append("none")
            elif all(holds(stack.margins) for stack in stacks):
                cells.append(f"{low:.3f} to {high:.3f}")
            else:
                cells.append(f"({low:.3f} to {high:.3f})")
        lines.append(f"| {corner} | {temp:g} | " + " | ".join(cells) + " |")
    return lines


def amplifier_lines(analysis):
    """Markdown of the amplifier variant."""
    points = analysis.points
    rows = by_row(points)
    nmos_noise, pmos_noise = analysis.noise["nmos"], analysis.noise["pmos"]
    forms = amplifier_forms(analysis.shift)
    titles = dict(forms)
    summary = {key: form_summary(points, key) for key, _ in forms}
    core_worst = worst_point([point.core for point in points])
    pg_low = min(points, key=lambda point: point.core.voltages["PG"])
    pg_high = max(points, key=lambda point: point.core.voltages["PG"])

    def form_text(key):
        worst, (device, value), missed = summary[key]
        text = (f"{titles[key]}: least {millivolts(value)} mV ({device} at {worst.core.corner}, {worst.core.temp:g} C, "
                f"{worst.core.mode} resistance)")
        if not missed:
            return text + ", reaches the PG level at every point"
        return text + f", misses the PG level at {len(missed)} of {len(points)} points"

    def missed_text(key):
        keys = sorted({(point.core.corner, point.core.temp) for point in summary[key][2]})
        return ", ".join(f"{corner} at {temp:g} C" for corner, temp in keys)

    lines = ["## Amplifier", "",
             "The amplifier variant keeps the pair and the PMOS units of the second trial (MN1 4 and MN2 16 units of "
             f"{size(NMOS_PAIR)}, MP1 : MP2 = 4 : 1 units of {size(PMOS_UNIT)}, R of {SEGMENTS} segments of "
             f"{RESISTOR.device} with l = {RESISTOR.l:g} um). MN1 is the diode on NG, MN2 with R feeds xd, and an "
             "amplifier from xd and NG drives PG in place of MA and MP3, so that xd is held at NG. Its inputs then "
             "sit at the VGS of MN1, and PG must reach VDD less the VSG of a PMOS unit at 1.1 V, which ranges from "
             f"{pg_low.core.voltages['PG']:.3f} V ({pg_low.core.corner}, {pg_low.core.temp:g} C) to "
             f"{pg_high.core.voltages['PG']:.3f} V ({pg_high.core.corner}, {pg_high.core.temp:g} C). The core devices "
             f"themselves keep at least {where(core_worst)}.",
             "",
             f"The amplifier's tail carries the current of one MN1 unit, and each side has 4 input units of "
             f"{size(NMOS_PAIR)} and one load unit, as in the study deck. The NMOS-input pair has a tail of "
             f"{size(NMOS_PAIR)} and loads of {size(PMOS_UNIT)}. The PMOS-input pair has a tail of {size(PMOS_UNIT)}, pfet inputs of "
             f"{size(PMOS_PAIR)} in an n-well on their common source (no body effect, its best case) and loads of "
             f"{size(NMOS_PAIR)}. The folded cascode takes the NMOS pair into PMOS sources (at the tail current) and "
             f"PMOS cascodes (at half of it) of {size(PMOS_UNIT)}, over an NMOS mirror of {size(NMOS_PAIR)} that drives "
             f"PG. Its fold nodes are placed 50 mV above the saturation of the sources, the best case for the inputs. "
             f"The forms named \"inputs {millivolts(analysis.shift)} mV up\" have both inputs raised by that much, the "
             f"least rise that leaves the NMOS tail 50 mV at every point.",
             "",
             *[f"- {form_text(key)}." for key, _ in forms],
             "",
             "Each figure below is at 1.1 V and is the worse of the simulated and the card resistance. The output "
             "range is where the output devices keep 50 mV. It is in parentheses where the tail or the inputs miss "
             "50 mV, so that the form cannot reach it.",
             ""]
    lines += form_table(rows, forms[:2], ("tail", "inputs", "load"))
    lines += [""] + form_table(rows, forms[2:])

    lines += ["",
              "The noise of the amplifier's input pair is taken as an ideal transconductor from xd and NG into PG, "
              "two devices of opposite gm in the small-signal circuit, with the gm of one side of the pair and its "
              "output conductance, and with the drain current noise of both input sides injected into PG. The load's "
              "noise enters at the same place and is listed on its own. The tail's noise is common to both sides and "
              "is left out. The core devices, R (4kT/R) and one PMOS copy of PG give the rest, with the simulated "
              "resistance.", ""]
    lines += share_table(nmos_noise, [f"NMOS inputs, {point_title(figure.corner, figure.temp)}"
                                      for figure in nmos_noise])
    lines += ["",
              "The input noise voltage reaches OUT0 through xd, the drain of MN2 and MP2. Their output conductances "
              "(that of MN2 degenerated by R) are given for comparison with the gain that the small-signal circuit "
              "solves.",
              "",
              "| Inputs | Point | Input noise voltage (V2/Hz) | Gain to OUT0 (A/V) | gds of MN2, degenerated (S) | "
              "gds of MP2 (S) | Input pair (/Hz) | Total (/Hz) |", "|---|---|---|---|---|---|---|---|"]
    for inputs, figures in (("nfet", nmos_noise), ("pfet", pmos_noise)):
        for figure in figures:
            extra = figure.extra
            lines.append(f"| {inputs} | {point_title(figure.corner, figure.temp)} | "
                         f"{extra['input_voltage_noise']:.3g} | {extra['voltage_gain']:.3g} | {extra['mn2_gds']:.3g} | "
                         f"{extra['mp2_gds']:.3g} | {figure.shares['amplifier input pair']:.3g} | "
                         f"{figure.total:.3g} |")

    fits = [key for key, _ in forms if not summary[key][2]]
    pair_share = max(figure.shares["amplifier input pair"] / figure.total for figure in nmos_noise + pmos_noise)
    worst_total = max(nmos_noise + pmos_noise, key=lambda figure: figure.total)
    plain = [key for key in ("nmos", "pmos") if key in fits]
    shift = millivolts(analysis.shift)
    if plain:
        text = f"The {titles[plain[0]]} drives PG to the level the core needs at every point. "
    else:
        tails = {key: sum(not holds({"tail": point.stacks[key].margins["tail"]}) for point in points)
                 for key in ("nmos", "pmos")}
        text = (f"Neither plain pair drives PG to the level the core needs with 50 mV on every device, because the "
                f"tail has no room at the inputs' level (the NMOS tail misses 50 mV at {tails['nmos']} and the PMOS "
                f"tail at {tails['pmos']} of {len(points)} points). ")
    text += ("A folded cascode without a shift holds every device. " if "folded" in fits else
             "A folded cascode without a shift keeps the NMOS tail's problem. ")
    described = {"nmos shifted": "the plain NMOS-input pair",
                 "shifted": "the folded cascode with one-unit sources and cascodes",
                 "wide": f"the folded cascode with {WIDE_FOLD}-unit sources and cascodes"}
    for key, words in described.items():
        if key in fits:
            text += f"With the inputs {shift} mV up, {words} keeps 50 mV on every device and reaches PG at every point. "
        else:
            text += f"With the inputs {shift} mV up, {words} misses 50 mV or the PG level at {missed_text(key)}. "
    text += ("How the inputs are raised (the level shifter's own devices and headroom), the cascode gate bias and "
             "the phase margin were not checked for any form.")
    noise = (f"The input pair carries at most {share_text(pair_share)} of the noise at the trial's areas, because "
             f"its noise voltage only moves xd, and the core with the amplifier gives {worst_total.total:.3g} /Hz at "
             f"worst ({point_title(worst_total.corner, worst_total.temp)}). ")
    if plain or "folded" in fits:
        noise += "The variant leaves room and should be modelled like the replica core in a later step."
    elif any(key in fits for key in described):
        chosen = " or ".join(described[key] for key in described if key in fits)
        noise += (f"The variant leaves room only with its inputs raised, with {chosen}, and no level shifter was drawn, "
                  "so the variant is not modelled yet and this analysis is its result until the shifter is drawn and "
                  "checked.")
    else:
        noise += "No form checked here leaves room, so this analysis is the variant's result."
    lines += ["", "### Verdict", "", text, "", noise]
    return lines


def name(unit):
    return f"{unit.device} {size(unit)} um"


def size(unit):
    return f"{unit.w:g}/{unit.l:g}"


def markdown(pair, amplifier):
    corners = ", ".join(dict.fromkeys(point.corner for point in pair.points))
    found = [f"{temp:g}" for temp in sorted({point.temp for point in pair.points})]
    temperatures = ", ".join(found[:-1]) + f" and {found[-1]}" if len(found) > 1 else found[0]
    lines = ["# Other core variants", "",
             f"Both variants are computed from the device tables at |VDS| = 0.6 V, at the corners {corners}, at "
             f"{temperatures} C, and with the simulated and the card resistance of res_xhigh_po. Every device must keep "
             "50 mV of VDS - VDSAT at 1.1 V. The series devices in the drains of the PMOS units are left out of both "
             "stacks.", ""]
    return lines + pair_lines(pair) + [""] + amplifier_lines(amplifier)


def report(kit=None, jobs=None, say=print):
    """Build the tables, run both analyses and return them with their Markdown lines."""
    found = context(kit, jobs=jobs, say=say)
    pair = analyse_pair(found, say)
    amplifier = analyse_amplifier(found, say)
    return pair, amplifier, markdown(pair, amplifier)


def main(argv=None):
    start = time.monotonic()
    say = lambda line: print(line, file=sys.stderr, flush=True)
    _, _, lines = report(say=say)
    print("\n".join(lines))
    say(f"variants: done in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
