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
TAIL_CHOICES = tuple(Unit("nfet_01v8_lvt", w, l) for w, l in ((1.0, 20.0), (1.0, 10.0), (1.0, 5.0), (2.0, 4.0),
                                                               (5.0, 4.0)))
INPUT_CHOICES = tuple(Unit("nfet_01v8_lvt", w, l) for w, l in ((5.0, 4.0), (10.0, 2.0), (10.0, 1.0), (20.0, 1.0)))
UNITS = tuple(dict.fromkeys((NMOS_PAIR, PMOS_UNIT, PMOS_PAIR, NMOS_MIRROR, *PAIR_CHOICES[1:], *MIRROR_CHOICES[1:],
                             *TAIL_CHOICES, *INPUT_CHOICES)))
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

# Sweep of the NMOS-input amplifier, one tail unit and one load unit a side
INPUT_COUNTS = (1, 2, 4, 8, 16)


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


def aspect(unit):
    return unit.w / unit.l


@dataclass(frozen=True)
class AmplifierDesign:
    """NMOS-input amplifier with its tail on NG, counts in units (the inputs and the load a side)."""
    tail: Unit
    tail_count: int
    inputs: Unit
    input_count: int
    load: Unit = PMOS_UNIT
    load_count: int = 1

    @property
    def area(self):
        """Gate area of the amplifier (um2)."""
        devices = ((self.tail, self.tail_count), (self.inputs, 2 * self.input_count), (self.load, 2 * self.load_count))
        return sum(count * unit.w * unit.l for unit, count in devices)

    @property
    def nominal_ratio(self):
        """How far below MN1's density the inputs run if the tail current follows its W/L at NG."""
        return 2 * self.input_count * aspect(self.inputs) / (self.tail_count * aspect(self.tail))


STUDY_DECK = AmplifierDesign(NMOS_PAIR, 1, NMOS_PAIR, 4)


def amplifier_designs():
    return [AmplifierDesign(tail, 1, inputs, count) for tail in TAIL_CHOICES for inputs in INPUT_CHOICES
            for count in INPUT_COUNTS]


class OutsideTables(ModelError):
    """An amplifier device whose bias lies outside its device table."""

    def __init__(self, message, device, where):
        super().__init__(message)
        self.device = device
        self.where = where


def inside(tables, unit, process, temp, current, device, where):
    """Table values of a device, refusing a current outside its table as OutsideTables."""
    _, logs, _, _ = tables.curve(unit, process, temp)
    if not (math.isfinite(current) and current > 0):
        raise ModelError(f"{device} current {current!r} at {where}")
    if not logs[0] <= math.log(current) <= logs[-1]:
        raise OutsideTables(f"{device} ({size(unit)}) at {current:.3g} A per unit is outside its table, "
                            f"{math.exp(logs[0]):.3g} A to {math.exp(logs[-1]):.3g} A, at {where}", device, where)
    return tables.at(unit, process, temp, current)


def tail_current(tables, design, process, temp, level, where):
    """Current of the tail with its gate on NG, read from its own table."""
    _, _, values, _ = tables.curve(design.tail, process, temp)
    if not math.isfinite(level):
        raise ModelError(f"NG level {level!r} at {where}")
    if not values["vgs"][0] <= level <= values["vgs"][-1]:
        raise OutsideTables(f"tail ({size(design.tail)}) at VGS {level:.3f} V is outside its table, "
                            f"{values['vgs'][0]:.3f} V to {values['vgs'][-1]:.3f} V, at {where}", "tail", where)
    return design.tail_count * tables.current_at(design.tail, process, temp, level)


@dataclass
class Stack:
    """An amplifier's VDS - VDSAT and the output range that keeps every device 50 mV in saturation."""
    margins: dict
    low: float
    high: float
    currents: dict = field(default_factory=dict)

    def reaches(self, level):
        return holds(self.margins) and self.low <= level <= self.high

    def room(self, level):
        """Distance of the output level inside the range, negative outside."""
        return min(level - self.low, self.high - level)


def nmos_stack(vdd, level, inputs, bottom, load):
    """NMOS pair with its body on VSS over a tail, PMOS mirror load, from the table values of each device."""
    source = (level - inputs["vgs"]) / (1 + inputs["gmbs"] / inputs["gm"])
    margins = {"tail": stack_margin(source, bottom["vdsat"]),
               "inputs": stack_margin(vdd - load["vgs"] - source, inputs["vdsat"]),
               "load": stack_margin(load["vgs"], load["vdsat"])}
    return Stack(margins, source + inputs["vdsat"] + HEADROOM, vdd - load["vdsat"] - HEADROOM)


def nmos_input(tables, process, temp, vdd, level, tail):
    """NMOS pair of the study deck: 4 units a side, a tail of one unit at MN1's current, one PMOS load unit."""
    return nmos_stack(vdd, level, tables.at(NMOS_PAIR, process, temp, tail / 8),
                      tables.at(NMOS_PAIR, process, temp, tail), tables.at(PMOS_UNIT, process, temp, tail / 2))


def sized_input(tables, process, temp, vdd, level, design, where=None):
    """NMOS pair of a design, its tail current set by the tail's own table at VGS = NG."""
    where = where or point_title(process, temp)
    tail = tail_current(tables, design, process, temp, level, where)
    currents = {"tail": tail / design.tail_count, "inputs": tail / (2 * design.input_count),
                "load": tail / (2 * design.load_count)}
    bottom = inside(tables, design.tail, process, temp, currents["tail"], "tail", where)
    inputs = inside(tables, design.inputs, process, temp, currents["inputs"], "inputs", where)
    load = inside(tables, design.load, process, temp, currents["load"], "load", where)
    stack = nmos_stack(vdd, level, inputs, bottom, load)
    stack.currents = {**currents, "total": tail}
    return stack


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


def folded_input(tables, process, temp, vdd, level, tail):
    """NMOS pair folded into PMOS sources and cascodes of one unit each, over an NMOS mirror that drives the output.

    The fold nodes are taken at the highest level that leaves the PMOS sources 50 mV, which is the best
    case for the input devices; the cascode gate bias is not part of the stack.
    """
    inputs = tables.at(NMOS_PAIR, process, temp, tail / 8)
    source = (level - inputs["vgs"]) / (1 + inputs["gmbs"] / inputs["gm"])
    bottom = tables.at(NMOS_PAIR, process, temp, tail)
    fold = tables.at(PMOS_UNIT, process, temp, tail)
    cascode = tables.at(PMOS_UNIT, process, temp, tail / 2)
    mirror = tables.at(NMOS_PAIR, process, temp, tail / 2)
    node = vdd - fold["vdsat"] - HEADROOM
    margins = {"tail": stack_margin(source, bottom["vdsat"]), "inputs": stack_margin(node - source, inputs["vdsat"]),
               "cascode": stack_margin(node - mirror["vgs"], cascode["vdsat"]),
               "mirror": stack_margin(mirror["vgs"], mirror["vdsat"])}
    return Stack(margins, mirror["vdsat"] + HEADROOM, node - cascode["vdsat"] - HEADROOM)


@dataclass
class AmplifierPoint:
    core: Point
    stacks: dict


def amplifier_point(context, corner, temp, mode="simulated", vdd=LOW_SUPPLY):
    core = amplifier_core(context, corner, temp, mode, vdd)
    tables, process, level, tail = context.tables, corner.process, core.voltages["NG"], core.currents["MN1"]
    stacks = {"nmos": nmos_input(tables, process, temp, vdd, level, tail),
              "pmos": pmos_input(tables, process, temp, vdd, level, tail),
              "folded": folded_input(tables, process, temp, vdd, level, tail)}
    return AmplifierPoint(core, stacks)


def density_below(core, design, current):
    """How far below the density of an MN1 unit, per W/L, inputs of a design at current per unit run."""
    return (core.currents["MN1"] / aspect(NMOS_PAIR)) / (current / aspect(design.inputs))


@dataclass
class DesignResult:
    """A design's stack at every point, or the point where it leaves the tables."""
    design: AmplifierDesign
    points: list = field(default_factory=list)
    outside: OutsideTables = None
    ratios: tuple = None

    @property
    def fits(self):
        return self.outside is None and all(stack.reaches(core.voltages["PG"]) for core, stack in self.points)

    @property
    def least(self):
        """Least VDS - VDSAT over every point, its device and its core point."""
        found = [(*least(stack.margins), core) for core, stack in self.points]
        if not found:
            raise ModelError(f"design {design_title(self.design)} has no points inside the tables")
        return min(found, key=lambda item: item[1])

    @property
    def room(self):
        """Least room of the output range around the PG level, its core point and stack."""
        if not self.points:
            raise ModelError(f"design {design_title(self.design)} has no points inside the tables")
        return min(((stack.room(core.voltages["PG"]), core, stack) for core, stack in self.points),
                   key=lambda item: item[0])

    @property
    def slack(self):
        """The lower of the margin beyond 50 mV and the output room, which is negative where the design misses."""
        return min(self.least[1] - HEADROOM, self.room[0])


def design_ratios(context, design, core):
    """Tail current against an MN1 unit and the inputs' density below MN1's at one core point, or None."""
    process = context.corner(core.corner).process
    try:
        tail = tail_current(context.tables, design, process, core.temp, core.voltages["NG"],
                            point_title(core.corner, core.temp))
    except OutsideTables:
        return None
    return tail / core.currents["MN1"], density_below(core, design, tail / (2 * design.input_count))


def evaluate_design(context, design, cores):
    """Stack of a design at each core point, or the first point that leaves the tables.

    The ratios of the tail current to an MN1 unit and of MN1's density to the inputs' are kept for the
    core at tt, 27 C, and are None where the tail's table does not reach NG there.
    """
    design_core = next((core for core in cores if (core.corner, core.temp, core.mode)
                        == (DESIGN_POINT[0], DESIGN_POINT[1], "simulated")), None)
    ratios = design_ratios(context, design, design_core) if design_core else None
    points = []
    for core in cores:
        process = context.corner(core.corner).process
        try:
            stack = sized_input(context.tables, process, core.temp, core.vdd, core.voltages["NG"], design,
                                point_title(core.corner, core.temp))
        except OutsideTables as exc:
            return DesignResult(design, [], exc, ratios)
        points.append((core, stack))
    return DesignResult(design, points, None, ratios)


def smallest(results):
    """The fitting design of least gate area, the one with more margin first among equal areas, or None."""
    fitting = [result for result in results if result.fits]
    if not fitting:
        return None
    return min(fitting, key=lambda result: (result.design.area, -result.least[1]))


def best_miss(results):
    evaluated = [result for result in results if result.outside is None]
    if not evaluated:
        raise ModelError("no amplifier design of the sweep stays inside the tables")
    return max(evaluated, key=lambda result: result.slack)


def core_circuit(context, corner, temp):
    """Small-signal core without MA and MP3, with one PMOS copy of PG into OUT0."""
    core = amplifier_core(context, corner, temp)
    tables, process, currents = context.tables, corner.process, core.currents
    circuit = Circuit()
    circuit.mos(tables, process, temp, "MP1", PMOS_UNIT, ("NG", "PG", "VDD", "VDD"), TRIAL["mp1"], currents["MP"])
    circuit.mos(tables, process, temp, "MP2", PMOS_UNIT, ("xd", "PG", "VDD", "VDD"), TRIAL["mp2"], currents["MP"])
    circuit.mos(tables, process, temp, "MN1", NMOS_PAIR, ("NG", "NG", "VSS", "VSS"), TRIAL["mn1"], currents["MN1"])
    circuit.mos(tables, process, temp, "MN2", NMOS_PAIR, ("xd", "NG", "ns", "VSS"), TRIAL["mn2"], currents["MN2"])
    circuit.resistor("R", ("ns", "VSS"), core.drop / (currents["MN2"] * TRIAL["mn2"]), temp)
    circuit.mos(tables, process, temp, "copy", PMOS_UNIT, ("OUT0", "PG", "VDD", "VDD"), 1, currents["MP"])
    return circuit, core


def amplifier_circuit(context, corner_name, temp, inputs="nmos"):
    """Small-signal core with an ideal amplifier from xd and NG to PG, which carries its input pair's noise."""
    corner = context.corner(corner_name)
    circuit, core = core_circuit(context, corner, temp)
    tables, process, currents = context.tables, corner.process, core.currents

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


def design_circuit(context, design, corner_name, temp):
    """Small-signal core with the amplifier of a design drawn device by device, its tail included."""
    corner = context.corner(corner_name)
    circuit, core = core_circuit(context, corner, temp)
    tables, process = context.tables, corner.process
    stack = sized_input(tables, process, temp, core.vdd, core.voltages["NG"], design, point_title(corner_name, temp))
    currents = stack.currents

    # xd on the diode side of the load, so that xd above NG raises PG
    circuit.mos(tables, process, temp, "tail", design.tail, ("tail", "NG", "VSS", "VSS"), design.tail_count,
                currents["tail"], "amplifier tail")
    pair = circuit.mos(tables, process, temp, "input on xd", design.inputs, ("mirror", "xd", "tail", "VSS"),
                       design.input_count, currents["inputs"], "amplifier input pair")
    circuit.mos(tables, process, temp, "input on NG", design.inputs, ("PG", "NG", "tail", "VSS"),
                design.input_count, currents["inputs"], "amplifier input pair")
    circuit.mos(tables, process, temp, "load diode", design.load, ("mirror", "mirror", "VDD", "VDD"),
                design.load_count, currents["load"], "amplifier load")
    circuit.mos(tables, process, temp, "load on PG", design.load, ("PG", "mirror", "VDD", "VDD"),
                design.load_count, currents["load"], "amplifier load")
    transconductance = design.input_count * pair["gm"]
    pair_noise = 2 * design.input_count * (pair["thermal"] + pair["flicker_100"])
    extra = {"transconductance": transconductance, "pair_noise": pair_noise,
             "input_voltage_noise": pair_noise / transconductance ** 2}
    return circuit, core, extra


def output_conductances(circuit, core, extra, gain):
    """Gain from the input noise voltage to OUT0, against the output conductances of MN2 and MP2."""
    mn2 = next(device for device in circuit.devices if device.name == "MN2")
    mp2 = next(device for device in circuit.devices if device.name == "MP2")
    resistance = core.drop / (core.currents["MN2"] * TRIAL["mn2"])
    degenerated = mn2.values["gds"] / (1 + (mn2.values["gm"] + mn2.values["gmbs"] + mn2.values["gds"]) * resistance)
    extra.update(voltage_gain=abs(gain) * extra["transconductance"], mn2_gds=degenerated, mp2_gds=mp2.values["gds"])
    return extra


def amplifier_noise(context, corner_name, temp, inputs="nmos"):
    circuit, core, extra = amplifier_circuit(context, corner_name, temp, inputs)

    # split the amplifier's part into its input pair and its load
    found = relative_noise(circuit, corner_name, temp, core.current)
    gain = found.gains["amplifier"]
    found.shares["amplifier input pair"] = found.shares.pop("amplifier")
    found.shares["amplifier load"] = extra["load_noise"] * abs(gain) ** 2 / core.current ** 2
    found.total = sum(found.shares.values())
    found.extra = output_conductances(circuit, core, extra, gain)
    return found


def design_noise(context, design, corner_name, temp):
    circuit, core, extra = design_circuit(context, design, corner_name, temp)
    found = relative_noise(circuit, corner_name, temp, core.current)

    # a noise current across one input is its gate noise voltage times that side's gm
    found.extra = output_conductances(circuit, core, extra, found.gains["input on NG"])
    return found


@dataclass
class AmplifierAnalysis:
    points: list
    noise: dict
    sweep: list
    design: AmplifierDesign
    best: DesignResult


def analyse_amplifier(context, say=print):
    """Stacks of the amplifier forms and the sweep of the NMOS-input pair at 1.1 V, and the amplifier core's noise.

    The design field holds the smallest NMOS-input pair that fits at every point, or None; best holds its
    result, or that of the design that misses by least.
    """
    say("variants: amplifier stacks")
    points = [amplifier_point(context, corner, temp, mode) for corner, temp, mode in context.points()]
    cores = [point.core for point in points]

    # sweep the NMOS-input pair and keep the smallest that fits
    designs = amplifier_designs()
    say(f"variants: amplifier sweep of {len(designs)} NMOS-input pairs")
    sweep = [evaluate_design(context, design, cores) for design in designs]
    chosen = smallest(sweep)
    best = chosen or best_miss(sweep)
    for point, (_, stack) in zip(points, best.points):
        point.stacks["sized"] = stack

    say("variants: amplifier noise")
    noise = {inputs: [amplifier_noise(context, corner, temp, inputs) for corner, temp in NOISE_POINTS]
             for inputs in ("nmos", "pmos")}
    noise["sized"] = [design_noise(context, best.design, corner, temp) for corner, temp in NOISE_POINTS]
    noise["study"] = [design_noise(context, STUDY_DECK, corner, temp) for corner, temp in NOISE_POINTS]
    return AmplifierAnalysis(points, noise, sweep, chosen.design if chosen else None, best)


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


def counted(count, noun):
    words = {1: "one", 2: "two", 3: "three", 4: "four", 8: "eight"}
    return f"{words.get(count, count)} {noun}{'' if count == 1 else 's'}"


def design_title(design):
    return (f"tail {design.tail_count} x {size(design.tail)}, inputs {design.input_count} x {size(design.inputs)} "
            f"a side")


def amplifier_forms(design):
    return (("nmos", "NMOS-input pair"), ("pmos", "PMOS-input pair"), ("folded", "Folded cascode"),
            ("sized", f"NMOS-input pair, {design_title(design)}"))


def form_summary(points, key):
    """Least margin of a form over every point, and the points where it reaches the PG level."""
    worst = min(points, key=lambda point: least(point.stacks[key].margins)[1])
    missed = [point for point in points if not point.stacks[key].reaches(point.core.voltages["PG"])]
    return worst, least(worst.stacks[key].margins), missed


def spread(values, digits=3, scale=1.0):
    """A value, or the range of values that differ in the digits shown."""
    low, high = min(values) * scale, max(values) * scale
    text = f"{low:.{digits}f}"
    return text if f"{high:.{digits}f}" == text else f"{text} to {high:.{digits}f}"


def form_table(rows, forms, detail=()):
    """One row a corner and temperature, with the margins named in detail or the least, and the output range."""
    heads = []
    for _, title in forms:
        heads += [f"{title}, {device} (mV)" for device in detail] or [f"{title}, least (mV)"]
        heads.append(f"{title}, output (V)")
    lines = ["| Corner | Temp (C) | PG needed (V) | " + " | ".join(heads) + " |", "|---" * (3 + len(heads)) + "|"]
    for (corner, temp), found in rows.items():
        cells = [spread([point.core.voltages["PG"] for point in found])]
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


def sweep_lines(analysis):
    """One row a swept design, at the point of least margin and the point of least output room."""
    lines = ["| Tail (um) | Inputs (um) | Units a side | Tail / MN1 unit | Inputs below MN1 | Least (mV) | "
             "Output (V) | PG needed (V) | Gate area (um2) | Fits |", "|---" * 10 + "|"]
    for result in analysis.sweep:
        design = result.design
        ratios = result.ratios
        cells = [size(design.tail), size(design.inputs), str(design.input_count)]
        cells += [f"{ratios[0]:.3f}", f"{ratios[1]:.0f}"] if ratios else ["outside", "outside"]
        if result.outside is not None:
            cells += [f"outside the tables ({result.outside.device} at {result.outside.where})", "-", "-",
                      f"{design.area:g}", "no"]
        else:
            device, value, core = result.least
            _, room_core, stack = result.room
            cells += [f"{millivolts(value)} ({device} at {point_title(core.corner, core.temp)})",
                      f"{stack.low:.3f} to {stack.high:.3f} ({point_title(room_core.corner, room_core.temp)})",
                      f"{room_core.voltages['PG']:.3f}", f"{design.area:g}", "yes" if result.fits else "no"]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def design_lines(analysis):
    """One row a corner and temperature for the design of analysis.best, the worse resistor mode."""
    design = analysis.best.design
    lines = ["| Corner | Temp (C) | PG needed (V) | MN1 unit (nA) | Tail (nA) | Inputs below MN1 | Tail (mV) | "
             "Inputs (mV) | Load (mV) | Output (V) |", "|---" * 10 + "|"]
    for (corner, temp), found in by_row(analysis.points).items():
        stacks = [point.stacks["sized"] for point in found]
        ratios = [density_below(point.core, design, stack.currents["inputs"]) for point, stack in zip(found, stacks)]
        cells = [spread([point.core.voltages["PG"] for point in found]),
                 spread([point.core.currents["MN1"] for point in found], 0, 1e9),
                 spread([stack.currents["total"] for stack in stacks], 0, 1e9), spread(ratios, 0)]
        cells += [millivolts(min(stack.margins[device] for stack in stacks)) for device in ("tail", "inputs", "load")]
        low, high = max(stack.low for stack in stacks), min(stack.high for stack in stacks)
        cells.append(f"{low:.3f} to {high:.3f}" if low <= high else "none")
        lines.append(f"| {corner} | {temp:g} | " + " | ".join(cells) + " |")
    return lines


def amplifier_lines(analysis):
    """Markdown of the amplifier variant."""
    points, best = analysis.points, analysis.best
    rows = by_row(points)
    nmos_noise, pmos_noise, sized_noise = analysis.noise["nmos"], analysis.noise["pmos"], analysis.noise["sized"]
    agreement = max(abs(drawn.shares[group] / ideal.shares[group] - 1)
                    for drawn, ideal in zip(analysis.noise["study"], nmos_noise)
                    for group in ("amplifier input pair", "amplifier load"))
    forms = amplifier_forms(best.design)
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

    # sweep coverage
    sweep = analysis.sweep
    evaluated = [result for result in sweep if result.outside is None]
    fitting = [result for result in evaluated if result.fits]
    outside = [result for result in sweep if result.outside is not None]
    nominal = [result.design.nominal_ratio for result in sweep]
    reached = [result.ratios[1] for result in evaluated if result.ratios]
    leaving = {}
    for result in outside:
        leaving[result.outside.device] = leaving.get(result.outside.device, 0) + 1
    tails = {}
    for result in sweep:
        if result.ratios and result.design.tail not in tails:
            tails[result.design.tail] = result.ratios[0] / result.design.tail_count
    departs = max(tails, key=lambda unit: abs(tails[unit] / (aspect(unit) / aspect(NMOS_PAIR)) - 1))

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
             f"In the study deck the amplifier's tail carries the current of one MN1 unit, and each side has 4 input "
             f"units of {size(NMOS_PAIR)} and one load unit. The NMOS-input pair has a tail of {size(NMOS_PAIR)} and "
             f"loads of {size(PMOS_UNIT)}. The PMOS-input pair has a tail of {size(PMOS_UNIT)}, pfet inputs of "
             f"{size(PMOS_PAIR)} in an n-well on their common source (no body effect, its best case) and loads of "
             f"{size(NMOS_PAIR)}. The folded cascode takes the NMOS pair into PMOS sources (at the tail current) and "
             f"PMOS cascodes (at half of it) of {size(PMOS_UNIT)}, over an NMOS mirror of {size(NMOS_PAIR)} that "
             "drives PG. Its fold nodes are placed 50 mV above the saturation of the sources, the best case for the "
             "inputs.",
             "",
             "The sized NMOS-input pair keeps the circuit of the study deck (a tail with its gate on NG and its source "
             "on VSS, an input pair with its body on VSS, a PMOS mirror load with PG on the side of the input on NG) "
             "and sizes its own devices. Its tail current is read from the tail's own table at VGS = NG. The inputs "
             "run below the density of MN1 (current per W/L), and each e-fold lower takes about n UT off their VGS, "
             "which leaves the tail more room. The sweep takes one tail unit of "
             + ", ".join(size(unit) for unit in TAIL_CHOICES[:-1]) + f" or {size(TAIL_CHOICES[-1])}, input units of "
             + ", ".join(size(unit) for unit in INPUT_CHOICES[:-1]) + f" or {size(INPUT_CHOICES[-1])} with "
             + ", ".join(f"{count}" for count in INPUT_COUNTS[:-1]) + f" or {INPUT_COUNTS[-1]} units a side, and one "
             f"load unit of {size(PMOS_UNIT)} a side. By W/L alone this puts the inputs {min(nominal):g} to "
             f"{max(nominal):g} times below the density of MN1. A design is outside the tables where any of its "
             "devices leaves its table at any point, and it is then not evaluated. "
             f"{len(outside)} of the {len(sweep)} designs are outside ("
             + " and ".join(f"{count} by their {device}" for device, count in sorted(leaving.items(),
                                                                                      key=lambda item: -item[1]))
             + f"), so the evaluated designs reach from {min(reached):.0f} to "
             f"{max(reached):.0f} times below MN1 at tt, 27 C. The tail's own table departs from W/L most for "
             f"{size(departs)}, which carries {tails[departs]:.3f} of an MN1 unit at tt, 27 C against "
             f"{aspect(departs) / aspect(NMOS_PAIR):.3f} by W/L.",
             "",
             *[f"- {form_text(key)}." for key, _ in forms],
             "",
             "Each figure below is at 1.1 V and is the worse of the simulated and the card resistance. The output "
             "range is where the output devices keep 50 mV. It is in parentheses where the tail or the inputs miss "
             "50 mV, so that the form cannot reach it.",
             ""]
    lines += form_table(rows, forms[:2], ("tail", "inputs", "load"))
    lines += [""] + form_table(rows, forms[2:3])

    lines += ["",
              "The sweep gives each design's tail current against an MN1 unit and the inputs' density below that of "
              "MN1, both at tt, 27 C, the least VDS - VDSAT over every point and the device that sets it, and the "
              "output range at the point where it leaves PG the least room. The gate area counts the tail, both "
              "input sides and both load units.",
              ""]
    lines += sweep_lines(analysis)
    chosen = "The smallest design that fits" if analysis.design else "The design that misses by the least"
    lines += ["", f"{len(fitting)} of the {len(evaluated)} evaluated designs fit. {chosen} "
              f"({design_title(best.design)}, load {best.design.load_count} x {size(best.design.load)} a side, "
              f"{best.design.area:g} um2) gives at each corner and temperature:", ""]
    lines += design_lines(analysis)

    lines += ["",
              "The noise of the study deck's input pair is taken as an ideal transconductor from xd and NG into PG, "
              "two devices of opposite gm in the small-signal circuit, with the gm of one side of the pair and its "
              "output conductance, and with the drain current noise of both input sides injected into PG. The "
              "load's noise enters at the same place. The sized pair is drawn device by device instead, with xd on "
              "the input of the diode side of the load, so that its tail's noise is included. Drawn the same way, "
              "the study deck's pair gives input pair and load figures within "
              f"{agreement * 100:.2g} % of the transconductor's. The core devices, R (4kT/R) and one PMOS copy of "
              "PG give the rest, with the simulated resistance.", ""]
    lines += share_table(sized_noise, [f"Sized inputs, {point_title(figure.corner, figure.temp)}"
                                       for figure in sized_noise])
    lines += ["",
              "The input noise voltage reaches OUT0 through xd, the drain of MN2 and MP2. Their output conductances "
              "(that of MN2 degenerated by R) are given for comparison with the gain that the small-signal circuit "
              "solves.",
              "",
              "| Inputs | Point | Input noise voltage (V2/Hz) | Gain to OUT0 (A/V) | gds of MN2, degenerated (S) | "
              "gds of MP2 (S) | Input pair (/Hz) | Total (/Hz) |", "|---|---|---|---|---|---|---|---|"]
    for inputs, figures in (("study deck, nfet", nmos_noise), ("study deck, pfet", pmos_noise),
                            (f"sized, {size(best.design.inputs)}", sized_noise)):
        for figure in figures:
            extra = figure.extra
            lines.append(f"| {inputs} | {point_title(figure.corner, figure.temp)} | "
                         f"{extra['input_voltage_noise']:.3g} | {extra['voltage_gain']:.3g} | {extra['mn2_gds']:.3g} | "
                         f"{extra['mp2_gds']:.3g} | {figure.shares['amplifier input pair']:.3g} | "
                         f"{figure.total:.3g} |")

    # verdict
    plain = [key for key in ("nmos", "pmos") if not summary[key][2]]
    if plain:
        text = f"The {titles[plain[0]]} of the study deck drives PG to the level the core needs at every point. "
    else:
        misses = {key: sum(not holds({"tail": point.stacks[key].margins["tail"]}) for point in points)
                  for key in ("nmos", "pmos")}
        text = (f"Neither plain pair of the study deck drives PG to the level the core needs with 50 mV on every "
                f"device, because the tail has no room at the inputs' level (the NMOS tail misses 50 mV at "
                f"{misses['nmos']} and the PMOS tail at {misses['pmos']} of {len(points)} points). ")
    text += ("The folded cascode holds every device. " if not summary["folded"][2] else
             "The folded cascode at the study deck's density keeps the NMOS tail's problem. ")
    device, value, core = best.least
    _, room_core, stack = best.room
    figures = (f"It keeps at least {millivolts(value)} mV ({device} at {point_title(core.corner, core.temp)}) and "
               f"its output reaches from {stack.low:.3f} V to {stack.high:.3f} V where PG must sit at "
               f"{room_core.voltages['PG']:.3f} V ({point_title(room_core.corner, room_core.temp)}), its closest "
               f"point. ")
    worst_noise = max(sized_noise, key=lambda figure: figure.total)
    pair_share = max(figure.shares["amplifier input pair"] / figure.total for figure in sized_noise)
    tail_share = max(figure.shares["amplifier tail"] / figure.total for figure in sized_noise)
    units = (f"a tail of {counted(best.design.tail_count, 'unit')} of {name(best.design.tail)} on NG, "
             f"{counted(best.design.input_count, 'input unit')} of {name(best.design.inputs)} a side and "
             f"{counted(best.design.load_count, 'load unit')} of {name(best.design.load)} a side")
    equal = [result for result in fitting if result.design.area == best.design.area and result.design != best.design]
    if equal:
        units += (" (" + " and ".join(f"{design_title(result.design)}, which keeps {millivolts(result.least[1])} mV,"
                                      for result in equal)
                  + f" {'takes' if len(equal) == 1 else 'take'} the same area)")
    if analysis.design:
        text += (f"Sized on its own, the NMOS-input pair fits in {len(fitting)} of the {len(evaluated)} evaluated "
                 f"designs. The smallest has {units}, {best.design.area:g} um2 of gate of which the loads take "
                 f"{2 * best.design.load_count * best.design.load.w * best.design.load.l:g}. {figures}"
                 f"The variant therefore leaves room with this design, so it is modelled like the replica core, "
                 f"as the variant amplifier of the block model, and checked against the chain in the trial sizings "
                 f"above.")
    else:
        text += (f"No swept design of the NMOS-input pair fits. The closest has {units}, and misses by "
                 f"{millivolts(-best.slack)} mV. {figures}This analysis is therefore the variant's result.")
    noise = (f"With that design the input pair carries at most {share_text(pair_share)} and the tail "
             f"{share_text(tail_share)} of the noise, because the input noise voltage only moves xd and the tail's "
             f"noise is common to both inputs, and the core with the amplifier gives {worst_noise.total:.3g} /Hz at "
             f"worst ({point_title(worst_noise.corner, worst_noise.temp)}). The input offset, the tail's current at "
             "its own VDS (the tables are at 0.6 V) and the phase margin were not checked.")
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
