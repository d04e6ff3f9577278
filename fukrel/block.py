# Block sizing and its device list

from dataclasses import dataclass, field
from pathlib import Path

from fukrel import FukrelError, read_toml

PREFIX = "sky130_fd_pr__"

# Every table and key a sizing file may hold, and whether it must
SECTIONS = {
    "core": ({"variant", "k"}, True),
    "nmos_unit": ({"model", "w", "l"}, True),
    "ma_unit": ({"model", "w", "l"}, False),
    "input_unit": ({"model", "w", "l"}, False),
    "tail_unit": ({"model", "w", "l"}, False),
    "load_unit": ({"model", "w", "l"}, False),
    "pmos_unit": ({"model", "w", "l"}, True),
    "series_unit": ({"model", "w", "l"}, True),
    "units": ({"mn1", "mn2", "ma", "mp1", "mp2", "nmos_dummies", "pmos_dummies", "series_dummies"}, True),
    "resistor": ({"model", "w", "l", "segments", "dummies"}, True),
    "compensation": ({"model", "w", "l", "devices"}, True),
    "startup": ({"model", "w", "l"}, False),
    "startup_pullup": ({"model", "w", "l", "devices"}, False),
    "startup_cutoff": ({"model", "w", "l", "nf"}, False),
    "dac": ({"base", "code"}, False),
    "dac_unit": ({"model", "w", "l"}, False),
    "mirror_unit": ({"model", "w", "l"}, False),
    "mirror": ({"mnx", "mno", "mnx_segments", "mno_segments"}, False),
    "mirror_resistor": ({"model", "w", "l"}, False),
    "tool": ({"made_by"}, False),
}
# The search's record in [tool], which a sizing written by hand does without
SEARCH_RECORD = {"commit", "seed", "generations", "evaluations", "local_steps", "seconds", "dropped_no_state",
                 "dropped_missing_table", "dropped_failed_solve"}
BLOCK_TABLES = ("dac", "dac_unit", "mirror_unit", "mirror", "mirror_resistor")
VARIANT = "replica_degenerated_diode"
PMOS_PAIR = "pmos_pair"
AMPLIFIER = "amplifier"
CODE_BITS = 6
PMOS_LMIN = 0.35

# Unit counts of the core, and the tables that each variant needs or has no device for.
# The PMOS pair and the amplifier core have no start-up branch yet.
CORE_GROUPS = {VARIANT: ("mn1", "mn2", "ma", "mp1", "mp2", "mp3"), PMOS_PAIR: ("mp1", "mp2", "ma", "mn1", "mn2", "mn3"),
               AMPLIFIER: ("mn1", "mn2", "mp1", "mp2", "mi", "ml", "mt")}
STARTUP = ("startup", "startup_pullup", "startup_cutoff")
AMPLIFIER_UNITS = ("input_unit", "tail_unit", "load_unit")
VARIANT_TABLES = {VARIANT: STARTUP, PMOS_PAIR: ("ma_unit",), AMPLIFIER: AMPLIFIER_UNITS}
FOREIGN_TABLES = {VARIANT: AMPLIFIER_UNITS, PMOS_PAIR: STARTUP + AMPLIFIER_UNITS, AMPLIFIER: STARTUP + ("ma_unit",)}


class SizingError(FukrelError):
    """A sizing file that cannot be read."""


@dataclass(frozen=True)
class Unit:
    device: str
    w: float
    l: float
    nf: int = 1

    @property
    def finger_width(self):
        return round(self.w / self.nf, 4)

    def candidate(self, drains="shared"):
        """The geometry candidate of this unit, whose w is the width of all its fingers."""
        from fukrel import geometry

        return geometry.Candidate(self.device, self.l, self.finger_width, self.nf, 0.0, drains)


@dataclass(frozen=True)
class Element:
    """A group of identical devices in parallel, or a resistor chain."""
    name: str
    group: str
    kind: str
    unit: Unit
    nodes: tuple
    count: int = 1


@dataclass
class Sizing:
    source: str
    data: dict
    units: dict = field(default_factory=dict)
    counts: dict = field(default_factory=dict)
    cache: dict = field(default_factory=dict, repr=False, compare=False)

    @property
    def full(self):
        return "dac" in self.data

    @property
    def variant(self):
        return self.data["core"]["variant"]

    @property
    def k(self):
        return density_ratio(self.variant, self.counts)

    def dac_units(self, code=None):
        code = self.counts["code"] if code is None else code
        return self.counts["base"] + code


def density_ratio(variant, counts):
    """Ratio of the current densities of the undegenerated and the degenerated device of the pair."""
    if variant == PMOS_PAIR:
        return counts["mp2"] * counts["mn1"] / (counts["mp1"] * counts["mn2"])
    return counts["mn2"] * counts["mp1"] / (counts["mn1"] * counts["mp2"])


def _number(path, section, key, value, kind):
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise SizingError(f"{path}: [{section}] {key} must be a whole number, not {value!r}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise SizingError(f"{path}: [{section}] {key} must be a positive number, not {value!r}")
    return float(value)


def _unit(path, data, section):
    table = data[section]
    model = table["model"]
    if not isinstance(model, str) or not model.startswith(PREFIX):
        raise SizingError(f"{path}: [{section}] model {model!r} is not a {PREFIX} device")
    nf = _number(path, section, "nf", table.get("nf", 1), int)
    return Unit(model[len(PREFIX):], _number(path, section, "w", table["w"], float),
                _number(path, section, "l", table["l"], float), nf)


def load(path):
    """Read a sizing file, refusing unknown or missing tables and keys."""
    path = Path(path)
    return parse(read_toml(path, "sizing file", SizingError), path)


def core_part(sizing):
    """The sizing of the core alone, without the tables of the DAC, the mirror and the search's record."""
    data = {section: table for section, table in sizing.data.items() if section not in BLOCK_TABLES + ("tool",)}
    return parse(data, sizing.source)


def parse(data, path):
    """Check the tables of a sizing and build it, naming path in every refusal."""

    # check every table and key
    for section, table in data.items():
        if section not in SECTIONS:
            raise SizingError(f"{path}: unknown table [{section}]")
        if not isinstance(table, dict):
            raise SizingError(f"{path}: [{section}] is not a table")
    if "core" not in data:
        raise SizingError(f"{path}: missing table [core]")
    variant = data["core"].get("variant")
    if variant not in CORE_GROUPS:
        raise SizingError(f"{path}: [core] variant {variant!r} is not one of {', '.join(CORE_GROUPS)}")
    keys_of = dict((section, keys) for section, (keys, _) in SECTIONS.items())
    keys_of["units"] = (keys_of["units"] - set(CORE_GROUPS[VARIANT])) | set(CORE_GROUPS[variant])
    for section, table in data.items():
        unknown = sorted(set(table) - keys_of[section] - {"nf"} - (SEARCH_RECORD if section == "tool" else set()))
        if unknown:
            raise SizingError(f"{path}: [{section}] has unknown key(s) {', '.join(unknown)}")
    for section in FOREIGN_TABLES[variant]:
        if section in data:
            raise SizingError(f"{path}: the {variant} core has no device for [{section}]")
    for section, (_, required) in SECTIONS.items():
        if section not in data:
            if required or section in VARIANT_TABLES[variant]:
                raise SizingError(f"{path}: missing table [{section}]")
            continue
        missing = sorted(keys_of[section] - set(data[section]))
        if missing:
            raise SizingError(f"{path}: [{section}] lacks {', '.join(missing)}")
    block = [section for section in ("dac", "mirror_unit", "mirror", "mirror_resistor") if section in data]
    if block and len(block) != 4:
        raise SizingError(f"{path}: a block sizing needs [dac], [mirror_unit], [mirror] and [mirror_resistor], "
                          f"this one has only {', '.join(block)}")

    sizing = Sizing(str(path), data)
    for section in ("nmos_unit", "ma_unit", "pmos_unit", "series_unit", "compensation", "startup", "startup_pullup",
                    "startup_cutoff", "mirror_unit", "dac_unit", *AMPLIFIER_UNITS):
        if section in data:
            sizing.units[section] = _unit(path, data, section)
    sizing.units.setdefault("ma_unit", sizing.units["nmos_unit"])
    for section in ("pmos_unit", "series_unit", "dac_unit", "ma_unit"):
        unit = sizing.units.get(section)
        if unit is not None and unit.device.startswith("pfet") and unit.l < PMOS_LMIN:
            raise SizingError(f"{path}: [{section}] l = {unit.l:g} um, but every PMOS unit on PG needs L of at "
                              f"least {PMOS_LMIN:g} um")
    for key in keys_of["units"]:
        sizing.counts[key] = _number(path, "units", key, data["units"][key], int)
    for section, keys in (("resistor", ("segments", "dummies")), ("compensation", ("devices",)),
                          ("startup_pullup", ("devices",)), ("dac", ("base", "code")),
                          ("mirror", ("mnx", "mno", "mnx_segments", "mno_segments"))):
        for key in keys if section in data else ():
            name = f"{section}_{key}" if key == "devices" else key
            sizing.counts[name] = _number(path, section, key, data[section][key], int)
    resistor = data["resistor"]
    sizing.units["resistor"] = Unit(resistor["model"][len(PREFIX):], _number(path, "resistor", "w", resistor["w"], float),
                                    _number(path, "resistor", "l", resistor["l"], float))
    if "mirror_resistor" in data:
        mirror = data["mirror_resistor"]
        sizing.units["mirror_resistor"] = Unit(mirror["model"][len(PREFIX):],
                                               _number(path, "mirror_resistor", "w", mirror["w"], float),
                                               _number(path, "mirror_resistor", "l", mirror["l"], float))

    # check the counts that the topology needs
    for key in CORE_GROUPS[variant]:
        if sizing.counts[key] < 1:
            raise SizingError(f"{path}: [units] {key} = {sizing.counts[key]}, but every group of the core needs at "
                              f"least one unit, so no ratio of the core may be zero")
    kinds = {"ma_unit": "pfet" if variant == PMOS_PAIR else "nfet", "input_unit": "nfet", "tail_unit": "nfet",
             "load_unit": "pfet"}
    for section, kind in kinds.items():
        if section in sizing.units and not sizing.units[section].device.startswith(kind):
            raise SizingError(f"{path}: [{section}] {sizing.units[section].device} is of the wrong type for the "
                              f"{variant} core")
    if abs(sizing.k - data["core"]["k"]) > 1e-9:
        formula = "mp2 mn1 / (mp1 mn2)" if variant == PMOS_PAIR else "mn2 mp1 / (mn1 mp2)"
        raise SizingError(f"{path}: [core] k = {data['core']['k']} but the units give {formula} = {sizing.k:g}")
    if sizing.counts["segments"] < 1:
        raise SizingError(f"{path}: [resistor] segments must be at least 1")
    if sizing.full:
        if not 0 <= sizing.counts["code"] < 2 ** CODE_BITS:
            raise SizingError(f"{path}: [dac] code must be 0 to {2 ** CODE_BITS - 1}")
        for key in ("base", "mnx", "mno", "mnx_segments", "mno_segments"):
            if sizing.counts[key] < 1:
                raise SizingError(f"{path}: {key} must be at least 1")
    return sizing


def elements(sizing, code=None, switched=False, outputs=1):
    """Return the devices of the chain from the core to OUT0, grouped by function.

    Nodes are named as in the core schematic. A sizing that holds the core alone
    ends in one PMOS unit and its series unit copying PG into OUT0.
    """
    return core_elements(sizing) + output_elements(sizing, code, switched, outputs)


def core_elements(sizing):
    """The devices of the core of any variant, with its start-up branch where it has one."""
    found = {PMOS_PAIR: pair_elements, AMPLIFIER: amplifier_elements}.get(sizing.variant, replica_elements)
    return found(sizing)


def amplifier_elements(sizing):
    """MN1 the diode on NG, MN2 with R into xd, and an NMOS-input amplifier from xd and NG driving PG.

    The amplifier's tail has its gate on NG, so it carries a copy of MN1's current scaled by its own unit.
    """
    units, counts = sizing.units, sizing.counts
    nmos, pmos, series = units["nmos_unit"], units["pmos_unit"], units["series_unit"]
    inputs, tail, load = units["input_unit"], units["tail_unit"], units["load_unit"]
    compensation = units["compensation"]
    rail = "VDD" if compensation.device.startswith("pfet") else "VSS"
    return [
        Element("MP1", "MP1", "mos", pmos, ("ps1", "PG", "VDD", "VDD"), counts["mp1"]),
        Element("MP2", "MP2", "mos", pmos, ("ps2", "PG", "VDD", "VDD"), counts["mp2"]),
        Element("MS1", "MS1", "series", series, ("NG", "VSS", "ps1", "VDD"), counts["mp1"]),
        Element("MS2", "MS2", "series", series, ("xd", "VSS", "ps2", "VDD"), counts["mp2"]),
        Element("MN1", "MN1", "mos", nmos, ("NG", "NG", "VSS", "VSS"), counts["mn1"]),
        Element("MN2", "MN2", "mos", nmos, ("xd", "NG", "ns", "VSS"), counts["mn2"]),
        Element("R", "R", "resistor", units["resistor"], ("ns", "VSS"), counts["segments"]),
        Element("MI1", "MI1", "mos", inputs, ("ad", "xd", "cs", "VSS"), counts["mi"]),
        Element("MI2", "MI2", "mos", inputs, ("PG", "NG", "cs", "VSS"), counts["mi"]),
        Element("ML1", "ML1", "mos", load, ("ad", "ad", "VDD", "VDD"), counts["ml"]),
        Element("ML2", "ML2", "mos", load, ("PG", "ad", "VDD", "VDD"), counts["ml"]),
        Element("MT", "MT", "mos", tail, ("cs", "NG", "VSS", "VSS"), counts["mt"]),
        Element("MC", "MC", "capacitor", compensation, (rail, "PG", rail, rail), counts["compensation_devices"]),
    ]


def pair_elements(sizing):
    """The PMOS pair: MP2 the degenerated diode on PG, MP1 its copy into xd, MA on xd into the NMOS diode MN3,
    and MN1 and MN2 on NG sinking the pair."""
    units, counts = sizing.units, sizing.counts
    nmos, pmos = units["nmos_unit"], units["pmos_unit"]
    return [
        Element("MP1", "MP1", "mos", pmos, ("xd", "PG", "VDD", "VDD"), counts["mp1"]),
        Element("MP2", "MP2", "mos", pmos, ("PG", "PG", "rs", "VDD"), counts["mp2"]),
        Element("R", "R", "resistor", units["resistor"], ("VDD", "rs"), counts["segments"]),
        Element("MA", "MA", "mos", units["ma_unit"], ("NG", "xd", "VDD", "VDD"), counts["ma"]),
        Element("MN3", "MN3", "mos", nmos, ("NG", "NG", "VSS", "VSS"), counts["mn3"]),
        Element("MN1", "MN1", "mos", nmos, ("xd", "NG", "VSS", "VSS"), counts["mn1"]),
        Element("MN2", "MN2", "mos", nmos, ("PG", "NG", "VSS", "VSS"), counts["mn2"]),
        Element("MC", "MC", "capacitor", units["compensation"], ("VSS", "xd", "VSS", "VSS"), counts["compensation_devices"]),
    ]


def replica_elements(sizing):
    """The replica on the degenerated diode, as in the core schematic."""
    units, counts = sizing.units, sizing.counts
    nmos, pmos, series = units["nmos_unit"], units["pmos_unit"], units["series_unit"]
    return [
        Element("MP1", "MP1", "mos", pmos, ("ps1", "PG", "VDD", "VDD"), counts["mp1"]),
        Element("MP2", "MP2", "mos", pmos, ("ps2", "PG", "VDD", "VDD"), counts["mp2"]),
        Element("MP3", "MP3", "mos", pmos, ("PG", "PG", "VDD", "VDD"), counts["mp3"]),
        Element("MS1", "MS1", "series", series, ("xd", "VSS", "ps1", "VDD"), counts["mp1"]),
        Element("MS2", "MS2", "series", series, ("NG", "VSS", "ps2", "VDD"), counts["mp2"]),
        Element("MN1", "MN1", "mos", nmos, ("xd", "NG", "VSS", "VSS"), counts["mn1"]),
        Element("MN2", "MN2", "mos", nmos, ("NG", "NG", "ns", "VSS"), counts["mn2"]),
        Element("MA", "MA", "mos", units["ma_unit"], ("PG", "xd", "VSS", "VSS"), counts["ma"]),
        Element("R", "R", "resistor", units["resistor"], ("ns", "VSS"), counts["segments"]),
        Element("MC", "MC", "capacitor", units["compensation"], ("VSS", "xd", "VSS", "VSS"), counts["compensation_devices"]),
        Element("MSU", "startup", "mos", units["startup"], ("VDD", "su", "xd", "VSS")),
        Element("MPU1", "startup", "mos", units["startup_pullup"], ("su", "VSS", "pu", "VDD")),
        Element("MPU2", "startup", "mos", units["startup_pullup"], ("pu", "VSS", "VDD", "VDD")),
        Element("MNC", "startup", "mos", units["startup_cutoff"], ("su", "NG", "VSS", "VSS")),
    ]


def output_elements(sizing, code=None, switched=False, outputs=1):
    """The copies of PG of a core sizing, or the DAC, MNX and the output legs of a block sizing."""
    units, counts = sizing.units, sizing.counts
    pmos, series = units["pmos_unit"], units["series_unit"]
    found = []
    if not sizing.full:
        for leg in range(outputs):
            suffix = "" if leg == 0 else str(leg)
            found += [
                Element(f"MPO{suffix}", f"copy{suffix}", "mos", pmos, (f"co{suffix}", "PG", "VDD", "VDD")),
                Element(f"MSO{suffix}", f"copy{suffix}", "series", series, (f"OUT{leg}", "VSS", f"co{suffix}", "VDD")),
            ]
        return found

    # trim DAC at the code, its series switches on, then MNX and MNO0
    # Switched, the DAC holds every leg with its switch gate on a node of its own (sw0 to sw5).
    mirror = units["mirror_unit"]
    dac_unit = units.get("dac_unit", pmos)
    if switched:
        found += [Element("MD", "DAC", "mos", dac_unit, ("ds", "PG", "VDD", "VDD"), counts["base"]),
                  Element("MSD", "DAC series", "series", series, ("dx", "VSS", "ds", "VDD"), counts["base"])]
        for bit in range(CODE_BITS):
            found += [Element(f"MD{bit}", "DAC", "mos", dac_unit, (f"ds{bit}", "PG", "VDD", "VDD"), 1 << bit),
                      Element(f"MSD{bit}", "DAC series", "series", series, ("dx", f"sw{bit}", f"ds{bit}", "VDD"), 1 << bit)]
    else:
        dac = sizing.dac_units(code)
        found += [Element("MD", "DAC", "mos", dac_unit, ("ds", "PG", "VDD", "VDD"), dac),
                  Element("MSD", "DAC series", "series", series, ("dx", "VSS", "ds", "VDD"), dac)]
    found += [
        Element("MNX", "MNX", "mos", mirror, ("dx", "dx", "xs", "VSS"), counts["mnx"]),
        Element("RX", "RX", "resistor", units["mirror_resistor"], ("xs", "VSS"), counts["mnx_segments"]),
    ]
    for leg in range(outputs):
        suffix = "" if leg == 0 else str(leg)
        found += [
            Element(f"MNO{suffix}", f"MNO{leg}", "mos", mirror, (f"OUT{leg}", "dx", f"os{suffix}", "VSS"), counts["mno"]),
            Element(f"RO{suffix}", "RO" if leg == 0 else f"RO{leg}", "resistor", units["mirror_resistor"],
                    (f"os{suffix}", "VSS"), counts["mno_segments"]),
        ]
    return found


# The DAC base, drawn as wide devices
#
# A pfet_01v8_lvt 20 um wide carries about 17 % less current per um than the 1 um DAC unit at the same gate
# voltage (design review table, P18). The base is drawn wide to keep the instance count down, so it is drawn wider
# than base times the unit, by the ratio of the two current densities at the design point: tt, 27 C, 1.2 V, with the
# unit at its share of the output current at the design code and every drain, behind its series device, at
# BASE_DRAIN. The trim absorbs what the ratio does away from that point.

BASE_DRAIN = 0.6
BASE_RATIO_RANGE = (0.5, 2.0)
BASE_RATIO_STEPS = 3
BASE_WIDTH_GRID = 0.01


@dataclass(frozen=True)
class BaseDrawing:
    ratio: float
    base: tuple
    series: tuple


def base_unit_current(sizing):
    """The current of one DAC unit at the design code when OUT0 carries 10 uA, from the mirror's unit counts (A)."""
    from fukrel import optimise

    counts = sizing.counts
    return optimise.OUTPUT_CURRENT * counts["mnx"] / counts["mno"] / (counts["base"] + counts["code"])


def base_ratio_netlist(sizing, kit, width):
    """A deck that prints the current per um of a DAC unit over that of a DAC device width um wide."""
    from fukrel import geometry, spice

    units = sizing.units
    unit, series = units["dac_unit"], units["series_unit"]
    scale = width / unit.w
    wide = Unit(unit.device, width, unit.l)
    wide_series = Unit(series.device, round(series.w * scale, 4), series.l)

    def lines(name, this, nodes):
        model = kit.device(this.device).model
        return [spice.instance(f"{name}_{finger}", nodes, model, params)
                for finger, params in enumerate(geometry.instances(this.candidate(), kit))]

    deck = [f"* current per um of the DAC unit against a DAC device {width:g} um wide, tt, 27 C, 1.2 V",
            f".lib {kit.model_lib} tt", "",
            "Vdd VDD 0 1.2", f"Vdx dx 0 {BASE_DRAIN:g}", f"Iu PG 0 {base_unit_current(sizing):.6g}", ""]
    deck += lines("diode", unit, ("PG", "PG", "VDD", "VDD"))
    deck += lines("unit", unit, ("du", "PG", "VDD", "VDD"))
    deck += lines("unit_series", series, ("xu", "VSS", "du", "VDD"))
    deck += lines("wide", wide, ("dw", "PG", "VDD", "VDD"))
    deck += lines("wide_series", wide_series, ("xw", "VSS", "dw", "VDD"))
    deck += ["Vss VSS 0 0", "Vmu dx xu 0", "Vmw dx xw 0", "",
             ".control", "option temp=27", "op",
             f"let ratio = (i(vmu) / {unit.w:g}) / (i(vmw) / {width:g})",
             "echo FUKREL ratio $&ratio", f"echo {spice.END_MARKER}", "quit", ".endc", ".end", ""]
    return "\n".join(deck)


def base_ratio(sizing, kit, width, folder):
    """Current per um of the DAC unit over that of a DAC device width um wide, at the design point."""
    from fukrel import spice

    run = spice.Run("base_ratio", base_ratio_netlist(sizing, kit, width), Path(folder))
    text = spice.execute(run)
    found = [(fields, line) for key, fields, line in spice.results(run, text) if key == "ratio"]
    if len(found) != 1 or len(found[0][0]) != 1:
        raise spice.SpiceError(f"{run.log}: expected one ratio line, found {len(found)}")
    fields, line = found[0]
    ratio = spice.number(run, line, fields[0])
    if not BASE_RATIO_RANGE[0] < ratio < BASE_RATIO_RANGE[1]:
        raise spice.SpiceError(f"{run.log}: line {line}: current density ratio {ratio:g} is not a plausible one")
    return ratio


def split_width(total, finger):
    """A total width as the fewest equal devices of at most finger um, each on the width grid."""
    import math

    if total <= 0:
        raise SizingError(f"a DAC base of {total:g} um of width cannot be drawn")
    count = math.ceil(total / finger - 1e-9)
    width = round(round(total / count / BASE_WIDTH_GRID) * BASE_WIDTH_GRID, 4)
    return count, width


def base_drawing(sizing, kit, folder):
    """The base and its series devices as wide devices that carry the current of base units at the design point.

    The ratio is found at the width the devices end up with, which takes a few steps because the devices'
    width follows the ratio.
    """
    from fukrel import optimise

    units, base = sizing.units, sizing.counts["base"]
    unit, series = units["dac_unit"], units["series_unit"]
    count, width = split_width(base * unit.w, optimise.BASE_FINGER)
    ratio = None
    for _ in range(BASE_RATIO_STEPS):
        ratio = base_ratio(sizing, kit, width, folder)
        count, next_width = split_width(base * unit.w * ratio, optimise.BASE_FINGER)
        if next_width == width:
            break
        width = next_width
    series_count, series_width = split_width(base * series.w * ratio, optimise.BASE_FINGER)
    return BaseDrawing(ratio, (Unit(unit.device, width, unit.l),) * count,
                       (Unit(series.device, series_width, series.l),) * series_count)


# Chain netlist

NODESET = ".nodeset v(PG)=0.6 v(NG)=0.5 v(xd)=0.5 v(su)=0"


def instance_name(element, unit, finger):
    return f"{element.name}_{unit}_{finger}".lower()


def chain_devices(sizing, kit, code=None, switched=False, outputs=1):
    """Return the device lines of the chain, one instance a finger and a segment."""
    from fukrel import geometry, spice

    lines = []
    for element in elements(sizing, code, switched, outputs):
        lines.append(f"* {element.name}, {element.count} unit(s), group {element.group}")
        unit = element.unit
        if element.kind == "resistor":
            nodes = [element.nodes[0]] + [f"{element.name.lower()}_{index}" for index in range(1, element.count)] + [element.nodes[1]]
            for index in range(element.count):
                lines.append(f"X{element.name.lower()}_{index} {nodes[index]} {nodes[index + 1]} VSS "
                             f"{PREFIX}{unit.device} l={unit.l:g}")
            continue
        fingers = geometry.instances(unit.candidate(), kit)
        model = kit.device(unit.device).model
        for number in range(element.count):
            for finger, params in enumerate(fingers):
                lines.append(spice.instance(instance_name(element, number, finger), element.nodes, model, params))
    return lines


def segments(sizing, code=None, outputs=1):
    """Every resistor segment of the chain as (group, name, first node, second node)."""
    found = []
    for element in elements(sizing, code, outputs=outputs):
        if element.kind != "resistor":
            continue
        stem = element.name.lower()
        nodes = [element.nodes[0]] + [f"{stem}_{index}" for index in range(1, element.count)] + [element.nodes[1]]
        found += [(element.group, f"{stem}_{index}", nodes[index], nodes[index + 1]) for index in range(element.count)]
    return found


def body_copy_lines(copies):
    """Netlist and control lines that add back the thermal noise of res_xhigh_po bodies.

    copies holds (tag, path of the body's subcircuit, first net, second net) for each segment, the net 0 as ground.
    ngspice gives the body no noise, because its value is an expression of its
    own voltage. Each segment gets a plain resistor of the body's value at the
    operating point, shorted by a sense source, whose noise current a CCCS puts
    back. The CCCS must sit across the segment's terminals, because no element
    can reach the nodes inside the kit's subcircuit, so its gain is R_body /
    R_segment, which is the same source seen from the terminals.
    """
    def voltage(net):
        return "0" if net == "0" else f"v({net})"

    netlist, control = ["* body noise copies"], []
    for tag, path, first, second in copies:
        netlist += [f"Rnb_{tag} nb_{tag} 0 1k", f"Vnb_{tag} nb_{tag} 0 0", f"Fnb_{tag} {first} {second} Vnb_{tag} 1"]
        control += [f"let i_{tag} = @r.{path}.rend1[i]",
                    f"let body_{tag} = abs((v({path}.t1) - v({path}.t2)) / i_{tag})",
                    f"let whole_{tag} = abs(({voltage(first)} - {voltage(second)}) / i_{tag})",
                    f"let ratio_{tag} = body_{tag} / whole_{tag}",
                    f"alter rnb_{tag} = $&body_{tag}", f"alter fnb_{tag} gain = $&ratio_{tag}",
                    f"echo FUKREL body {tag} $&body_{tag} $&whole_{tag}"]
    return netlist, control


def body_noise_lines(found):
    """The body noise lines of the chain's segments(), whose subcircuits are x<name>.x0."""
    return body_copy_lines([(name, f"x{name}.x0", first, second) for _, name, first, second in found])


def body_check(kit, library, temp, unit, folder, drop=0.1):
    """Run one segment with both terminals held and return its body and whole resistance, the noise
    current that the body copy adds at a terminal (A2/Hz) and 4kT R_body / R_segment^2 by hand."""
    from fukrel import reference, spice

    netlist, control = body_noise_lines([("R", "r_0", "a", "VSS")])
    lines = [f"* res_xhigh_po body noise at {library}, {temp:g} C", f".lib {kit.model_lib} {library}", "",
             f"Vdrive top 0 dc {drop:g} ac 1", "Vss VSS 0 0", "Vsense top a 0", "Hout nout 0 Vsense 1",
             f"Xr_0 a VSS VSS {PREFIX}{unit.device} l={unit.l:g}", ""] + netlist
    lines += ["", ".control", f"option temp={temp:g}", "op"] + control
    lines += ["noise v(nout) vdrive lin 2 100 1000 1", "setplot previous", "set filetype=ascii", "write body_noise.raw",
              f"echo {spice.END_MARKER}", "quit", ".endc", ".end", ""]
    run = spice.Run("body", "\n".join(lines), Path(folder))
    (Path(folder) / "body_noise.raw").unlink(missing_ok=True)
    text = spice.execute(run)
    found = [fields for key, fields, _ in spice.results(run, text) if key == "body"]
    if len(found) != 1 or len(found[0]) != 3:
        raise spice.SpiceError(f"{run.log}: no body line")
    body, whole = (spice.number(run, 0, token) for token in found[0][1:])
    data = read_raw(Path(folder) / "body_noise.raw")
    if "onoise_rnb_r_0" not in data:
        raise spice.SpiceError(f"{run.log}: the noise output has no body copy")
    added = data["onoise_rnb_r_0"][0] ** 2
    hand = 4 * reference.BOLTZMANN * (temp + reference.KELVIN) * body / whole ** 2
    return body, whole, added, hand


def chain_netlist(sizing, kit, library, temp, vdd, code=None, out_voltage=None, nodes=None):
    """Type out the chain as an ngspice deck whose .noise output is the current of OUT0."""
    from fukrel import spice

    out_voltage = (0.6 if sizing.full else 0.5) if out_voltage is None else out_voltage
    lines = [f"* fukrel chain of {Path(sizing.source).name} at {library}, {temp:g} C, {vdd:g} V",
             f".lib {kit.model_lib} {library}", "",
             f"Vdd VDD 0 dc {vdd:g} ac 1", "Vss VSS 0 0", f"Vout OUT0_held 0 {out_voltage:g}",
             "Vsense OUT0_held OUT0 0", "Hout nout 0 Vsense 1", ""]
    lines += chain_devices(sizing, kit, code)
    body_netlist, body_control = body_noise_lines(segments(sizing, code))
    lines += [""] + body_netlist + [""]
    lines += [nodeset(sizing, nodes), "",
              ".control", f"option temp={temp:g}", "op",
              "echo FUKREL out_current $&i(vsense)",
              "echo FUKREL nodes " + " ".join(f"$&v({node})" for node in core_nodes(sizing))]
    lines += body_control
    lines += ["noise v(nout) vdd lin 2 100 1000 1", "setplot previous", "set filetype=ascii",
              "write chain_noise.raw", f"echo {spice.END_MARKER}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def core_nodes(sizing):
    """The nodes of the core that start an operating point."""
    return {PMOS_PAIR: ("PG", "NG", "xd", "rs"), AMPLIFIER: ("PG", "NG", "xd", "ns", "cs", "ad")}.get(
        sizing.variant, ("PG", "NG", "xd", "ns"))


def nodeset(sizing, nodes=None):
    """The nodeset line of the chain, from the core's node voltages where they are given."""
    startup = sizing.variant == VARIANT
    if not nodes:
        return NODESET if startup else ".nodeset v(PG)=0.5 v(NG)=0.5 v(xd)=0.5"
    line = ".nodeset " + " ".join(f"v({name})={nodes[name]:.4f}" for name in core_nodes(sizing))
    return line + " v(su)=0" if startup else line


def headroom_netlist(sizing, kit, library, temp, vdd, code=None, out_voltage=None, nodes=None):
    """Type out the chain at one supply and print |VDS| and |VDSAT| of the first finger of every group."""
    from fukrel import spice

    out_voltage = (0.4 if sizing.full else 0.5) if out_voltage is None else out_voltage
    lines = [f"* fukrel chain headroom of {Path(sizing.source).name} at {library}, {temp:g} C, {vdd:g} V",
             f".lib {kit.model_lib} {library}", "",
             f"Vdd VDD 0 {vdd:g}", "Vss VSS 0 0", f"Vout OUT0_held 0 {out_voltage:g}", "Vsense OUT0_held OUT0 0", ""]
    lines += chain_devices(sizing, kit, code)
    lines += ["", nodeset(sizing, nodes), "", ".control", f"option temp={temp:g}", "op", "echo FUKREL out_current $&i(vsense)"]
    for element in elements(sizing, code):
        if element.kind not in ("mos", "series"):
            continue
        model = kit.device(element.unit.device).model
        device = f"@m.x{instance_name(element, 0, 0)}.m{model}"
        stem = element.name.lower()
        lines += [f"let vds_{stem} = abs({device}[vds])", f"let vdsat_{stem} = abs({device}[vdsat])",
                  f"echo FUKREL device {element.name} $&vds_{stem} $&vdsat_{stem}"]
    lines += [f"echo {spice.END_MARKER}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_operating_point(sizing, kit, library, temp, vdd, folder, code=None, nodes=None):
    """Run the chain's operating point and return the current of OUT0 (A) and VDS - VDSAT of every group's
    first finger (V).

    Nodes, where given, start the operating point, as the model's voltages can.
    """
    from fukrel import spice

    run = spice.Run("headroom", headroom_netlist(sizing, kit, library, temp, vdd, code, nodes=nodes), Path(folder))
    text = spice.execute(run)
    margins, current = {}, None
    for key, fields, line in spice.results(run, text):
        if key == "out_current" and len(fields) == 1:
            current = abs(spice.number(run, line, fields[0]))
        elif key != "device":
            continue
        elif len(fields) != 3:
            raise spice.SpiceError(f"{run.log}: line {line}: garbled device line")
        else:
            margins[fields[0]] = spice.number(run, line, fields[1]) - spice.number(run, line, fields[2])
    expected = [element.name for element in elements(sizing, code) if element.kind in ("mos", "series")]
    missing = [name for name in expected if name not in margins]
    if missing:
        raise spice.SpiceError(f"{run.log}: no operating point of {', '.join(missing)}")
    if current is None:
        raise spice.SpiceError(f"{run.log}: no output current")
    return current, margins


def run_headroom(sizing, kit, library, temp, vdd, folder, code=None, nodes=None):
    """VDS - VDSAT of every group's first finger (V) at the chain's operating point."""
    return run_operating_point(sizing, kit, library, temp, vdd, folder, code, nodes)[1]


def switch_gates(code, vdd):
    """Gate voltage of every leg's switch at a code: on at VSS, off at VDD."""
    return [0.0 if code >> bit & 1 else vdd for bit in range(CODE_BITS)]


def mismatch_netlist(sizing, kit, seed, temp=27.0, vdd=1.2, codes=(31, 32)):
    """A chain with two output legs in the mismatch corner, run at each code in turn.

    A block sizing switches every DAC leg with its own gate node. A sizing of the
    core alone has no code, so its two PMOS copies of PG are run once, as code 0.
    """
    from fukrel import spice

    lines = [f"* fukrel chain of {Path(sizing.source).name}, mismatch sample {seed}", f".lib {kit.model_lib} tt_mm",
             f".option seed={seed}", "", f"Vdd VDD 0 {vdd:g}", "Vss VSS 0 0"]
    out_voltage = 0.6 if sizing.full else 0.5
    for leg in range(2):
        lines += [f"Vout{leg} OUT{leg}_held 0 {out_voltage:g}", f"Vsense{leg} OUT{leg}_held OUT{leg} 0"]
    if sizing.full:
        lines += [f"Vsw{bit} sw{bit} 0 {gate:g}" for bit, gate in enumerate(switch_gates(codes[0], vdd))]
    else:
        codes = (0,)
    lines += chain_devices(sizing, kit, switched=sizing.full, outputs=2)
    lines += ["", nodeset(sizing), "", ".control", f"option temp={temp:g}"]
    for code in codes:
        if sizing.full:
            lines += [f"alter vsw{bit} dc = {gate:g}" for bit, gate in enumerate(switch_gates(code, vdd))]
        lines += ["op", f"echo FUKREL code {code} $&i(vsense0) $&i(vsense1)"]
    lines += [f"echo {spice.END_MARKER}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_mismatch(sizing, kit, seeds, folder, jobs=1):
    """Run the two-leg chain once a seed and return, for each seed, OUT0 and OUT1 (A) at every code."""
    from fukrel import spice

    runs = [spice.Run(f"sample{seed}", mismatch_netlist(sizing, kit, seed), Path(folder) / f"sample{seed}")
            for seed in seeds]
    logs = spice.execute_all(runs, jobs, say=lambda line: None)
    samples = []
    for run in runs:
        found = {}
        for key, fields, line in spice.results(run, logs[run.name]):
            if key != "code" or len(fields) != 3:
                raise spice.SpiceError(f"{run.log}: line {line}: garbled result")
            found[int(fields[0])] = tuple(abs(spice.number(run, line, token)) for token in fields[1:])
        samples.append(found)
    return samples


# Chain .noise


def read_raw(path):
    """Read an ASCII raw file of real vectors into a dict of lists."""
    from fukrel import spice

    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"{path}: noise output missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except (StopIteration, ValueError):
        raise spice.SpiceError(f"{path}: not an ASCII raw file") from None
    names = [line.split()[1] for line in lines[start + 1:values_at]]
    if len(names) != count:
        raise spice.SpiceError(f"{path}: {len(names)} variables listed, {count} announced")
    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise spice.SpiceError(f"{path}: {len(tokens)} values for {points} points of {count} variables")
    data = {name: [] for name in names}
    run = spice.Run(path.stem, "", path.parent)
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        for name, token in zip(names, row[1:]):
            data[name].append(spice.number(run, point, token))
    return data


def noise_shares(sizing, data, code=None):
    """Return each group's flicker, thermal and added body noise (A2/Hz at 100 Hz and 1 kHz) from the chain's vectors.

    The body noise of a resistor group is the part of its thermal noise that the
    copies of body_noise_lines add back.
    """
    from fukrel import spice

    shares = {}
    total = [value ** 2 for value in data["onoise_spectrum"]]
    for element in elements(sizing, code):
        flicker = [0.0, 0.0]
        device = [0.0, 0.0]
        body = [0.0, 0.0]
        if element.kind == "resistor":
            stems = [f"{element.name.lower()}_{index}" for index in range(element.count)]
            keys = [f"onoise_r.x{stem}.x0.{part}" for stem in stems for part in ("rend1", "rend2", "rbody")]
            found = [key for key in keys if key in data]
            if not found:
                raise spice.SpiceError(f"the noise output has no contribution of {element.name}")
            for key in found:
                device = [a + b ** 2 for a, b in zip(device, data[key])]
                flicker = [a + b ** 2 for a, b in zip(flicker, data.get(f"{key}_1overf", [0.0, 0.0]))]
            for stem in stems:
                key = f"onoise_rnb_{stem}"
                if key not in data:
                    raise spice.SpiceError(f"the noise output has no body copy of segment {stem}")
                body = [a + b ** 2 for a, b in zip(body, data[key])]
            device = [a + b for a, b in zip(device, body)]
        else:
            names = [key for key in data if key.startswith(f"onoise.m.x{element.name.lower()}_")
                     and key.count(".") == 3]
            expected = element.count * element.unit.nf
            if len(names) != expected:
                raise spice.SpiceError(f"the noise output holds {len(names)} contributions of {element.name}, "
                                       f"{expected} expected")
            for key in names:
                if f"{key}.1overf" not in data:
                    raise spice.SpiceError(f"the noise output lacks the flicker part of {key}")
                device = [a + b ** 2 for a, b in zip(device, data[key])]
                flicker = [a + b ** 2 for a, b in zip(flicker, data[f"{key}.1overf"])]
        share = shares.setdefault(element.group, {"flicker": [0.0, 0.0], "thermal": [0.0, 0.0], "body": [0.0, 0.0]})
        share["flicker"] = [a + b for a, b in zip(share["flicker"], flicker)]
        share["thermal"] = [a + b - c for a, b, c in zip(share["thermal"], device, flicker)]
        share["body"] = [a + b for a, b in zip(share["body"], body)]
    summed = [sum(share["flicker"][f] + share["thermal"][f] for share in shares.values()) for f in range(2)]
    for f in range(2):
        if abs(summed[f] - total[f]) > 1e-3 * total[f]:
            raise spice.SpiceError(f"the groups hold {summed[f]:.4g} A2/Hz of the {total[f]:.4g} A2/Hz total")
    return total, shares


@dataclass
class ChainNoise:
    out_current: float
    rel_noise: tuple
    rel_flicker: tuple
    rel_thermal: tuple
    shares: dict
    rel_body: tuple = (0.0, 0.0)
    bodies: dict = field(default_factory=dict)


def run_chain(sizing, kit, library, temp, vdd, folder, code=None, nodes=None):
    """Run .noise on the chain and return the relative noise of OUT0 with each group's part.

    Nodes, where given, start the operating point, as the model's voltages can.
    """
    from fukrel import spice

    run = spice.Run("chain", chain_netlist(sizing, kit, library, temp, vdd, code, nodes=nodes), Path(folder))
    (Path(folder) / "chain_noise.raw").unlink(missing_ok=True)
    text = spice.execute(run)
    values, bodies = {}, {}
    for key, fields, line in spice.results(run, text):
        if key == "body":
            if len(fields) != 3:
                raise spice.SpiceError(f"{run.log}: line {line}: garbled body line")
            bodies[fields[0]] = (spice.number(run, line, fields[1]), spice.number(run, line, fields[2]))
        else:
            values[key] = fields
    if "out_current" not in values:
        raise spice.SpiceError(f"{run.log}: no output current")
    missing = [name for _, name, _, _ in segments(sizing, code) if name not in bodies]
    if missing:
        raise spice.SpiceError(f"{run.log}: no body value of segment(s) {', '.join(missing)}")
    current = abs(spice.number(run, 0, values["out_current"][0]))
    total, shares = noise_shares(sizing, read_raw(Path(folder) / "chain_noise.raw"), code)
    relative = {group: {part: [value / current ** 2 for value in parts[part]] for part in parts}
                for group, parts in shares.items()}
    flicker = tuple(sum(parts["flicker"][f] for parts in relative.values()) for f in range(2))
    thermal = tuple(sum(parts["thermal"][f] for parts in relative.values()) for f in range(2))
    body = tuple(sum(parts["body"][f] for parts in relative.values()) for f in range(2))
    return ChainNoise(current, tuple(value / current ** 2 for value in total), flicker, thermal, relative, body, bodies)
