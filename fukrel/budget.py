# Block budgets

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from fukrel import FukrelError, block, geometry, reference

CODES = 64
TRIM_CURRENT = 10e-6
TRIM_ROOM = 2
CARRY_LIMIT = 1.0
LINE_LIMIT = 5.0
LEG_RATIO_LIMIT = 1.0
QUIESCENT_STRETCH = 25e-6
AREA_LIMIT = 20000.0
HEADROOM = 0.05
SIGMAS = 3
LOW, HIGH = 1.1, 1.3
VOLTAGES = (1.1, 1.2, 1.3)

# Spacing around every device and the ring width of the core layout, in um
DEVICE_MARGIN = 0.5
POLY_PAD = 0.6
RING = 1.2


class BudgetError(FukrelError):
    """A budget that cannot be computed."""


@dataclass
class Figure:
    name: str
    value: float
    limit: float
    sense: str
    where: str

    @property
    def margin(self):
        return self.limit - self.value if self.sense == "max" else self.value - self.limit

    @property
    def meets(self):
        return self.margin >= 0


# Mismatch


def resistor_sigma(kit, unit):
    """Relative sigma of one res_xhigh_po segment body, from the kit's coefficient and its expression."""
    path = kit.model_lib.parent / "continuous" / "models_global.spice"
    found = re.search(r"^\+\s*sw_mm_sky130_fd_pr__res_xhigh_po\s*=\s*(\S+)", path.read_text(), re.M)
    if not found:
        raise BudgetError(f"{path}: no sw_mm_sky130_fd_pr__res_xhigh_po")
    return float(found[1]) / math.sqrt(unit.w * unit.l)


def mismatch_sources(circuit, kit, sizing):
    """Current sigma (A) of every device and resistor, as a source across it."""
    sources = {}
    for device in circuit.devices:
        if device.unit is None:
            unit = circuit.units[device.name]
            through = {"R": circuit.currents["R"], "RX": circuit.currents.get("MNX", 0.0)
                       * sizing.counts.get("mnx", 0), "RO": circuit.out_current}[device.group]
            sources[device.name] = through * resistor_sigma(kit, unit) / math.sqrt(device.count)
            continue
        unit = circuit.units[device.name]
        sources[device.name] = math.sqrt(device.count) * unit["sigma_id"] * device.current
    return sources


def output_sigma(circuit, kit, sizing, groups=None):
    """Relative sigma of OUT0 from the mismatch of every device, or of the named groups only."""
    found = reference.gains(circuit.devices, 0.0)
    sources = mismatch_sources(circuit, kit, sizing)
    total = sum(abs(found[device.name]) ** 2 * sources[device.name] ** 2 for device in circuit.devices
                if groups is None or device.group in groups)
    return math.sqrt(total) / circuit.out_current


def sigma_bounds(samples, confidence=0.95):
    """Ratios of a sample sigma to the true sigma that a chi-square test of the samples accepts."""
    from scipy import stats

    if samples < 2:
        raise BudgetError(f"{samples} sample(s) give no sigma")
    freedom = samples - 1
    return tuple(math.sqrt(stats.chi2.ppf(tail, freedom) / freedom)
                 for tail in ((1 - confidence) / 2, (1 + confidence) / 2))


def sigma_agrees(model, sampled, samples, confidence=0.95):
    """Whether a sample sigma is within the chi-square bounds about the model's sigma."""
    if not model > 0 or not sampled >= 0:
        raise BudgetError(f"sigma {model!r} against {sampled!r} cannot be compared")
    low, high = sigma_bounds(samples, confidence)
    return low <= sampled / model <= high


# Line, trim and carry


def line(circuit):
    """Change of OUT0 per volt of supply, in %/V, from the small-signal circuit.

    The gain is the change of the output device's drain-to-source current, which
    for a PMOS copy runs against its magnitude, so its sign is turned.
    """
    output = [device for device in circuit.devices if device.unit is not None and device.nodes[0] == "OUT0"]
    if len(output) != 1:
        raise BudgetError(f"the chain has {len(output)} devices on OUT0, one expected")
    sense = 1.0 if output[0].unit.device.startswith("nfet") else -1.0
    return sense * reference.supply_gain(circuit.devices) / circuit.out_current * 100


def output_at(sizing, tables, values, card, corner, temp, vdd, mode, code):
    key = ("output", corner.name, float(temp), float(vdd), mode, code)
    if key not in sizing.cache:
        sizing.cache[key] = reference.output_current(sizing, tables, values, card, corner, temp, vdd, mode, code)
    return sizing.cache[key]


def trim_code(sizing, tables, values, card, corner, mode, scale=1.0):
    """The code that brings OUT0 nearest to 10 uA at 27 C and 1.2 V, with OUT0 scaled by a mismatch factor."""
    currents = {code: scale * output_at(sizing, tables, values, card, corner, 27.0, 1.2, mode, code)
                for code in (0, CODES - 1)}
    low, high = currents[0], currents[CODES - 1]
    if not low <= TRIM_CURRENT <= high:
        return None, low, high

    # the DAC current grows by one unit a code, so interpolate and round to the nearer code
    step = (high - low) / (CODES - 1)
    guess = round((TRIM_CURRENT - low) / step)
    best = min(range(max(0, guess - 2), min(CODES, guess + 3)),
               key=lambda code: abs(scale * output_at(sizing, tables, values, card, corner, 27.0, 1.2, mode, code)
                                    - TRIM_CURRENT))
    return best, low, high


def legs(code):
    """Units of every binary leg that is on at a code."""
    return [1 << bit for bit in range(6) if code >> bit & 1]


def carry_steps(base, unit_sigma):
    """Largest step between neighbouring codes, nominal and at three sigma of the units that switch, in %."""
    nominal = worst = 0.0
    where = None
    for code in range(CODES - 1):
        before, after = set(legs(code)), set(legs(code + 1))
        switched = sum(before ^ after)
        step = 1.0 / (base + code) * 100
        spread = SIGMAS * unit_sigma * math.sqrt(switched) / (base + code) * 100
        if step + spread > worst:
            worst, where = step + spread, code
        nominal = max(nominal, step)
    return nominal, worst, where


# Area

# Largest relative difference of the model from a laid-out cell
AREA_TOLERANCE = 0.10


def candidate_footprint(candidate, kit):
    """Area (um2) of one drawn device with its share of the spacing around it.

    Fingers with split drains are drawn apart, so each one is taken as a device of its own.
    """
    if candidate.drains == "split":
        finger = geometry.Candidate(candidate.device, candidate.l, candidate.finger_width, 1, candidate.extension)
        return candidate.nf * candidate_footprint(finger, kit)
    shape = geometry.compute(candidate, kit)
    length = candidate.nf * candidate.l + (candidate.nf - 1) * shape.inner_length + 2 * shape.end_length
    return (length + 2 * DEVICE_MARGIN) * (candidate.finger_width + POLY_PAD + 2 * DEVICE_MARGIN)


def device_footprint(unit, kit):
    """Area (um2) of one unit device of a sizing with its share of the spacing around it."""
    return candidate_footprint(unit.candidate(), kit)


def ringed(blocks):
    """Area (um2) of blocks of devices, each taken as a square in a ring of its own."""
    return sum(blocks) + sum(4 * RING * math.sqrt(part) + 4 * RING * RING for part in blocks)


def area(sizing, kit):
    """Layout area estimate: every device and dummy with its spacing, plus a ring round the n-well and p blocks."""
    counts, units = sizing.counts, sizing.units
    nmos = device_footprint(units["nmos_unit"], kit) * counts["nmos_dummies"]
    pmos = device_footprint(units["pmos_unit"], kit) * counts["pmos_dummies"]
    series = device_footprint(units["series_unit"], kit) * counts["series_dummies"]
    other = 0.0
    for element in block.core_elements(sizing):
        if element.kind == "resistor":
            continue
        footprint = device_footprint(element.unit, kit) * element.count
        if element.kind == "series":
            series += footprint
        elif element.kind == "capacitor" or element.group == "startup":
            other += footprint
        elif element.unit.device.startswith("nfet"):
            nmos += footprint
        else:
            pmos += footprint
    resistor = units["resistor"]
    other += (counts["segments"] + counts["dummies"]) * (resistor.w + 2 * DEVICE_MARGIN) * (resistor.l + 2 + 2 * DEVICE_MARGIN)
    if sizing.full:
        legs_total = counts["base"] + CODES - 1
        pmos += (device_footprint(units["dac_unit"], kit) + device_footprint(units["series_unit"], kit)) * legs_total
        nmos += device_footprint(units["mirror_unit"], kit) * (counts["mnx"] + 4 * counts["mno"])
        other += (counts["mnx_segments"] + 4 * counts["mno_segments"]) * (units["mirror_resistor"].w + 2 * DEVICE_MARGIN) * \
            (units["mirror_resistor"].l + 2 + 2 * DEVICE_MARGIN)

    # a ring round each of the three blocks
    return ringed([nmos, pmos + series, other])


def testcell_area(kit, devices=None):
    """Layout area estimate of fukrel_geometry: its NMOS devices in one p-tap ring, its PMOS devices in one n-well ring."""
    from fukrel import testcell

    blocks = {"nfet": 0.0, "pfet": 0.0}
    for name, candidate in testcell.devices() if devices is None else devices:
        kind = candidate.device.split("_")[0]
        if kind not in blocks:
            raise BudgetError(f"{name}: {candidate.device} is neither an nfet nor a pfet")
        blocks[kind] += candidate_footprint(candidate, kit)
    return ringed([part for part in blocks.values() if part > 0])


# Print the bounding box (um) of one cell of a layout file, run in KLayout's Python
MEASURE = """
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
cell = layout.cell(sys.argv[2])
if cell is None:
    sys.exit(f"no cell {sys.argv[2]}")
box = cell.dbbox()
if box.empty():
    sys.exit(f"cell {sys.argv[2]} holds no shape")
print(f"size {box.width():.6f} {box.height():.6f}")
"""


def laid_out_size(path, cell):
    """Width and height (um) of the bounding box of a cell in a GDS file, measured with KLayout.

    The tool's own environment has no klayout module, so the measurement runs in the
    interpreter that PYTHON_EXE names, as the layout scripts do.
    """
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: GDS file missing, make layout writes it")
    python = os.environ.get("PYTHON_EXE") or sys.executable
    try:
        result = subprocess.run([python, "-c", MEASURE, str(path), cell], capture_output=True, text=True)
    except OSError as exc:
        raise BudgetError(f"{python}: KLayout's Python cannot be run ({exc})") from None
    found = re.fullmatch(r"size (\S+) (\S+)\n", result.stdout)
    if result.returncode != 0 or not found:
        lines = result.stderr.strip().splitlines() or [f"exit code {result.returncode}, output '{result.stdout.strip()}'"]
        raise BudgetError(f"{path}: {cell} cannot be measured ({lines[-1]})")
    return float(found[1]), float(found[2])


def area_error(model, laid_out):
    """Relative error of a model area against a laid-out area."""
    if not (0 < model < math.inf and 0 < laid_out < math.inf):
        raise BudgetError(f"area {model!r} against {laid_out!r} um2 cannot be compared")
    return model / laid_out - 1


def area_agrees(model, laid_out, tolerance=AREA_TOLERANCE):
    return abs(area_error(model, laid_out)) <= tolerance


# Headroom


def headroom_points(sizing, tables, values, card, corners, codes=None, temperatures=reference.TEMPERATURES, vdd=LOW):
    """VDS - VDSAT of every group at the low supply, at every corner, temperature and resistor mode.

    A block sizing is taken at each corner's code from codes, or at its own code.
    """
    points = []
    for corner in corners:
        for temp in temperatures:
            for mode in reference.MODES:
                code = (codes or {}).get((corner.name, mode))
                point = reference.biased(sizing, tables, values, card, corner, temp, vdd, mode, code, refuse_triode=False)
                where = f"{corner.name}, {temp:g} C, {mode} resistance, {vdd:g} V"
                for group, margin in reference.headroom_margins(sizing, tables, corner, temp, vdd, point.voltages,
                                                                point.currents).items():
                    points.append((margin, f"{group} at {where}"))
    return points


def least_headroom(points):
    """The least VDS - VDSAT of the points, as a Figure against the headroom limit."""
    least = extreme(points, min)
    return Figure("headroom_mv", least[0] * 1e3, HEADROOM * 1e3, "min", least[1])


# Command line


def extreme(points, pick):
    """Return the point whose first value pick (min or max) chooses, refusing an empty list."""
    if not points:
        raise BudgetError("no point to take the worst of")
    return pick(points, key=lambda point: point[0])


def budget(sizing, kit, tables, values, card, corners):
    """Every figure of the budget at its worst point, as Figure rows."""
    figures = []
    nominal = [corner for corner in corners if corner.name == "tt"][0]

    # find each corner's code at 27 C and 1.2 V, then hold it at every temperature and supply
    codes = {}
    for corner in corners:
        for mode in reference.MODES:
            code = trim_code(sizing, tables, values, card, corner, mode)[0] if sizing.full else None
            codes[corner.name, mode] = code if code is not None else (sizing.counts.get("code") if sizing.full else None)

    # mismatch of OUT0 at tt and 27 C for the trim, and the worst of OUT0 and of the legs everywhere
    circuit = reference.biased(sizing, tables, values, card, nominal, 27.0)
    name = "out_sigma_pct" if sizing.full else "copy_sigma_pct"
    sigma = output_sigma(circuit, kit, sizing)
    figures.append(Figure(name, sigma * 100, math.inf, "max", "tt, 27 C"))

    # mismatch, line, headroom and quiescent current over every corner and temperature, biased once a point
    spreads, leg_spreads, lines, quiescent = [], [], [], []
    for corner in corners:
        for temp in reference.TEMPERATURES:
            for mode in reference.MODES:
                where = f"{corner.name}, {temp:g} C, {mode} resistance"
                code = codes[corner.name, mode]
                point = reference.biased(sizing, tables, values, card, corner, temp, 1.2, mode, code)
                spreads.append((output_sigma(point, kit, sizing) * 100, where))
                legs = {"MNO0", "RO"} if sizing.full else {"copy"}
                leg_spreads.append((math.sqrt(2) * output_sigma(point, kit, sizing, legs) * 100, where))
                change = line(point)
                lines.append((abs(change), change, where))
                drawn = point.currents["supply"]
                if sizing.full:
                    drawn += sizing.dac_units(code) * point.currents["MD"]
                quiescent.append((drawn, where))
    most = extreme(spreads, max)
    figures.append(Figure(f"{name}_worst", most[0], math.inf, "max", most[1]))
    most = extreme(leg_spreads, max)
    if sizing.full:
        figures.append(Figure("leg_ratio_sigma_pct", most[0], LEG_RATIO_LIMIT, "max", most[1]))
    else:
        figures.append(Figure("copy_ratio_sigma_pct", most[0], math.inf, "max", f"{most[1]}, two PMOS copies of PG"))
    worst_line = extreme(lines, max)
    figures.append(Figure("line_pct_per_v", worst_line[1], LINE_LIMIT, "max" if worst_line[1] >= 0 else "min", worst_line[2]))
    if worst_line[1] < 0:
        figures[-1].limit = -LINE_LIMIT
    figures.append(least_headroom(headroom_points(sizing, tables, values, card, corners, codes)))
    most = extreme(quiescent, max)
    figures.append(Figure("quiescent_ua", most[0] * 1e6, QUIESCENT_STRETCH * 1e6, "max", f"{most[1]} (stretch row)"))

    # trim coverage and carry step of a block
    if sizing.full:
        for corner in corners:
            for mode in reference.MODES:
                for label, scale in (("", 1.0), ("_plus3sigma", 1 + SIGMAS * sigma), ("_minus3sigma", 1 - SIGMAS * sigma)):
                    code, low, high = trim_code(sizing, tables, values, card, corner, mode, scale)
                    room = -1 if code is None else min(code, CODES - 1 - code)
                    figures.append(Figure(f"trim_code{label}", -1 if code is None else code, TRIM_ROOM, "room",
                                          f"{corner.name}, 27 C, 1.2 V, {mode} resistance (room {room})"))
                    figures[-1].room = room
        unit = circuit.units["MD"]
        nominal_step, worst_step, where = carry_steps(sizing.counts["base"], unit["sigma_id"])
        figures.append(Figure("carry_step_pct", worst_step, CARRY_LIMIT, "max",
                              f"code {where} to {where + 1}, three sigma of the switched units, nominal {nominal_step:.3f} %"))
    figures.append(Figure("area_um2", area(sizing, kit), AREA_LIMIT, "max", "estimate"))
    return figures


def margin_of(figure):
    if figure.sense == "room":
        return figure.room - figure.limit
    return figure.margin


def add_arguments(parser):
    parser.add_argument("sizing", help="sizing file (TOML)")
    parser.add_argument("--jobs", type=int, default=None)


def command(args):
    sizing, kit, tables, values, card = reference.context(args.sizing, reference.spec_corners(), args.jobs,
                                                          say=lambda line: None)
    figures = budget(sizing, kit, tables, values, card, reference.spec_corners())
    for figure in sorted(figures, key=margin_of):
        limit = "no limit" if math.isinf(figure.limit) else f"margin {margin_of(figure):.4g}"
        print(f"{figure.name} = {figure.value:.4g}")
        print(f"# {figure.name} at {figure.where}; {limit}")
    return 0
