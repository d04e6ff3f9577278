# Least gate area under the noise row

import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from fukrel import FukrelError, block, budget, provenance, reference

ROOT = Path(__file__).resolve().parent.parent
MARGIN_DB = 1.0
NOISE_TARGET = reference.NOISE_LIMIT / 10 ** (MARGIN_DB / 10)
HEADROOM = 0.05
LOW_SUPPLY = 1.1
OUTPUT_CURRENT = 10e-6
OUTPUT_TOLERANCE = 0.05
CODE = 32
MSB_LEGS = 63
OUTPUT_LEGS = 4
SEED = 7

# Unit geometries the search may pick, W and L in um
NMOS_UNITS = [(w, l) for w in (1.0, 2.0, 5.0, 10.0) for l in (1.0, 2.0, 4.0, 8.0, 16.0)]
PMOS_UNITS = [(w, l) for w in (2.0, 5.0, 10.0) for l in (1.0, 2.0, 4.0, 8.0, 16.0)]
DAC_UNITS = [(w, l) for w in (1.0, 2.0, 5.0) for l in (2.0, 4.0, 8.0, 16.0)]
SEGMENT_LENGTHS = (1.0, 2.1, 4.2)

# Integer variables and their bounds
VARIABLES = (
    ("nmos_unit", 0, len(NMOS_UNITS) - 1), ("pmos_unit", 0, len(PMOS_UNITS) - 1),
    ("dac_unit", 0, len(DAC_UNITS) - 1), ("mirror_unit", 0, len(NMOS_UNITS) - 1),
    ("mn1", 1, 8), ("k", 2, 16), ("mp2", 1, 8), ("ma", 1, 8), ("mp3", 1, 8), ("segments", 1, 16),
    ("segment_length", 0, len(SEGMENT_LENGTHS) - 1),
    ("base", 100, 160), ("mnx", 1, 16), ("mnx_segments", 1, 16),
)
MNO_MAX = 64


class BoundError(FukrelError):
    """A noise bound that cannot be searched."""


def sizing_data(base, values):
    """Return the tables of a block sizing from the core sizing and one point of the search."""
    data = {key: dict(table) for key, table in base.data.items() if key != "tool"}
    nmos, pmos = NMOS_UNITS[values["nmos_unit"]], PMOS_UNITS[values["pmos_unit"]]
    dac, mirror = DAC_UNITS[values["dac_unit"]], NMOS_UNITS[values["mirror_unit"]]
    data["nmos_unit"].update(w=nmos[0], l=nmos[1])
    data["ma_unit"] = dict(data["nmos_unit"])
    data["pmos_unit"].update(w=pmos[0], l=pmos[1])
    mn2 = values["k"] * values["mn1"] * values["mp2"]
    data["units"].update(mn1=values["mn1"], mn2=mn2, ma=values["ma"], mp1=1, mp2=values["mp2"], mp3=values["mp3"])
    data["core"]["k"] = values["k"]
    data["resistor"]["segments"] = values["segments"]
    data["resistor"]["l"] = SEGMENT_LENGTHS[values["segment_length"]]
    data["dac"] = {"base": values["base"], "code": CODE}
    data["dac_unit"] = {"model": data["pmos_unit"]["model"], "w": dac[0], "l": dac[1]}
    data["mirror_unit"] = {"model": data["nmos_unit"]["model"], "w": mirror[0], "l": mirror[1]}
    data["mirror"] = {key: values[key] for key in ("mnx", "mno", "mnx_segments", "mno_segments")}
    data["mirror_resistor"] = {key: data["resistor"][key] for key in ("model", "w", "l")}
    return data


def with_output_leg(base, point, tables, values, card, nominal):
    """Size MNO0 so that OUT0 carries 10 uA at tt and 27 C, with the drop of MNX on its resistor."""
    trial = dict(point, mno=point["mnx"], mno_segments=point["mnx_segments"])
    sizing = to_sizing(sizing_data(base, trial))
    resistance = reference.segment_resistance(values, card, sizing.units["resistor"], nominal, 27.0, "simulated")
    _, dac_current, _, _ = reference.solve_bias(sizing, tables, nominal, 27.0, 1.2, resistance, resistance)
    mno = max(1, round(point["mnx"] * OUTPUT_CURRENT / dac_current))
    if mno > MNO_MAX:
        raise reference.ModelError(f"MNO0 would need {mno} units")
    segments = max(1, round(point["mnx_segments"] * point["mnx"] / mno))
    return dict(point, mno=mno, mno_segments=segments)


def to_sizing(data, source="search point"):
    sizing = block.Sizing(source, data)
    for section in ("nmos_unit", "ma_unit", "pmos_unit", "series_unit", "compensation", "startup", "startup_pullup",
                    "startup_cutoff", "mirror_unit", "dac_unit"):
        table = data[section]
        sizing.units[section] = block.Unit(table["model"][len(block.PREFIX):], float(table["w"]), float(table["l"]),
                                           int(table.get("nf", 1)))
    for key, value in data["units"].items():
        sizing.counts[key] = value
    sizing.counts.update(segments=data["resistor"]["segments"], dummies=data["resistor"]["dummies"],
                         compensation_devices=data["compensation"]["devices"],
                         startup_pullup_devices=data["startup_pullup"]["devices"],
                         base=data["dac"]["base"], code=data["dac"]["code"], **data["mirror"])
    for section in ("resistor", "mirror_resistor"):
        table = data[section]
        sizing.units[section] = block.Unit(table["model"][len(block.PREFIX):], float(table["w"]), float(table["l"]))
    return sizing


def gate_area(sizing, dummies=False):
    """Gate area (um2) of the core, every DAC unit and switch, and the four output legs."""
    units, counts = sizing.units, sizing.counts
    area = lambda name: units[name].w * units[name].l
    total = sum(element.unit.w * element.unit.l * element.count for element in block.core_elements(sizing)
                if element.kind != "resistor" and element.group != "startup")
    if dummies:
        total += (area("nmos_unit") * counts["nmos_dummies"] + area("pmos_unit") * counts["pmos_dummies"]
                  + area("series_unit") * counts["series_dummies"])
    if sizing.full:
        legs = counts["base"] + MSB_LEGS
        total += (area("dac_unit") + area("series_unit")) * legs
        total += area("mirror_unit") * (counts["mnx"] + OUTPUT_LEGS * counts["mno"])
    return total


@dataclass
class Outcome:
    area: float
    noise: float
    where: str
    headroom: float
    headroom_where: str
    current: float
    results: list


def assess(sizing, tables, values, card, corners):
    """Evaluate a sizing at every corner, temperature and resistor mode, and at the headroom points."""
    results = reference.evaluate_all(sizing, tables, values, card, corners)
    found = reference.worst(results)
    nominal = [result for result in results if result.corner == "tt" and result.temp == 27.0
               and result.mode == "simulated"]
    if len(nominal) != 1:
        raise BoundError("the corners hold no tt point at 27 C")

    # headroom at the low supply at every corner, temperature and resistor mode, and the output legs everywhere
    margins = budget.headroom_points(sizing, tables, values, card, corners)
    for result in results if sizing.full else ():
        margins.append((result.headroom["MNO0"], f"MNO0 at {result.corner}, {result.temp:g} C, {result.mode} resistance"))
    least = min(margins, key=lambda item: item[0])
    return Outcome(gate_area(sizing), found.rel_noise[0], f"{found.corner}, {found.temp:g} C, {found.mode} resistance",
                   least[0], least[1], nominal[0].out_current, results)


class Problem:
    """One search point to its objective, with the constraints folded in as a penalty."""

    def __init__(self, base, tables, values, card, corners, objective="area", area_cap=None):
        self.base, self.tables, self.values, self.card, self.corners = base, tables, values, card, corners
        self.objective, self.area_cap = objective, area_cap
        self.nominal = [corner for corner in corners if corner.name == "tt"][0]
        self.cache = {}

    def point(self, x):
        return dict(zip((name for name, _, _ in VARIABLES), (int(round(value)) for value in x)))

    def outcome(self, x):
        key = tuple(int(round(value)) for value in x)
        if key not in self.cache:
            point = self.point(x)
            try:
                point = with_output_leg(self.base, point, self.tables, self.values, self.card, self.nominal)
                found = assess(to_sizing(sizing_data(self.base, point)), self.tables, self.values, self.card, self.corners)
            except reference.ModelError:
                found = None
            self.cache[key] = (point, found)
        return self.cache[key]

    def violations(self, found):
        """Return how far a point misses each constraint, zero where it meets it."""
        if found is None:
            return [10.0, 10.0, 10.0, 10.0]
        noise = math.log10(found.noise / NOISE_TARGET) if self.objective == "area" else 0.0
        cap = (found.area / self.area_cap - 1) if self.area_cap else 0.0
        return [max(0.0, value) for value in (noise, (HEADROOM - found.headroom) / HEADROOM,
                                              abs(found.current / OUTPUT_CURRENT - 1) - OUTPUT_TOLERANCE, cap)]

    def __call__(self, x):
        _, found = self.outcome(x)
        missed = sum(self.violations(found))
        if missed > 0:
            return 1e6 * (1 + missed)
        return found.area if self.objective == "area" else math.log10(found.noise)


def search(problem, iterations, population, workers=1, say=print):
    """Run SciPy's differential evolution over the integer variables and return the best point."""
    bounds = [(low, high) for _, low, high in VARIABLES]
    start = time.monotonic()
    generation = [0]

    def progress(xk, convergence=None):
        generation[0] += 1
        _, best = problem.outcome(xk)
        if best is not None:
            say(f"noisebound: generation {generation[0]}, best {best.area:.0f} um2 at {best.noise:.3g} /Hz, "
                f"missing by {sum(problem.violations(best)):.3g}, {time.monotonic() - start:.0f} s")
        return False

    found = optimize.differential_evolution(
        problem, bounds, integrality=[True] * len(bounds), seed=SEED, maxiter=iterations, popsize=population,
        polish=False, tol=0, init="sobol", callback=progress, workers=workers, updating="deferred")
    point, best = problem.outcome(found.x)
    feasible = best is not None and sum(problem.violations(best)) == 0
    return point, best, feasible


def write_sizing(path, data, command, feasible=True):
    """Write a sizing file, saying which command made it."""
    verdict = "It meets every constraint of the search." if feasible else "It misses a constraint of the search."
    lines = ["# Noise bound sizing", f"# {provenance.stamp(command)} {verdict} Do not edit by hand.", ""]
    order = ["tool", "core", "nmos_unit", "ma_unit", "pmos_unit", "series_unit", "units", "resistor", "compensation",
             "startup", "startup_pullup", "startup_cutoff", "dac", "dac_unit", "mirror_unit", "mirror", "mirror_resistor"]
    data = dict(data, tool={"made_by": command})
    for section in order:
        lines.append(f"[{section}]")
        for key, value in data[section].items():
            text = f'"{value}"' if isinstance(value, str) else (f"{value:g}" if isinstance(value, float) else str(value))
            lines.append(f"{key} = {text}")
        lines.append("")
    Path(path).write_text("\n".join(lines))


def add_arguments(parser):
    parser.add_argument("--core", default="sizing/fukrel_core.toml", help="core sizing whose start-up and compensation are kept")
    parser.add_argument("--out", default="sizing/noise_bound.toml", help="sizing that the search finds")
    parser.add_argument("--objective", choices=("area", "noise"), default="area",
                        help="least gate area under the noise row, or least noise under --area-cap")
    parser.add_argument("--area-cap", type=float, help="most gate area (um2) for the noise objective")
    parser.add_argument("--iterations", type=int, default=200, help="generations of the search")
    parser.add_argument("--population", type=int, default=15, help="population per variable")
    parser.add_argument("--jobs", type=int, default=1, help="processes that assess search points")


def command(args):
    from fukrel import kit as kit_module

    if args.objective == "noise" and not args.area_cap:
        raise BoundError("--objective noise needs --area-cap")
    corners = reference.spec_corners()
    base = block.load(args.core)
    kit = kit_module.load("sky130A")

    # tables of every unit the search may pick
    units = [block.Unit("nfet_01v8_lvt", w, l) for w, l in NMOS_UNITS]
    units += [block.Unit("pfet_01v8_lvt", w, l) for w, l in PMOS_UNITS + DAC_UNITS]
    print(f"noisebound: tables of {len(units)} units at {len(corners)} corners")
    tables = reference.build_tables(units, sorted({corner.process for corner in corners}), kit, jobs=args.jobs,
                                    say=lambda line: None)
    values = reference.resistances([block.Unit(base.units["resistor"].device, base.units["resistor"].w, length)
                                    for length in SEGMENT_LENGTHS], corners, kit)
    card = reference.resistor_card(kit)

    problem = Problem(base, tables, values, card, corners, args.objective, args.area_cap)
    point, best, feasible = search(problem, args.iterations, args.population, args.jobs)
    print(f"noisebound: {'the best point meets' if feasible else 'the best point misses'} every constraint")
    if best is None:
        raise BoundError("the search ended on a sizing that the model cannot bias")
    made_by = (f"fukrel noisebound --objective {args.objective}"
               + (f" --area-cap {args.area_cap:g}" if args.area_cap else "")
               + f" --iterations {args.iterations} --population {args.population}")
    write_sizing(args.out, sizing_data(base, point), made_by, feasible)
    print(f"noise_bound_area_um2 = {best.area:.1f}")
    print(f"noise_bound_noise_100hz = {best.noise:.4g}")
    print(f"noise_bound_headroom_mv = {best.headroom * 1e3:.1f}")
    print(f"noise_bound_current_ua = {best.current * 1e6:.4g}")
    print(f"# worst noise at {best.where}; least headroom {best.headroom_where}; wrote {args.out}")
    print("# STI spread term off")
    return 0
