# Block model of bias and noise

import hashlib
import json
import math
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize

from fukrel import FukrelError, block, characterise, grid, spice, spread

ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "reference"
LIMITS = ROOT / "signoff" / "fukrel_iref.limits.toml"
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
FREQUENCIES = (100.0, 1000.0)
TEMPERATURES = (-40.0, 27.0, 85.0)
NOISE_LIMIT = 1e-12
TABLE_VDS = 0.6
TABLE_TOP = 2e-5
TABLE_POINTS = 25
RESISTOR_LIBRARY = {"low": "ll", "high": "hh"}
RESISTOR_SHEET = {"nom": "parameters_res_nom.spice", "low": "parameters_res_low.spice",
                  "high": "parameters_res_high.spice"}
MODES = ("simulated", "card")

# Series devices sit in the drains of the PMOS units with their gates on VSS,
# so they act as cascodes whose own noise the model leaves out, while the
# headroom counts their drop. The start-up branch is off and the compensation
# only loads xd, so neither enters the model. The chain .noise run keeps all
# of them.
LEFT_OUT = {"startup", "MC"}


class ModelError(FukrelError):
    """A block model that cannot be evaluated."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    resistor: str


def spec_corners(path=LIMITS):
    """Return the corners of the specification."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise ModelError(f"{path}: cannot read the specification ({exc})") from None
    found = []
    for entry in data.get("corner", []):
        process = entry.get("process")
        if process not in ("tt", "ss", "ff", "sf", "fs"):
            raise ModelError(f"{path}: corner {entry.get('name')} has process {process!r}")
        found.append(Corner(entry["name"], process, entry.get("res", "nom")))
    if not found:
        raise ModelError(f"{path}: no [[corner]] entries")
    return found


def corner_by_name(name, path=LIMITS):
    for corner in spec_corners(path):
        if corner.name == name:
            return corner
    raise ModelError(f"corner '{name}' is not one of {', '.join(c.name for c in spec_corners(path))}")


# Device tables


class Tables:
    """Device tables of the unit devices, interpolated in the log of the current."""

    FIELDS = ("vgs", "gm", "gmbs", "gds", "vdsat", "cgg", "cgs", "cgd", "cdb", "thermal", "flicker_100", "flicker_1k",
              "sigma_id")

    # voltages and capacitances are interpolated as they are, the rest in their log
    LINEAR = ("vgs", "vdsat", "cgg", "cgs", "cgd", "cdb")

    def __init__(self, records):
        at = {name: index for index, name in enumerate(characterise.COLUMNS)}
        rows = {}
        for record in records:
            key = (record[at["device"]], record[at["l"]], record[at["finger_width"]], record[at["nf"]],
                   record[at["corner"]], record[at["temp"]])
            rows.setdefault(key, []).append(record)
        self.curves = {}
        for key, found in rows.items():
            found.sort(key=lambda record: record[at["current"]])
            currents = np.array([record[at["id"]] for record in found])
            columns = {name: np.array([record[at[name]] for record in found]) for name in self.FIELDS}
            self.curves[key] = (np.log(currents), columns,
                                {name: column if name in self.LINEAR else np.log(np.maximum(column, 1e-300))
                                 for name, column in columns.items()})

    def curve(self, unit, corner, temp):
        candidate = unit.candidate()
        key = (candidate.device, candidate.l, candidate.finger_width, candidate.nf, corner, float(temp))
        if key not in self.curves:
            raise ModelError(f"no device table for {candidate.name} at {corner}, {temp:g} C")
        return candidate, *self.curves[key]

    def current_at(self, unit, corner, temp, vgs):
        """Return the current per unit at a gate-source voltage, from the same table."""
        candidate, logs, values, _ = self.curve(unit, corner, temp)
        if not values["vgs"][0] <= vgs <= values["vgs"][-1]:
            raise ModelError(f"{candidate.name} at {corner}, {temp:g} C: VGS {vgs:.3f} V is outside the table, "
                             f"{values['vgs'][0]:.3f} V to {values['vgs'][-1]:.3f} V")
        return math.exp(float(np.interp(vgs, values["vgs"], logs)))

    def at(self, unit, corner, temp, current):
        candidate, logs, _, interpolated = self.curve(unit, corner, temp)
        if not np.isfinite(current) or current <= 0 or not logs[0] <= math.log(current) <= logs[-1]:
            raise ModelError(f"{candidate.name} at {corner}, {temp:g} C: {current:.3g} A per unit is outside "
                             f"the table, {math.exp(logs[0]):.3g} A to {math.exp(logs[-1]):.3g} A")
        return TablePoint(logs, interpolated, math.log(current), self.LINEAR)


class TablePoint(dict):
    """One unit's table read at one current, each field interpolated when it is first asked for."""

    def __init__(self, logs, interpolated, point, linear):
        super().__init__()
        self.logs, self.interpolated, self.point, self.linear = logs, interpolated, point, linear

    def __missing__(self, name):
        value = float(np.interp(self.point, self.logs, self.interpolated[name]))
        self[name] = value if name in self.linear else math.exp(value)
        return self[name]


def mos_units(sizing):
    """Every unit whose table the model reads: the devices it holds and the series devices."""
    units = []
    for element in block.elements(sizing):
        if element.kind in ("mos", "series") and element.group not in LEFT_OUT and element.unit not in units:
            units.append(element.unit)
    return units


def table_currents(unit):
    """Currents of a unit's table, three decades below what a unit of W/L = 2 carries at the top."""
    top = TABLE_TOP * min(1.0, unit.w / unit.l / 2)
    return tuple(float(f"{value:.3g}") for value in np.geomspace(top / 1000, top, TABLE_POINTS))


def build_tables(units, corners, kit, jobs=None, cache=CACHE, temperatures=TEMPERATURES, say=print):
    """Characterise every unit at its table currents, one process a corner and current range."""
    ranges = {}
    for unit in units:
        candidate = unit.candidate()
        found = ranges.setdefault(table_currents(unit), [])
        if candidate not in found:
            found.append(candidate)
    records = []
    for currents, candidates in ranges.items():
        bias = grid.Bias(vds=TABLE_VDS, currents=currents, temperatures=tuple(temperatures),
                         corners=tuple(corners), vgs_step=0.005)
        records += characterise.characterise(candidates, bias, kit, corners=corners, jobs=jobs,
                                             cache=Path(cache) / "tables", say=say)
    return Tables(records)


# Resistors


def resistor_card(kit):
    """Return tc1 as (offset, slope on rs), tc2 and the sheet resistance rs of each resistor corner."""
    models = kit.model_lib.parent / "continuous" / "models_resistors.spice"
    text = models.read_text()
    number = r"([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)"
    card = re.search(rf"^\.model resbody r tc1 = \{{{number}\s*([-+])\s*{number}\*sw_sky130_fd_pr__res_xhigh_po_rs\}}"
                     rf"\s*tc2 = {number}", text, re.M)
    if not card:
        raise ModelError(f"{models}: no res_xhigh_po body card of the form tc1 = {{A - B*rs}} tc2 = C")
    offset, sign, slope, tc2 = card.groups()
    slope = float(slope) * (-1 if sign == "-" else 1)
    sheets = {}
    for name, file_name in RESISTOR_SHEET.items():
        path = kit.model_lib.parent / "continuous" / file_name
        found = re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs = \{([\d.]+)\+corner_factor\*([-\d.]+)\}", path.read_text())
        if not found:
            raise ModelError(f"{path}: no sheet resistance of res_xhigh_po")
        sheets[name] = float(found[1]) + float(found[2])
    return float(offset), slope, float(tc2), sheets


def resistances(units, corners, kit, cache=CACHE, temperatures=TEMPERATURES):
    """Simulate each resistor segment at every resistor corner and temperature."""
    libraries = sorted({RESISTOR_LIBRARY.get(corner.resistor, corner.process) for corner in corners})
    segments = sorted({(unit.device, unit.l) for unit in units})
    key = hashlib.sha256(json.dumps([libraries, segments, list(temperatures),
                                     characterise.file_digest(kit.model_files())]).encode()).hexdigest()[:16]
    path = Path(cache) / f"resistors_{key}.json"
    if path.is_file():
        stored = json.loads(path.read_text())
        return {tuple(item[:4]): item[4] for item in stored}

    found = {}
    for library in libraries:
        lines = [f"* res_xhigh_po segments at {library}", spice.lib_line(kit, library) if library in spice.CORNERS
                 else f".lib {kit.model_lib} {library}", ""]
        for index, (device, length) in enumerate(segments):
            lines += [f"V{index} a{index} 0 0.1", f"X{index} a{index} 0 0 {block.PREFIX}{device} l={length:g}"]
        lines += [".control"]
        for t, temp in enumerate(temperatures):
            lines += [f"option temp={temp:g}", "op"]
            lines += [f"echo FUKREL r {index} {t} $&i(v{index})" for index in range(len(segments))]
        lines += [f"echo {spice.END_MARKER}", "quit", ".endc", ".end", ""]
        # every process runs in a folder of its own, so that two searches never share one
        run = spice.Run(f"resistors_{library}", "\n".join(lines),
                        Path(cache) / f"resistors_{library}_{key}_{os.getpid()}")
        text = spice.execute(run)
        for _, fields, line in spice.results(run, text):
            index, t = int(fields[0]), int(fields[1])
            current = spice.number(run, line, fields[2])
            if current >= 0:
                raise ModelError(f"{run.log}: line {line}: the segment carries no current")
            device, length = segments[index]
            found[(library, device, length, float(temperatures[t]))] = 0.1 / -current
    expected = len(libraries) * len(segments) * len(temperatures)
    if len(found) != expected:
        raise ModelError(f"resistor runs gave {len(found)} of {expected} values")
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(f".{os.getpid()}")
    partial.write_text(json.dumps([[*item, value] for item, value in found.items()]))
    os.replace(partial, path)
    return found


def segment_resistance(values, card, unit, corner, temp, mode):
    """One segment at a corner and temperature, as ngspice simulates it or with the card's coefficients."""
    library = RESISTOR_LIBRARY.get(corner.resistor, corner.process)
    key = (library, unit.device, unit.l, float(temp))
    if key not in values:
        raise ModelError(f"no resistance of {unit.device} l={unit.l:g} at {library}, {temp:g} C")
    if mode == "simulated":
        return values[key]
    offset, slope, tc2, sheets = card
    tc1 = offset + slope * sheets[corner.resistor]

    # scale the simulated 27 C value, which ngspice holds flat, by the card's body coefficients
    base = values[(library, unit.device, unit.l, 27.0)]
    factor = lambda t: 1 + tc1 * (t - 27) + tc2 * (t - 27) ** 2
    return base * factor(temp)


# Bias


@dataclass
class Device:
    name: str
    group: str
    unit: object
    nodes: tuple
    count: int
    current: float = 0.0
    values: dict = field(default_factory=dict)


def _vgs_degenerated(tables, unit, corner, temp, current, drop):
    """Gate-source voltage of a unit whose source sits drop volts above its body."""
    values = tables.at(unit, corner, temp, current)
    return values["vgs"] + values["gmbs"] / values["gm"] * drop


SCAN_POINTS = 60


class NoState(ModelError):
    """A loop equation with no state, or more than one, inside the tables."""

    def __init__(self, message, where):
        super().__init__(message)
        self.where = where


def scan_root(loop, low, high, where):
    """Scan loop(log current) from low to high and solve its one root, refusing none or more than one."""
    points = np.linspace(low, high, SCAN_POINTS)
    signs = np.sign([loop(point) for point in points])
    crossings = [index for index in range(SCAN_POINTS - 1) if signs[index] * signs[index + 1] < 0]
    if not crossings:
        raise NoState(f"the core has no intended state inside the tables at {where}", where)
    if len(crossings) > 1:
        raise NoState(f"the loop equation of the core has {len(crossings)} states inside the tables at {where}", where)
    try:
        return math.exp(optimize.brentq(loop, points[crossings[0]], points[crossings[0] + 1], xtol=1e-12))
    except (ValueError, RuntimeError) as exc:
        raise ModelError(f"the loop equation of the core does not solve at {where} ({exc})") from None


def _loop_root(loop, feeds, where):
    """Solve the loop equation across every table that its unit current feeds."""
    low = max(math.log(table_currents(unit)[0] / ratio) for unit, ratio in feeds) + 0.01
    high = min(math.log(table_currents(unit)[-1] / ratio) for unit, ratio in feeds) - 0.01
    if not low < high:
        raise ModelError(f"the unit ratios of the core leave no current that every table holds at {where}")
    return scan_root(loop, low, high, where)


def nmos_loop(sizing, tables, process, temp, total):
    """Loop equation of an NMOS pair, VGS of MN1 less VGS of MN2 and the drop across R, of log(unit current)."""
    counts, nmos = sizing.counts, sizing.units["nmos_unit"]

    def loop(log_current):
        unit_current = math.exp(log_current)
        drop = counts["mp2"] * unit_current * total
        return (tables.at(nmos, process, temp, counts["mp1"] * unit_current / counts["mn1"])["vgs"]
                - _vgs_degenerated(tables, nmos, process, temp, counts["mp2"] * unit_current / counts["mn2"], drop)
                - drop)
    return loop


def replica_bias(sizing, tables, process, temp, vdd, total, where):
    """Unit current, node voltages and unit currents of the replica on the degenerated diode."""
    counts = sizing.counts
    nmos, ma_unit, pmos = sizing.units["nmos_unit"], sizing.units["ma_unit"], sizing.units["pmos_unit"]

    loop = nmos_loop(sizing, tables, process, temp, total)
    feeds = ((nmos, counts["mp1"] / counts["mn1"]), (nmos, counts["mp2"] / counts["mn2"]),
             (ma_unit, counts["mp3"] / counts["ma"]), (pmos, 1.0))
    unit_current = _loop_root(loop, feeds, where)
    ng = tables.at(nmos, process, temp, counts["mp1"] * unit_current / counts["mn1"])["vgs"]
    xd = tables.at(ma_unit, process, temp, counts["mp3"] * unit_current / counts["ma"])["vgs"]
    pg = vdd - tables.at(pmos, process, temp, unit_current)["vgs"]
    ns = counts["mp2"] * unit_current * total
    voltages = {"VDD": vdd, "VSS": 0.0, "PG": pg, "NG": ng, "xd": xd, "ns": ns}
    currents = {"MP1": unit_current, "MP2": unit_current, "MP3": unit_current, "MPO": unit_current,
                "MN1": counts["mp1"] * unit_current / counts["mn1"], "MN2": counts["mp2"] * unit_current / counts["mn2"],
                "MA": counts["mp3"] * unit_current / counts["ma"], "R": counts["mp2"] * unit_current,
                "supply": (counts["mp1"] + counts["mp2"] + counts["mp3"]) * unit_current}
    return unit_current, voltages, currents


def amplifier_bias(sizing, tables, process, temp, vdd, total, where):
    """Unit current, node voltages and unit currents of the amplifier core.

    The pair's loop is that of the replica core, with MN1 the diode. The
    amplifier is taken to hold xd at NG, and its tail to copy NG through its
    own unit. The input devices' body sits at VSS, so their source voltage is
    solved with the body term linearised through gmbs/gm.
    """
    counts, units = sizing.counts, sizing.units
    nmos, pmos = units["nmos_unit"], units["pmos_unit"]

    loop = nmos_loop(sizing, tables, process, temp, total)
    feeds = ((nmos, counts["mp1"] / counts["mn1"]), (nmos, counts["mp2"] / counts["mn2"]), (pmos, 1.0))
    unit_current = _loop_root(loop, feeds, where)
    ng = tables.at(nmos, process, temp, counts["mp1"] * unit_current / counts["mn1"])["vgs"]

    # amplifier: tail from NG, half of it in each input and load
    tail = tables.current_at(units["tail_unit"], process, temp, ng)
    side = counts["mt"] * tail / 2
    inputs = tables.at(units["input_unit"], process, temp, side / counts["mi"])
    body = inputs["gmbs"] / inputs["gm"]
    cs = (ng - inputs["vgs"]) / (1 + body)
    if cs <= 0:
        raise ModelError(f"the amplifier's inputs need {inputs['vgs'] * 1e3:.0f} mV, more than NG at {where}")
    ad = vdd - tables.at(units["load_unit"], process, temp, side / counts["ml"])["vgs"]
    voltages = {"VDD": vdd, "VSS": 0.0, "PG": vdd - tables.at(pmos, process, temp, unit_current)["vgs"], "NG": ng,
                "xd": ng, "ns": counts["mp2"] * unit_current * total, "cs": cs, "ad": ad}
    currents = {"MP1": unit_current, "MP2": unit_current, "MPO": unit_current,
                "MN1": counts["mp1"] * unit_current / counts["mn1"], "MN2": counts["mp2"] * unit_current / counts["mn2"],
                "MI1": side / counts["mi"], "MI2": side / counts["mi"], "ML1": side / counts["ml"],
                "ML2": side / counts["ml"], "MT": tail, "R": counts["mp2"] * unit_current,
                "supply": (counts["mp1"] + counts["mp2"]) * unit_current + 2 * side}
    return unit_current, voltages, currents


def pair_bias(sizing, tables, process, temp, vdd, total, where):
    """Unit current, node voltages and unit currents of the PMOS pair, whose unit current is that of MP1."""
    counts = sizing.counts
    nmos, ma_unit, pmos = sizing.units["nmos_unit"], sizing.units["ma_unit"], sizing.units["pmos_unit"]
    second = counts["mp1"] * counts["mn2"] / counts["mn1"]
    third = counts["mp1"] * counts["mn3"] / counts["mn1"]

    def loop(log_current):
        unit_current = math.exp(log_current)
        drop = second * unit_current * total
        return (tables.at(pmos, process, temp, unit_current)["vgs"]
                - _vgs_degenerated(tables, pmos, process, temp, second * unit_current / counts["mp2"], drop) - drop)

    feeds = ((pmos, 1.0), (pmos, second / counts["mp2"]), (nmos, counts["mp1"] / counts["mn1"]),
             (ma_unit, third / counts["ma"]))
    unit_current = _loop_root(loop, feeds, where)
    mirror_current = counts["mp1"] * unit_current / counts["mn1"]
    voltages = {"VDD": vdd, "VSS": 0.0, "PG": vdd - tables.at(pmos, process, temp, unit_current)["vgs"],
                "NG": tables.at(nmos, process, temp, mirror_current)["vgs"],
                "xd": vdd - tables.at(ma_unit, process, temp, third * unit_current / counts["ma"])["vgs"],
                "rs": vdd - second * unit_current * total}
    currents = {"MP1": unit_current, "MP2": second * unit_current / counts["mp2"], "MPO": unit_current,
                "MA": third * unit_current / counts["ma"], "MN1": mirror_current, "MN2": mirror_current,
                "MN3": mirror_current, "R": second * unit_current,
                "supply": (counts["mp1"] + second + third) * unit_current}
    return unit_current, voltages, currents


def solve_bias(sizing, tables, corner, temp, vdd, resistance, mirror_resistance=None, code=None, refuse_triode=True):
    """Find the unit current of PG and every device current from the loop equation of the core.

    The loop is scanned across every table that it reaches before it is solved,
    so that a sizing with no intended state, or with more than one, is refused.
    """
    counts = sizing.counts
    pmos = sizing.units["pmos_unit"]
    process = corner.process
    where = f"{corner.name}, {temp:g} C, {vdd:g} V"
    core = {block.PMOS_PAIR: pair_bias, block.AMPLIFIER: amplifier_bias}.get(sizing.variant, replica_bias)

    # solve the core once a point, because the code moves only the DAC and the mirror
    key = ("core", process, float(temp), float(vdd), resistance)
    if key not in sizing.cache:
        sizing.cache[key] = core(sizing, tables, process, temp, vdd, resistance * counts["segments"], where)
    unit_current, voltages, currents = sizing.cache[key]
    voltages, currents = dict(voltages), dict(currents)
    pg = voltages["PG"]
    out_current = unit_current
    if sizing.full:
        mirror = sizing.units["mirror_unit"]
        dac_unit = sizing.units.get("dac_unit", pmos)
        currents["MD"] = tables.current_at(dac_unit, process, temp, vdd - pg)
        dac_current = sizing.dac_units(code) * currents["MD"]
        input_drop = dac_current * mirror_resistance * counts["mnx_segments"]
        dx = _vgs_degenerated(tables, mirror, process, temp, dac_current / counts["mnx"], input_drop) + input_drop
        output_resistance = mirror_resistance * counts["mno_segments"]

        def leg(log_current):
            current = math.exp(log_current)
            drop = current * output_resistance
            return _vgs_degenerated(tables, mirror, process, temp, current / counts["mno"], drop) + drop - dx

        mirror_logs = [math.log(value) for value in table_currents(mirror)]
        low, high = mirror_logs[0] + math.log(counts["mno"]) + 0.01, mirror_logs[-1] + math.log(counts["mno"]) - 0.01
        if leg(low) * leg(high) > 0:
            raise ModelError(f"the output leg has no operating point inside the tables at {corner.name}, {temp:g} C")
        out_current = math.exp(optimize.brentq(leg, low, high, xtol=1e-12))
        voltages.update(dx=dx, xs=input_drop, os=out_current * output_resistance)
        currents.update(MNX=dac_current / counts["mnx"], MNO=out_current / counts["mno"])

    # refuse the state with the PMOS devices in triode, which the loop equation cannot see, unless the headroom
    # is being measured
    margins = core_pmos_margins(sizing, tables, corner, temp, vdd, voltages, currents) if refuse_triode else {}
    triode = {group: margin for group, margin in margins.items() if margin < 0}
    if triode:
        worst_group = min(triode, key=triode.get)
        raise ModelError(f"the core lands in the state with the PMOS devices in triode at {where}: "
                         + ", ".join(f"{group} at {margin * 1e3:.0f} mV of VDS - VDSAT"
                                     for group, margin in sorted(triode.items(), key=lambda item: item[1]))
                         + f" (worst {worst_group})")
    return unit_current, out_current, voltages, currents


# Small-signal circuit


def model_devices(sizing, code=None):
    """The devices and resistors that the small-signal circuit holds, with series devices shorted."""
    elements = block.elements(sizing, code)
    alias = {element.nodes[2]: element.nodes[0] for element in elements if element.kind == "series"}
    found = []
    for element in elements:
        if element.group in LEFT_OUT or element.kind in ("series", "capacitor"):
            continue
        nodes = tuple(alias.get(node, node) for node in element.nodes)
        found.append(Device(element.name, element.group, element.unit, nodes, element.count))
    return found


GROUNDS = {"VDD", "VSS", "OUT0"}


def stamp(devices, frequency, supply="VDD"):
    """Return the nodal matrix, node index, output row, and the drive and output terms of 1 V on the supply."""
    nodes = sorted({node for device in devices for node in device.nodes if node not in GROUNDS and node != supply})
    index = {node: number for number, node in enumerate(nodes)}
    size = len(nodes)
    matrix = np.zeros((size, size), dtype=complex)
    output = np.zeros(size, dtype=complex)
    drive = np.zeros(size, dtype=complex)
    direct = [0.0]
    omega = 2j * math.pi * frequency

    def add(row, column, value):
        if row in index and column in index:
            matrix[index[row], index[column]] += value
        elif row in index and column == supply:
            drive[index[row]] -= value

    # stamp every device, and the current it draws from OUT0
    for device in devices:
        if device.unit is None:
            d, s = device.nodes
            conductance = device.values["conductance"] + omega * device.values.get("capacitance", 0.0)
            for a, b, sign in ((d, d, 1), (d, s, -1), (s, d, -1), (s, s, 1)):
                add(a, b, sign * conductance)
            continue
        d, g, s, b = device.nodes
        v = device.values
        # a diode has its gate on its drain, so the terms are added one by one
        for node, weight in ((g, v["gm"]), (b, v["gmbs"]), (d, v["gds"])):
            add(d, node, weight)
            add(s, node, -weight)
        add(d, s, -(v["gm"] + v["gmbs"] + v["gds"]))
        add(s, s, v["gm"] + v["gmbs"] + v["gds"])
        gate_body = max(v.get("cgg", 0.0) - v["cgs"] - v["cgd"], 0.0)
        for a, c, capacitance in ((g, s, v["cgs"]), (g, d, v["cgd"]), (d, b, v["cdb"]), (g, b, gate_body)):
            admittance = omega * capacitance
            for x, y, sign in ((a, a, 1), (a, c, -1), (c, a, -1), (c, c, 1)):
                add(x, y, sign * admittance)
        if d == "OUT0":
            for node, weight in ((g, v["gm"] - omega * v["cgd"]), (b, v["gmbs"] - omega * v["cdb"]),
                                 (s, -(v["gm"] + v["gmbs"] + v["gds"]))):
                if node in index:
                    output[index[node]] += weight
                elif node == supply:
                    direct[0] += weight
    return matrix, index, output, drive, direct[0]


def supply_gain(devices, supply="VDD"):
    """Return the change of the current of OUT0 (A) for 1 V more on the supply, at DC."""
    matrix, _, output, drive, direct = stamp(devices, 0.0, supply)
    try:
        voltages = np.linalg.solve(matrix, drive)
    except np.linalg.LinAlgError:
        raise ModelError("the small-signal circuit is singular") from None
    return float(np.real(output @ voltages + direct))


def gains(devices, frequency):
    """Return the current gain from a unit noise current across each device to the current of OUT0."""
    matrix, index, output, _, _ = stamp(devices, frequency)
    size = len(index)

    # solve the adjoint once for every source
    try:
        adjoint = np.linalg.solve(matrix.T, output)
    except np.linalg.LinAlgError:
        raise ModelError("the small-signal circuit is singular") from None
    found = {}
    for device in devices:
        d, s = device.nodes[0], device.nodes[-2] if device.unit is not None else device.nodes[1]
        injected = np.zeros(size, dtype=complex)
        if d in index:
            injected[index[d]] -= 1
        if s in index:
            injected[index[s]] += 1
        found[device.name] = adjoint @ injected + (1.0 if d == "OUT0" else 0.0)
    return found


@dataclass
class Result:
    corner: str
    temp: float
    vdd: float
    mode: str
    out_current: float
    rel_noise: tuple
    rel_flicker: tuple
    rel_thermal: tuple
    shares: dict
    headroom: dict
    voltages: dict


@dataclass
class Circuit:
    """The biased small-signal circuit of a sizing at one point."""
    devices: list
    unit_current: float
    out_current: float
    voltages: dict
    currents: dict
    resistance: float
    mirror_resistance: float
    units: dict


def output_current(sizing, tables, resistor_values, card, corner, temp, vdd=1.2, mode="simulated", code=None):
    """The current of OUT0 alone, without the small-signal circuit."""
    if mode not in MODES:
        raise ModelError(f"resistor mode '{mode}' is not one of {', '.join(MODES)}")
    resistance = segment_resistance(resistor_values, card, sizing.units["resistor"], corner, temp, mode)
    mirror_resistance = (segment_resistance(resistor_values, card, sizing.units["mirror_resistor"], corner, temp, mode)
                         if sizing.full else None)
    return solve_bias(sizing, tables, corner, temp, vdd, resistance, mirror_resistance, code)[1]


def biased(sizing, tables, resistor_values, card, corner, temp, vdd=1.2, mode="simulated", code=None,
           refuse_triode=True):
    """Bias the chain from the tables and give every device its small-signal values."""
    if mode not in MODES:
        raise ModelError(f"resistor mode '{mode}' is not one of {', '.join(MODES)}")
    resistance = segment_resistance(resistor_values, card, sizing.units["resistor"], corner, temp, mode)
    mirror_resistance = (segment_resistance(resistor_values, card, sizing.units["mirror_resistor"], corner, temp, mode)
                         if sizing.full else None)
    unit_current, out_current, voltages, currents = solve_bias(sizing, tables, corner, temp, vdd, resistance,
                                                               mirror_resistance, code, refuse_triode)
    devices = model_devices(sizing, code)
    units = {}
    for device in devices:
        if device.group in ("R", "RX", "RO"):
            segment = resistance if device.group == "R" else mirror_resistance
            device.values = {"conductance": 1 / (segment * device.count), "segment": segment}
            units[device.name] = device.unit
            device.unit = None
            continue
        device.current = currents[device.name]
        units[device.name] = tables.at(device.unit, corner.process, temp, device.current)
        device.values = {name: device.count * units[device.name][name]
                         for name in ("gm", "gmbs", "gds", "cgg", "cgs", "cgd", "cdb")}
    return Circuit(devices, unit_current, out_current, voltages, currents, resistance, mirror_resistance, units)


def evaluate(sizing, tables, resistor_values, card, corner, temp, vdd=1.2, mode="simulated", code=None,
             sti_spread=False):
    """Bias the chain from the tables and return the relative noise of OUT0 with each group's part."""
    circuit = biased(sizing, tables, resistor_values, card, corner, temp, vdd, mode, code)
    total, flicker, thermal, shares = circuit_noise(circuit, temp, sti_spread)
    headroom = headroom_margins(sizing, tables, corner, temp, vdd, circuit.voltages, circuit.currents)
    return Result(corner.name, temp, vdd, mode, circuit.out_current, total, flicker, thermal, shares, headroom,
                  circuit.voltages)


def circuit_noise(circuit, temp, sti_spread=False):
    """Relative noise of OUT0 at each frequency, its flicker and thermal parts, and each group's part."""
    devices, out_current = circuit.devices, circuit.out_current

    # noise of every device, with the STI term where asked; sizings draw every device without an extension
    kelvin = temp + KELVIN
    factor = spread.multiplier(0.0, sti_spread)
    noise = {}
    for device in devices:
        if device.unit is None:
            noise[device.name] = (4 * BOLTZMANN * kelvin * device.values["conductance"], 0.0, 0.0)
            continue
        unit = circuit.units[device.name]
        noise[device.name] = (device.count * unit["thermal"], device.count * unit["flicker_100"] * factor,
                              device.count * unit["flicker_1k"] * factor)

    # sum every source through its power gain
    shares = {}
    rel_flicker, rel_thermal = [], []
    for f, frequency in enumerate(FREQUENCIES):
        found = gains(devices, frequency)
        flicker_sum = thermal_sum = 0.0
        for device in devices:
            power = abs(found[device.name]) ** 2 / out_current ** 2
            thermal, flicker = noise[device.name][0] * power, noise[device.name][1 + f] * power
            part = shares.setdefault(device.group, {"flicker": [0.0, 0.0], "thermal": [0.0, 0.0]})
            part["flicker"][f] += flicker
            part["thermal"][f] += thermal
            flicker_sum += flicker
            thermal_sum += thermal
        rel_flicker.append(flicker_sum)
        rel_thermal.append(thermal_sum)
    total = tuple(a + b for a, b in zip(rel_flicker, rel_thermal))
    return total, tuple(rel_flicker), tuple(rel_thermal), shares


def series_source(tables, unit, corner, temp, vdd, current, drain):
    """Source voltage of a series device with its gate on VSS and its body on VDD.

    The table has no body bias, so the reverse bias VDD - V(source) is taken in
    through gmbs/gm, solved for the source voltage in one step. A device whose
    saturated source would lie below its drain is a closed switch, and its
    source is taken at its drain.
    """
    values = tables.at(unit, corner.process, temp, current)
    body = values["gmbs"] / values["gm"]
    return max((values["vgs"] + body * vdd) / (1 + body), drain)


def core_pmos_margins(sizing, tables, corner, temp, vdd, voltages, currents):
    """VDS - VDSAT of the PMOS devices of the core, with the drop of the series devices."""
    pmos, series = sizing.units["pmos_unit"], sizing.units["series_unit"]
    v = voltages
    if sizing.variant == block.PMOS_PAIR:
        drains = {"MP1": (pmos, vdd - v["xd"]), "MP2": (pmos, v["rs"] - v["PG"]),
                  "MA": (sizing.units["ma_unit"], vdd - v["NG"])}
    elif sizing.variant == block.AMPLIFIER:
        ps1 = series_source(tables, series, corner, temp, vdd, currents["MP1"], v["NG"])
        ps2 = series_source(tables, series, corner, temp, vdd, currents["MP2"], v["xd"])
        load = sizing.units["load_unit"]
        drains = {"MP1": (pmos, vdd - ps1), "MP2": (pmos, vdd - ps2), "ML1": (load, vdd - v["ad"]),
                  "ML2": (load, vdd - v["PG"])}
    else:
        ps1 = series_source(tables, series, corner, temp, vdd, currents["MP1"], v["xd"])
        ps2 = series_source(tables, series, corner, temp, vdd, currents["MP2"], v["NG"])
        drains = {"MP1": (pmos, vdd - ps1), "MP2": (pmos, vdd - ps2), "MP3": (pmos, vdd - v["PG"])}
    return {group: vds - tables.at(unit, corner.process, temp, currents[group])["vdsat"]
            for group, (unit, vds) in drains.items()}


def headroom_margins(sizing, tables, corner, temp, vdd, voltages, currents, output_voltage=0.4, copy_voltage=0.5):
    """VDS - VDSAT of every group in the model, with the drop of the series devices, MNO at its lowest output."""
    nmos, ma_unit = sizing.units["nmos_unit"], sizing.units["ma_unit"]
    pmos, series = sizing.units["pmos_unit"], sizing.units["series_unit"]
    v = voltages
    if sizing.variant == block.PMOS_PAIR:
        drains = {"MN1": (nmos, v["xd"], "MN1"), "MN2": (nmos, v["PG"], "MN2"), "MN3": (nmos, v["NG"], "MN3")}
    elif sizing.variant == block.AMPLIFIER:
        inputs, tail = sizing.units["input_unit"], sizing.units["tail_unit"]
        drains = {"MN1": (nmos, v["NG"], "MN1"), "MN2": (nmos, v["xd"] - v["ns"], "MN2"), "MT": (tail, v["cs"], "MT"),
                  "MI1": (inputs, v["ad"] - v["cs"], "MI1"), "MI2": (inputs, v["PG"] - v["cs"], "MI2")}
    else:
        drains = {"MN1": (nmos, v["xd"], "MN1"), "MN2": (nmos, v["NG"] - v["ns"], "MN2"), "MA": (ma_unit, v["PG"], "MA")}
    margins = {}
    for group, (unit, vds, name) in drains.items():
        margins[group] = vds - tables.at(unit, corner.process, temp, currents[name])["vdsat"]
    margins.update(core_pmos_margins(sizing, tables, corner, temp, vdd, voltages, currents))

    # the series devices set the drains of the PMOS units and are switches, not held in saturation
    drains = {}
    if sizing.full:
        mirror = sizing.units["mirror_unit"]
        dac_unit = sizing.units.get("dac_unit", pmos)
        ds = series_source(tables, series, corner, temp, vdd, currents["MD"], v["dx"])
        drains.update({"DAC": (dac_unit, vdd - ds, "MD"),
                       "MNX": (mirror, v["dx"] - v["xs"], "MNX"),
                       "MNO0": (mirror, output_voltage - v["os"], "MNO")})
    else:
        cs = series_source(tables, series, corner, temp, vdd, currents["MPO"], copy_voltage)
        drains["copy"] = (pmos, vdd - cs, "MPO")
    for group, (unit, vds, name) in drains.items():
        margins[group] = vds - tables.at(unit, corner.process, temp, currents[name])["vdsat"]
    return margins


# Command line


def worst(results):
    """Return the result with the highest relative noise at 100 Hz."""
    if not results:
        raise ModelError("no results to pick the worst from")
    return max(results, key=lambda result: result.rel_noise[0])


def meets(results, limit=NOISE_LIMIT):
    """A sizing meets the noise row only when every corner, temperature and resistor mode does."""
    return worst(results).rel_noise[0] <= limit


def evaluate_all(sizing, tables, resistor_values, card, corners, temperatures=TEMPERATURES, vdd=1.2, code=None,
                 sti_spread=False):
    return [evaluate(sizing, tables, resistor_values, card, corner, temp, vdd, mode, code, sti_spread)
            for corner in corners for temp in temperatures for mode in MODES]


def print_figures(result, out=print):
    """Print one result as name = number lines, the noise at 100 Hz first."""
    out(f"rel_noise_100hz = {result.rel_noise[0]:.4g}")
    out(f"rel_noise_1khz = {result.rel_noise[1]:.4g}")
    out(f"rel_flicker_100hz = {result.rel_flicker[0]:.4g}")
    out(f"rel_thermal_100hz = {result.rel_thermal[0]:.4g}")
    out(f"out_current_ua = {result.out_current * 1e6:.4g}")
    if hasattr(result, "rel_body"):
        out(f"rel_resistor_body_100hz = {result.rel_body[0]:.4g}")
    for group, parts in sorted(result.shares.items()):
        share = (parts["flicker"][0] + parts["thermal"][0]) / result.rel_noise[0]
        out(f"share_{group.replace(' ', '_')} = {share:.4g}")


def context(sizing_path, corners, jobs=None, say=print):
    from fukrel import kit as kit_module

    sizing = block.load(sizing_path)
    kit = kit_module.load("sky130A")
    processes = sorted({corner.process for corner in corners})
    tables = build_tables(mos_units(sizing), processes, kit, jobs=jobs, say=say)
    resistors = [sizing.units["resistor"]] + ([sizing.units["mirror_resistor"]] if sizing.full else [])
    return sizing, kit, tables, resistances(resistors, corners, kit), resistor_card(kit)


def add_arguments(parser):
    parser.add_argument("sizing", help="sizing file (TOML)")
    parser.add_argument("--corner", help="one corner of the specification, default every corner")
    parser.add_argument("--temp", type=float, help="one temperature (C), default -40, 27 and 85")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--mode", choices=MODES, help="resistance as simulated or with the card's coefficients, default both")
    parser.add_argument("--code", type=int, help="trim code, default the sizing's own")
    parser.add_argument("--spice", action="store_true", help="run .noise on the chain instead of the model")
    parser.add_argument("--sti-spread", action="store_true", help="apply the optional STI spread term to the flicker noise")
    parser.add_argument("--jobs", type=int, default=None)


def command(args):
    corners = [corner_by_name(args.corner)] if args.corner else spec_corners()
    temperatures = (args.temp,) if args.temp is not None else TEMPERATURES
    quiet = lambda line: None
    if args.spice:
        if not args.corner or args.temp is None:
            raise ModelError("--spice needs one --corner and one --temp")
        corner = corners[0]
        library = RESISTOR_LIBRARY.get(corner.resistor, corner.process)
        sizing, kit, tables, values, card = context(args.sizing, corners, args.jobs, say=quiet)

        # start the chain's operating point from the model's, which a long PMOS unit needs at the cold corners
        circuit = biased(sizing, tables, values, card, corner, args.temp, args.vdd, "simulated", args.code)
        chain = block.run_chain(sizing, kit, library, args.temp, args.vdd,
                                CACHE / "chain" / f"{corner.name}_{args.temp:g}", args.code, nodes=circuit.voltages)
        if args.sti_spread:
            raise ModelError("--sti-spread applies to the model, not to the .noise run of the chain")
        print_figures(chain)
        print("sti_spread = 0")
        print("# STI spread term off: ngspice runs the kit's models, which do not contain the effect.")
        return 0
    sizing, kit, tables, values, card = context(args.sizing, corners, args.jobs, say=quiet)
    modes = (args.mode,) if args.mode else MODES
    results = [evaluate(sizing, tables, values, card, corner, temp, args.vdd, mode, args.code, args.sti_spread)
               for corner in corners for temp in temperatures for mode in modes]
    found = worst(results)
    print_figures(found)
    print(f"sti_spread = {int(args.sti_spread)}")
    print(f"# STI spread term {'on' if args.sti_spread else 'off'}. {spread.NOTE}")
    print(f"# worst of {len(results)}: {found.corner}, {found.temp:g} C, {found.vdd:g} V, {found.mode} resistance; "
          f"{'meets' if meets(results) else 'misses'} {NOISE_LIMIT:g} /Hz")
    return 0
