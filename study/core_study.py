#!/usr/bin/env python3
# Core topology study

import argparse
import csv
import os
import queue
import re
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from fukrel import FukrelError, block, geometry, loopgain, oppoints, spice
from fukrel import kit as kit_module

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "study"
CORE_NETLIST = ROOT / "build" / "netlist" / "fukrel_core.spice"
SIZING = ROOT / "sizing" / "fukrel_iref.toml"

CORNERS = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs", "tt_rhigh": "hh", "tt_rlow": "ll"}
TEMPERATURES = (-40, 27, 85)
SUPPLIES = (1.1, 1.2, 1.3)
MAX_WORKERS = 4

LINE_LIMIT = 2.5
PHASE_MARGIN_MIN = 60.0
HEADROOM_MIN = 0.05
STARTUP_SHARE_MAX = 1e-3
STARTUP_POINT = (85, 1.3)

# Node voltages of the replica's second state at tt, 27 C, 1.2 V, used as a
# nodeset for every variant.
SECOND_STATE = {"pg": 0.118, "ng": 0.809, "xd": 1.138}

# Wiring capacitance per net for the loop gain, lumped to VSS. The values
# are the totals of the extracted fukrel_core layout, rounded up.
WIRE_CAPACITANCE = {"pg": 75e-15, "ng": 105e-15, "xd": 80e-15, "ns": 60e-15, "ps1": 20e-15, "ps2": 40e-15}
WIRE_CAPACITANCE_OTHER = 5e-15

# Drain and source length for devices drawn without ad and as.
DIFFUSION_LENGTH = 0.29

PMOS = "sky130_fd_pr__pfet_01v8_lvt"
NMOS = "sky130_fd_pr__nfet_01v8_lvt"

# Copy branch of the first study's variants in study/variants: PMOS unit and series
# unit on PG into an NMOS unit diode, each as a model and the parameters of every
# finger. The candidate takes its copy branch from the sizing.
VARIANT_COPY_UNITS = {"pmos": (PMOS, ["w=10 l=4 nf=1"]), "series": (PMOS, ["w=10 l=0.5 nf=1"]),
                      "nmos": (NMOS, ["w=5 l=4 nf=1"])}

# Lengths of two devices that fit the same nets are one when within this, in um
LENGTH_TOLERANCE = 1e-3

# Node of a pattern that any net outside the core's named nets fits. Extraction
# names the nets inside a resistor chain by their place, not as the schematic.
INNER = "*"

# The DAC units of a block sizing load PG in the loop gain decks. Their series
# devices end on one node held near the gate voltage of MNX.
DAC_DRAIN = 0.55
DAC_GROUPS = ("DAC", "DAC series")

STATE_NODES = ("pg", "ng", "xd")
DEVICE_PARAMETERS = ("id", "vgs", "vth", "vds", "vdsat")
OFF_OVERDRIVE = -0.15

SWEEP_TOP = max(SUPPLIES)
SWEEP_STEP = 0.01
RAMP = 10e-6
EARLY_SAMPLE = 50e-6
SETTLED_SAMPLE = 60e-6
AC_DECADE_POINTS = 20
AC_START = 0.1
AC_STOP = 1e9

TOKEN = re.compile(r"""[^\s=]+=(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S+)|\S+""")
GROUP = re.compile(r"^x(.+?)(?:_\d+)*(?:\[\d+\])?$", re.IGNORECASE)
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
UNRELIABLE = re.compile(r"^Error: \S+, \S+ out of range for \^|source stepping failed|Transient op started", re.MULTILINE)
RESCUES = ("itl1=1000 itl2=2000", "noopiter gminsteps=1 itl2=2000")

# The supply sweep only proposes states, so it may pass through points that
# overflowed or ended a transient op. Its transient op runs 2 ms, which
# settles the core, and every row is checked against the supplies.
SWEEP_TOLERATED = re.compile(r"out of range for \^|source stepping failed|Transient op started")
SWEEP_OPTRAN = "optran 1 0 1 1u 2m 0"


class StudyError(Exception):
    pass


@dataclass
class Device:
    name: str
    group: str
    nodes: list[str]
    model: str
    params: dict[str, str]
    swapped: bool = False

    @property
    def mos(self):
        return "fet" in self.model

    @property
    def dummy(self):
        return len(set(self.nodes)) == 1

    @property
    def capacitor(self):
        return self.mos and self.nodes[0] == self.nodes[2] == self.nodes[3]

    def line(self, nodes=None, extra=()):
        params = [f"{key}={value}" for key, value in self.params.items()]
        return " ".join([self.name, *(nodes or self.nodes), self.model, *params, *extra])


@dataclass
class Netlist:
    path: Path
    name: str
    ports: list[str]
    devices: list[Device]
    lines: list[str]
    wrapped: bool
    capacitors: int = 0
    capacitance: float = 0.0

    @property
    def nets(self):
        seen = []
        for device in self.devices:
            for node in device.nodes:
                if node not in seen:
                    seen.append(node)
        return seen

    def internal_nets(self):
        ports = {port.lower() for port in self.ports}
        return [net for net in self.nets if net not in ports]

    def groups(self):
        found = {}
        for device in self.devices:
            if device.mos and not device.dummy:
                found.setdefault(device.group, []).append(device)
        return found


@dataclass
class Variant:
    name: str
    netlist: Netlist
    saturated: tuple[str, ...]
    loop_net: str
    loop_break: tuple[str, ...]
    candidate: bool
    include: Path = None
    loop_include: Path = None
    copy: dict = field(default_factory=lambda: dict(VARIANT_COPY_UNITS))
    pg_load: list = field(default_factory=list)
    wiring: str = ""


@dataclass(frozen=True)
class Pattern:
    """Model and nodes that a device of one group has in the core of a sizing.

    The segments of a resistor chain name their chain's ends and length in
    segments.
    """
    group: str
    model: str
    nodes: tuple
    length: float
    dummy: bool = False
    chain: tuple = ()


@dataclass
class Job:
    name: str
    deck: str
    data: list[str] = field(default_factory=list)
    folder: Path = None
    returncode: int = None

    @property
    def log(self):
        return self.folder / f"{self.name}.log"

    def data_path(self, name):
        return self.folder / name


@dataclass
class Point:
    variant: str
    corner: str
    temperature: int
    supply: float
    states: int = 0
    transients: int = 0
    transients_reached: int = 0
    copy_current: float = float("nan")
    line: float = float("nan")
    dc_loop_gain: float = float("nan")
    unity_frequency: float = None
    phase_margin: float = None
    headroom: float = float("nan")
    headroom_device: str = ""
    startup_share: float = float("nan")
    restart_spread: float = float("nan")
    nonphysical: int = 0
    failures: list[str] = field(default_factory=list)


def say(text):
    print(text, flush=True)


# Netlist reading


def read_netlist(path, sizing=None, kit=None):
    """Read a core netlist, with each device's group from its name, or from its model and nets in the sizing's core."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: netlist missing (make netlist writes the core's)")

    # join continuation lines
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())

    # find the subcircuit, commented out in a top-level xschem netlist
    name = ports = None
    wrapped = False
    body = []
    inside = False
    for line in lines:
        match = re.match(r"^(\*\*)?\.subckt\s+(\S+)\s*(.*)$", line, re.IGNORECASE)
        if match and name is None:
            wrapped = bool(match.group(1))
            name = match.group(2)
            ports = [token for token in match.group(3).split() if "=" not in token]
            inside = True
            continue
        if re.match(r"^(\*\*)?\.ends\b", line, re.IGNORECASE):
            inside = False
            continue
        if inside and line and not line.startswith("*"):
            if line.startswith(".") and not line.lower().startswith(".param"):
                continue
            body.append(line)
    if name is None:
        raise StudyError(f"{path}: no .subckt line")
    expected = {"vdd", "vss", "pg", "ng"}
    if {port.lower() for port in ports} != expected:
        raise StudyError(f"{path}: ports {ports}, expected VDD VSS PG NG")

    # list the devices
    devices = []
    for line in body:
        if not line.lower().startswith("x"):
            continue
        tokens = TOKEN.findall(line)
        positional = [token for token in tokens if "=" not in token]
        params = dict(token.split("=", 1) for token in tokens if "=" in token)
        match = GROUP.match(positional[0])
        devices.append(Device(
            name=positional[0].lower(),
            group=match.group(1).upper() if match else "",
            nodes=[node.lower() for node in positional[1:-1]],
            model=positional[-1].lower(),
            params={key.lower(): value for key, value in params.items()},
        ))
    for device in devices:
        for key in ("m", "mult"):
            if key in device.params and device.params[key].strip("'{}") not in ("1", "1.0"):
                raise StudyError(f"{path}: {device.name} has {key}={device.params[key]}, expected units")

    # sum the parasitic capacitors of an extracted netlist
    capacitance = 0.0
    capacitors = [line for line in body if line[0] in "cC"]
    for line in capacitors:
        fields = line.split()
        if len(fields) < 4:
            raise StudyError(f"{path}: capacitor line without a value: {line}")
        capacitance += spice_value(fields[3], f"{path}: {fields[0]}")

    netlist = Netlist(path, name, ports, devices, body, wrapped, len(capacitors), capacitance)
    if sizing is not None:
        assign_groups(netlist, sizing_patterns(sizing, kit), sizing.source)
    return netlist


def spice_value(text, where):
    match = VALUE.match(text)
    if not match:
        raise StudyError(f"{where}: value {text!r} is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def sizing_patterns(sizing, kit):
    """Model and nodes of every group, segment and dummy of the sizing's core."""
    patterns = []
    for element in [*block.core_elements(sizing), *dummy_elements(sizing)]:
        unit = element.unit
        dummy = element.group == "dummy"
        if element.kind == "resistor":
            model = f"{block.PREFIX}{unit.device}"
            if dummy:
                patterns.append(Pattern(element.name, model, ("vss",) * 3, unit.l, True))
                continue
            ends = tuple(node.lower() for node in element.nodes)
            chain = (*ends, element.count)
            for group, _, first, second in block.segments(sizing):
                if group == element.group:
                    nodes = tuple(node.lower() if node.lower() in ends else INNER for node in (first, second))
                    patterns.append(Pattern(element.name, model, (*nodes, "vss"), unit.l, chain=chain))
            continue
        nodes = tuple(node.lower() for node in element.nodes)
        patterns.append(Pattern(element.name, kit.device(unit.device).model.lower(), nodes, unit.l, dummy))
    return patterns


def fits(device, pattern, named):
    """None when the device does not fit the pattern, else whether it fits with drain and source exchanged."""
    if device.model != pattern.model or len(device.nodes) != len(pattern.nodes):
        return None

    def same(nodes):
        return all(node == wanted or (wanted == INNER and node not in named) for node, wanted in zip(nodes, pattern.nodes))

    nodes = tuple(device.nodes)
    if same(nodes):
        return False
    swapped = (nodes[2], nodes[1], nodes[0], nodes[3]) if device.mos else (nodes[1], nodes[0], *nodes[2:])
    return True if same(swapped) else None


def check_chain(where, group, devices, chain, source):
    """Walk the segments of a resistor group from one end of its chain, which must reach the other through all."""
    start, end, count = chain
    remaining = list(devices)
    node = start
    while remaining and node != end:
        step = [device for device in remaining if node in device.nodes[:2]]
        if len(step) != 1:
            break
        remaining.remove(step[0])
        first, second = step[0].nodes[:2]
        node = second if first == node else first
    if remaining or node != end or len(devices) != count:
        raise StudyError(f"{where}: the {len(devices)} segment(s) of group {group} do not form one chain of {count} "
                         f"from {start} to {end}, as in {source}")


def device_length(device, where):
    try:
        return float(device.params["l"].strip("'{}"))
    except (KeyError, ValueError):
        raise StudyError(f"{where}: {device.name} has no numeric l to tell its group") from None


def assign_groups(netlist, patterns, source):
    """Group every device by its model and nets, checking a device whose name gives a group against it.

    Extraction renumbers the devices and may exchange drain and source, so a
    device named after no group of the sizing takes the one group that its
    model and nets fit. Dummies of the same model on one rail are told apart by
    their length. The nets inside a resistor chain may have any name that the
    core does not use, and its segments must join the chain's ends in series.
    """
    where = str(netlist.path)
    known = {pattern.group for pattern in patterns}
    named_nets = {node for pattern in patterns for node in pattern.nodes} - {INNER}
    for device in netlist.devices:
        found = [(pattern, swapped) for pattern in patterns
                 if (swapped := fits(device, pattern, named_nets)) is not None]
        named = device.group in known
        if named:
            found = [entry for entry in found if entry[0].group == device.group]
        described = f"{device.name} ({device.model} on {' '.join(device.nodes)})"
        by_nets = sorted({pattern.group for pattern, _ in found})
        if len(by_nets) > 1:
            length = device_length(device, where)
            found = [entry for entry in found if abs(entry[0].length - length) <= LENGTH_TOLERANCE]
            if not found:
                raise StudyError(f"{where}: {described} fits groups {', '.join(by_nets)} of {source} by its nets, "
                                 f"but its l = {length:g} um is the length of none")

        # refuse a device that fits no group, or more than one
        groups = sorted({pattern.group for pattern, _ in found})
        if named and not groups:
            raise StudyError(f"{where}: {described} is named for group {device.group} of {source}, "
                             f"but its model and nets do not fit that group")
        if not groups:
            raise StudyError(f"{where}: {described} fits no group of the core of {source}")
        if len(groups) > 1:
            raise StudyError(f"{where}: {described} fits groups {', '.join(groups)} of {source} at the same length")
        device.group, device.swapped = found[0][0].group, found[0][1]

    # check every resistor chain
    chains = {pattern.group: pattern.chain for pattern in patterns if pattern.chain}
    for group, chain in chains.items():
        segments = [device for device in netlist.devices if device.group == group]
        if segments:
            check_chain(where, group, segments, chain, source)

    # every group of the core must be there
    present = {device.group for device in netlist.devices}
    missing = sorted({pattern.group for pattern in patterns if not pattern.dummy} - present)
    if missing:
        raise StudyError(f"{where}: no device of group(s) {', '.join(missing)} of {source}")


def write_wrapped(netlist, target):
    text = [f"* {netlist.name} from {netlist.path.name}",
            f".subckt {netlist.name} {' '.join(netlist.ports)}", *netlist.lines, ".ends", ""]
    target.write_text("\n".join(text))


# Core from a sizing


def read_sizing(path):
    try:
        sizing = block.load(path)
    except block.SizingError as error:
        raise StudyError(str(error)) from None
    if sizing.variant != block.VARIANT:
        raise StudyError(f"{path}: the {sizing.variant} core has no start-up branch, so the study runs only a "
                         f"{block.VARIANT} sizing")
    return sizing


def element_lines(element, kit):
    """One instance a finger, or one segment, of a group that the chain netlist does not type out."""
    unit = element.unit
    stem = element.name.lower()
    if element.kind == "resistor":
        return [f"X{stem}_{index} {element.nodes[0]} {element.nodes[1]} VSS {block.PREFIX}{unit.device} l={unit.l:g}"
                for index in range(element.count)]
    fingers = geometry.instances(unit.candidate(), kit)
    model = kit.device(unit.device).model
    return [spice.instance(block.instance_name(element, number, finger), element.nodes, model, params)
            for number in range(element.count) for finger, params in enumerate(fingers)]


def core_lines(sizing, kit):
    """The core's lines of the chain netlist, without the devices that copy PG."""
    wanted = set()
    for element in block.core_elements(sizing):
        if element.kind == "resistor":
            wanted |= {name for group, name, _, _ in block.segments(sizing) if group == element.group}
            continue
        fingers = len(geometry.instances(element.unit.candidate(), kit))
        wanted |= {block.instance_name(element, number, finger)
                   for number in range(element.count) for finger in range(fingers)}
    found = [line for line in block.chain_devices(sizing, kit)
             if not line.startswith("*") and line.split()[0][1:].lower() in wanted]
    missing = sorted(wanted - {line.split()[0][1:].lower() for line in found})
    if missing or len(found) != len(wanted):
        raise StudyError(f"{sizing.source}: the chain netlist types {len(found)} of the core's {len(wanted)} "
                         f"instances, missing {', '.join(missing[:4]) or 'none'}")
    return found


def dummy_elements(sizing):
    """The dummies that the core schematic draws: PMOS and series units on VDD, NMOS units and segments on VSS."""
    units, counts = sizing.units, sizing.counts
    return [
        block.Element("MDP", "dummy", "mos", units["pmos_unit"], ("VDD",) * 4, counts["pmos_dummies"]),
        block.Element("MDS", "dummy", "series", units["series_unit"], ("VDD",) * 4, counts["series_dummies"]),
        block.Element("MDN", "dummy", "mos", units["nmos_unit"], ("VSS",) * 4, counts["nmos_dummies"]),
        block.Element("RD", "dummy", "resistor", units["resistor"], ("VSS", "VSS"), counts["dummies"]),
    ]


def write_sizing_core(sizing, kit, target):
    lines = [f"* fukrel_core from {sizing.source}", ".subckt fukrel_core VDD VSS PG NG", *core_lines(sizing, kit)]
    for element in dummy_elements(sizing):
        lines += element_lines(element, kit)
    target.write_text("\n".join([*lines, ".ends", ""]))


def copy_units(sizing, kit):
    """The copy branch drawn from the sizing's PMOS, series and NMOS units, with the geometry of the core's fingers."""
    found = {}
    for role, section in (("pmos", "pmos_unit"), ("series", "series_unit"), ("nmos", "nmos_unit")):
        unit = sizing.units[section]
        fingers = [" ".join(f"{key}={value:.6g}" for key, value in params.items())
                   for params in geometry.instances(unit.candidate(), kit)]
        found[role] = (kit.device(unit.device).model, fingers)
    return found


def dac_load_lines(sizing, kit):
    """Every unit of the trim DAC on PG at the design code, with its series device.

    A leg that the code turns off has its switch gate at VDD, so its units sit
    in triode with their drains near VDD, as in the block.
    """
    code = sizing.counts["code"]
    nodes = {"dx": "dac_drain", "ds": "dac_s"}
    for bit in range(block.CODE_BITS):
        nodes[f"sw{bit}"] = "VSS" if code >> bit & 1 else "VDD"
        nodes[f"ds{bit}"] = f"dac_s{bit}"
    elements = [element for element in block.output_elements(sizing, switched=True) if element.group in DAC_GROUPS]

    # check that every unit is there once
    expected = sizing.counts["base"] + 2 ** block.CODE_BITS - 1
    for group in DAC_GROUPS:
        count = sum(element.count for element in elements if element.group == group)
        if count != expected:
            raise StudyError(f"{sizing.source}: {count} units of group {group}, expected {expected}")

    lines = [f"Vdac_drain dac_drain VSS {DAC_DRAIN:g}"]
    for element in elements:
        lines += element_lines(replace(element, nodes=tuple(nodes.get(node, node) for node in element.nodes)), kit)
    return lines


def junction_params(device):
    try:
        width = float(device.params["w"])
        fingers = int(float(device.params.get("nf", "1")))
    except (KeyError, ValueError):
        raise StudyError(f"{device.name}: no numeric w and nf to estimate ad and as") from None
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return [
        f"ad={drains * finger * DIFFUSION_LENGTH:.6g}",
        f"as={sources * finger * DIFFUSION_LENGTH:.6g}",
        f"pd={2 * drains * (finger + DIFFUSION_LENGTH):.6g}",
        f"ps={2 * sources * (finger + DIFFUSION_LENGTH):.6g}",
    ]


def loop_ports(variant):
    ports = list(variant.netlist.ports)
    if variant.loop_net not in (port.lower() for port in ports):
        ports.append(variant.loop_net)
    return ports + ["xa"]


def wiring_note(netlist):
    """How the loop gain netlist holds the wiring capacitance."""
    if netlist.capacitors:
        return (f"the netlist's own {netlist.capacitors} parasitic capacitors ({netlist.capacitance * 1e15:.1f} fF "
                f"in all), no lumped wiring capacitance added")
    lumped = ", ".join(f"{value * 1e15:.0f} fF on {net}" for net, value in WIRE_CAPACITANCE.items())
    return f"lumped wiring capacitance to VSS added ({lumped}, {WIRE_CAPACITANCE_OTHER * 1e15:.0f} fF on every other net)"


def write_loop_netlist(variant, target):
    """Open the loop at the gates of the break groups, with wiring capacitance where the netlist has none."""
    netlist = variant.netlist
    vss = next(port for port in netlist.ports if port.lower() == "vss")
    text = [f"* {netlist.name} opened at the gates of {' and '.join(variant.loop_break)}",
            f"* wiring: {wiring_note(netlist)}",
            f".subckt {netlist.name}_loop {' '.join(loop_ports(variant))}"]
    text += [line for line in netlist.lines if not line.lower().startswith("x")]
    moved = set()
    for device in netlist.devices:
        nodes = list(device.nodes)
        if device.group in variant.loop_break:
            if nodes[1] != variant.loop_net:
                raise StudyError(f"{device.name}: gate on {nodes[1]}, expected {variant.loop_net}")
            nodes[1] = "xa"
            moved.add(device.group)
        extra = junction_params(device) if device.mos and "ad" not in device.params else []
        text.append(device.line(nodes, extra))
    if moved != set(variant.loop_break):
        raise StudyError(f"{netlist.path}: no {sorted(set(variant.loop_break) - moved)} to open the loop at")
    text += variant.pg_load

    # add wiring capacitance unless extracted
    # An extracted netlist already holds its wiring, so lumping it again would count it twice.
    for net in [] if netlist.capacitors else netlist.nets:
        if net in ("vdd", "vss"):
            continue
        value = WIRE_CAPACITANCE.get(net, WIRE_CAPACITANCE_OTHER)
        text.append(f"Cwire_{net} {net} {vss} {value:.3g}")
    text += [".ends", ""]
    target.write_text("\n".join(text))


# Deck writing


def deck_header(title, corner, temperature, includes, options):
    """Title, corner, includes and options of a deck.

    Gmin stepping is switched off, so a Newton run that fails goes on with
    source stepping. Gmin stepping drives the internal node of res_xhigh_po
    far outside the supplies, where its voltage coefficient overflows in hsa
    mode or the body resistance turns negative.
    """
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = [f"* {title}", f".lib {library} {CORNERS[corner]}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".temp {temperature}", f".options {options} gminsteps=0", ""]
    return lines


def core_copy(k, subckt, ports, supply, copy):
    """Instance k of the core with its own supply and copy branch."""
    mapping = {"vdd": f"vdd{k}", "vss": "0", "pg": f"pg{k}", "ng": f"ng{k}", "xd": f"xd{k}", "xa": f"xa{k}"}
    lines = [f"V{k} vdd{k} 0 {supply}", f"X{k} {' '.join(mapping[port.lower()] for port in ports)} {subckt}"]
    for stem, nodes, role in (("XCP", f"cs{k} pg{k} vdd{k} vdd{k}", "pmos"), ("XCS", f"cm{k} 0 cs{k} vdd{k}", "series"),
                              ("XCN", f"cd{k} cd{k} 0 0", "nmos")):
        model, fingers = copy[role]
        for finger, params in enumerate(fingers):
            name = f"{stem}{k}" if len(fingers) == 1 else f"{stem}{k}_{finger}"
            lines.append(f"{name} {nodes} {model} {params}")
    lines.append(f"VCI{k} cm{k} cd{k} 0")
    return lines


def state_vectors(k, xd_port=False):
    xd = f"v(xd{k})" if xd_port else f"v(x{k}.xd)"
    return {"i": f"i(vci{k})", "pg": f"v(pg{k})", "ng": f"v(ng{k})", "xd": xd}


def print_lines(prefix, vectors):
    lets = [f"let {prefix}_{name} = {vector}" for name, vector in vectors.items()]
    names = [f"{prefix}_{name}" for name in vectors]
    prints = [f"print {' '.join(names[k:k + 8])}" for k in range(0, len(names), 8)]
    return lets + prints, names


def device_vector(k, device, parameter):
    return f"@m.x{k}.{device.name}.m{device.model}[{parameter}]"


def all_nets(netlist):
    return ["pg", "ng", *netlist.internal_nets()]


def generic_guess(supply):
    return {"pg": supply - 0.6, "ng": 0.5, "xd": 0.5, "ns": 0.05, "rm": 0.025}


def node_vector(k, net, ports=("pg", "ng")):
    return f"v({net}{k})" if net in ports else f"v(x{k}.{net})"


def nodeset(case, k, supply, netlist, guess):
    nets = ["pg", "ng", *netlist.internal_nets()]
    if case == "intended":
        values = {net: value for net, value in guess.items() if net in nets}
    elif case == "off":
        values = {"pg": supply, "ng": 0.0, "xd": 0.0}
    elif case == "second":
        values = {"pg": SECOND_STATE["pg"], "ng": SECOND_STATE["ng"], "xd": min(SECOND_STATE["xd"], supply)}
    elif case == "zero":
        values = dict.fromkeys(nets, 0.0)
    else:
        raise ValueError(case)
    vectors = {node_vector(k, net): value for net, value in values.items()}
    if case == "zero":
        vectors.update({f"v({node}{k})": 0.0 for node in ("cs", "cm", "cd")})
    return ".nodeset " + " ".join(f"{vector}={value:.4f}" for vector, value in vectors.items())


OP_CASES = ("intended", "zero", "off", "second")


def op_job(variant, corner, temperature, case, supply, guess):
    """Operating point from one nodeset at one supply.

    Every nodeset and supply has its own deck, because a copy that needs gmin
    stepping drags every other copy of a deck through it and their nodesets
    are then lost. The default itl1 is kept, since longer direct Newton runs
    from a far nodeset can overflow the voltage coefficient of res_xhigh_po.
    """
    netlist = variant.netlist
    lines = deck_header(f"{variant.name} operating point from the {case} nodeset, {corner}, {temperature} C, {supply} V",
                        corner, temperature, [variant.include], "reltol=1e-5 abstol=1e-14 vntol=1e-9")
    lines += core_copy(1, netlist.name, netlist.ports, supply, variant.copy)
    lines.append(nodeset(case, 1, supply, netlist, guess))
    vectors = {**state_vectors(1), **{f"net_{net}": node_vector(1, net) for net in all_nets(netlist)}}
    control, names = print_lines("o1", vectors)

    # device figures of the intended state
    if case == "intended":
        vectors = {}
        for devices in netlist.groups().values():
            for device in devices:
                for parameter in DEVICE_PARAMETERS:
                    vectors[f"{device.name}_{parameter}"] = device_vector(1, device, parameter)
        commands, printed = print_lines("o1", vectors)
        control += commands
        names += printed
    control = ["set numdgt=10", "op", *control, "let study_end = 1", "print study_end"]
    deck = lines + ["", ".control", *control, ".endc", ".end", ""]
    return Job(f"{variant.name}_{corner}_{temperature}_{supply}_op_{case}", "\n".join(deck)), names


def sweep_job(variant, corner, temperature):
    netlist = variant.netlist
    name = f"{variant.name}_{corner}_{temperature}_sweep"
    lines = deck_header(f"{variant.name} supply sweep up and down, {corner}, {temperature} C", corner,
                        temperature, [variant.include], "itl1=500 itl2=500")

    # supply rises to the top and falls back as sw runs to twice the top
    copy = core_copy(1, netlist.name, netlist.ports, 0, variant.copy)
    copy[0] = f"Bsupply vdd1 0 V = {SWEEP_TOP} - abs(v(sw) - {SWEEP_TOP})"
    lines += ["Vsw sw 0 0", *copy]
    vectors = {"vdd": "v(vdd1)", **state_vectors(1)}
    vectors.update({f"net_{net}": node_vector(1, net) for net in all_nets(netlist)})
    control = ["set numdgt=10", "set wr_singlescale", "set wr_vecnames", SWEEP_OPTRAN,
               f"dc vsw 0 {2 * SWEEP_TOP} {SWEEP_STEP}"]
    control += [f"let sw_{key} = {vector}" for key, vector in vectors.items()]
    control += [f"wrdata {name}.dat {' '.join(f'sw_{key}' for key in vectors)}",
                "let study_end = 1", "print study_end"]
    deck = lines + ["", ".control", *control, ".endc", ".end", ""]
    return Job(name, "\n".join(deck), [f"{name}.dat"])


def ac_job(variant, corner, temperature, supply, guess):
    """Loop gain by voltage injection in copy 1 and current injection in copy 2."""
    netlist = variant.netlist
    name = f"{variant.name}_{corner}_{temperature}_{supply}_ac"
    lines = deck_header(f"{variant.name} loop gain at the gates of {' and '.join(variant.loop_break)}, {corner}, "
                        f"{temperature} C, {supply} V", corner, temperature, [variant.loop_include],
                        "reltol=1e-5 abstol=1e-14 vntol=1e-9")
    net = variant.loop_net
    nets = ["pg", "ng", *netlist.internal_nets()]
    control = []
    names = []
    for k, (vac, iac) in ((1, (1, 0)), (2, (0, 1))):
        lines += core_copy(k, f"{netlist.name}_loop", loop_ports(variant), supply, variant.copy)
        lines += [f"Vi{k} xa{k} {net}{k} dc 0 ac {vac}", f"Ii{k} 0 {net}{k} dc 0 ac {iac}"]
        vectors = state_vectors(k, xd_port=net == "xd")
        sets = {node_vector(k, node, ("pg", "ng", net)): value for node, value in guess.items() if node in nets}
        sets[f"v(xa{k})"] = guess[net]
        lines.append(".nodeset " + " ".join(f"{vector}={value:.4f}" for vector, value in sets.items()))
        commands, printed = print_lines(f"a{k}", vectors)
        control += commands
        names += printed

    # probe voltages and the current through the probe towards y
    lets, columns = [], []
    for column, vector in (("vx", f"v({net}1)"), ("vy", "v(xa1)"), ("iy", "-i(vi2)")):
        lets += [f"let l_{column}_re = real({vector})", f"let l_{column}_im = imag({vector})"]
        columns += [f"l_{column}_re", f"l_{column}_im"]
    control = ["set numdgt=10", "set wr_singlescale", "set wr_vecnames", "op", *control,
               f"ac dec {AC_DECADE_POINTS} {AC_START} {AC_STOP}", *lets,
               f"wrdata {name}.dat {' '.join(columns)}", "let study_end = 1", "print study_end"]
    deck = lines + ["", ".control", *control, ".endc", ".end", ""]
    return Job(name, "\n".join(deck), [f"{name}.dat"]), names, columns


def loop_margin(job, columns):
    rows = round(np.log10(AC_STOP / AC_START) * AC_DECADE_POINTS) + 1
    table = oppoints.read_table(job.data_path(job.data[0]), ["frequency", *columns], rows)
    column = lambda key: table[f"l_{key}_re"] + 1j * table[f"l_{key}_im"]
    tv = loopgain.voltage_ratio(column("vx"), column("vy"))
    ti = loopgain.current_ratio(column("iy"))
    return loopgain.margin(table["frequency"], loopgain.combine(tv, ti))


def tran_cases(second_states):
    cases = [("all_vss", []), ("pg_vss", [("pg", "0")]), ("ng_vdd", [("ng", "vdd")]),
             ("off", [("pg", "vdd"), ("ng", "0")])]
    for n, state in enumerate(second_states, 1):
        cases.append((f"second{n}", [("pg", state.nodes["pg"]), ("ng", state.nodes["ng"])]))
    return cases


def tran_job(variant, corner, temperature, supply, second_states):
    """Ramp every copy's supply, hold nodes through switches, release at the ramp's end."""
    netlist = variant.netlist
    name = f"{variant.name}_{corner}_{temperature}_{supply}_tran"
    lines = deck_header(f"{variant.name} start-up from held states, {corner}, {temperature} C, {supply} V", corner,
                        temperature, [variant.include], "reltol=1e-4 itl4=100 method=gear")
    lines += [".model hold sw vt=0.5 vh=0 ron=1 roff=1e12",
              f"Vrelease release 0 PWL(0 1 {RAMP:.3g} 1 {RAMP + 0.1e-6:.3g} 0)"]
    control = []
    saves = []
    names = []
    cases = tran_cases(second_states)
    for k, (case, holds) in enumerate(cases, 1):
        copy = core_copy(k, netlist.name, netlist.ports, supply, variant.copy)
        copy[0] = f"V{k} vdd{k} 0 PWL(0 0 {RAMP:.3g} {supply})"
        lines += copy
        for node, target in holds:
            if target == "0":
                source = "0"
            elif target == "vdd":
                source = f"vdd{k}"
            else:
                source = f"h{node}{k}"
                lines.append(f"Vh{node}{k} {source} 0 PWL(0 0 {RAMP:.3g} {target:.4f})")
            lines.append(f"S{node}{k} {node}{k} {source} release 0 hold")
        vectors = state_vectors(k)
        nets = {f"net_{net}": node_vector(k, net) for net in all_nets(netlist)}
        saves += list(vectors.values()) + [vector for vector in nets.values() if vector not in vectors.values()]
        for label, moment in (("early", EARLY_SAMPLE), ("late", SETTLED_SAMPLE)):
            sampled = {**vectors, **nets} if label == "late" else vectors
            for key, vector in sampled.items():
                control.append(f"meas tran t{k}_{label}_{key} find {vector} at={moment:.3g}")
                names.append(f"t{k}_{label}_{key}")
    lines.append(f".save {' '.join(saves)}")
    control = [f"tran 50n {SETTLED_SAMPLE + 1e-6:.3g} uic", *control, "let study_end = 1", "print study_end"]
    deck = lines + ["", ".control", *control, ".endc", ".end", ""]
    return Job(name, "\n".join(deck)), names, [case for case, _ in cases]


# Running ngspice


def run_jobs(jobs, workers):
    if not jobs:
        return
    pending = queue.Queue()
    for job in jobs:
        pending.put(job)
    lock = threading.Lock()
    failures = []
    done = [0]
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    def work(index):
        folder = BUILD / f"worker{index}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        while True:
            try:
                job = pending.get_nowait()
            except queue.Empty:
                return
            job.folder = folder

            # remove stale output before the run
            for path in [job.log, *(job.data_path(name) for name in job.data)]:
                path.unlink(missing_ok=True)
            deck = folder / f"{job.name}.sp"
            deck.write_text(job.deck)
            start = time.monotonic()
            try:
                with open(job.log, "w") as log:
                    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                            stderr=subprocess.STDOUT, env=environment)
                job.returncode = result.returncode
            except OSError as error:
                with lock:
                    failures.append(f"{job.name}: cannot run ngspice ({error})")
                return
            with lock:
                done[0] += 1
                say(f"  ngspice {done[0]}/{len(jobs)} {job.name} ({time.monotonic() - start:.0f} s, exit {job.returncode})")

    threads = [threading.Thread(target=work, args=(index,)) for index in range(min(workers, len(jobs)))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise StudyError("; ".join(failures))
    for job in jobs:
        if job.returncode != 0:
            raise StudyError(f"{job.log}: ngspice exited with {job.returncode}")


# Evaluation


def region(values, device):
    if device.capacitor:
        return "inversion" if values["vgs"] > values["vth"] else "depletion"
    if values["vgs"] - values["vth"] < OFF_OVERDRIVE:
        return "off"
    if abs(values["vds"]) < abs(values["vdsat"]):
        return "triode"
    return "saturation"


def device_figures(values, k, device):
    figures = {parameter: values[f"o{k}_{device.name}_{parameter}"] for parameter in DEVICE_PARAMETERS}

    # turn an exchanged device back
    # ngspice gives vgs and vds against the terminal listed as source, while vth,
    # vdsat and id follow the device's real source.
    if device.swapped:
        figures["vgs"] -= figures["vds"]
        figures["vds"] = -figures["vds"]
    return figures


def device_rows(variant, values, k, point):
    rows = []
    for group, devices in variant.netlist.groups().items():
        figures = [device_figures(values, k, device) for device in devices]
        margins = [abs(f["vds"]) - abs(f["vdsat"]) for f in figures]
        regions = sorted({region(f, device) for f, device in zip(figures, devices)})
        rows.append({
            "variant": variant.name, "corner": point.corner, "temperature": point.temperature,
            "supply": point.supply, "device": group,
            "role": "saturated" if group in variant.saturated else "other",
            "units": len(devices), "region": "/".join(regions),
            "current_ua": sum(f["id"] for f in figures) * 1e6,
            "vgs_minus_vth_mv": min(f["vgs"] - f["vth"] for f in figures) * 1e3,
            "vds_mv": min(abs(f["vds"]) for f in figures) * 1e3,
            "vds_minus_vdsat_mv": min(margins) * 1e3,
        })
    return rows


def second_states_of(found, intended, supply):
    """Non-zero states within the supplies from the sweep and the nodesets, other than the intended one."""
    seconds = []
    for group in oppoints.distinct_states([state for state in found if oppoints.is_physical(state, supply)]):
        if not any(oppoints.same_state(state, intended) for state in group):
            seconds.append(group[0])
    return seconds


def read_sweep(variant, job):
    """Sweep table and, per supply, the net voltages that the op decks start from.

    The rising sweep's state is the intended one when it is non-zero and
    within the supplies, else the falling sweep's, else a generic guess.
    """
    path = job.data_path(job.data[0])
    oppoints.read_values(job.log, tolerated=SWEEP_TOLERATED)
    nets = all_nets(variant.netlist)
    columns = [f"sw_{key}" for key in ("vdd", "i", *STATE_NODES)] + [f"sw_net_{net}" for net in nets]
    rows = round(2 * SWEEP_TOP / SWEEP_STEP) + 1
    table = {key[3:]: column for key, column in oppoints.read_table(path, columns, rows).items()}

    guesses = {}
    for supply in SUPPLIES:
        up, down = oppoints.sweep_states(table, supply, [f"net_{net}" for net in nets], path, nets)
        live = [state for state in (up, down) if not oppoints.is_zero(state) and oppoints.is_physical(state, supply)]
        if live:
            guesses[supply] = {net: live[0].nodes[f"net_{net}"] for net in nets}
        else:
            guesses[supply] = generic_guess(supply)
    return {"table": table, "path": path, "guesses": guesses}


def first_stage(variant, corner, temperature, sweep):
    stage = {}
    for supply in SUPPLIES:
        guess = sweep["guesses"][supply]
        for case in OP_CASES:
            stage[(case, supply)] = op_job(variant, corner, temperature, case, supply, guess)
        stage[("ac", supply)] = ac_job(variant, corner, temperature, supply, guess)
    return stage


def read_first_stage(variant, stage, sweep):
    per_supply = []
    for supply in SUPPLIES:
        states = {}
        for case in OP_CASES:
            job, names = stage[(case, supply)]
            values = oppoints.read_values(job.log, names)
            states[case] = oppoints.state_from_values(values, "o1", STATE_NODES, f"op_{case}", all_nets(variant.netlist))
            if case == "intended":
                intended_values = values
        up, down = oppoints.sweep_states(sweep["table"], supply, STATE_NODES, sweep["path"], all_nets(variant.netlist))
        found = [states[case] for case in OP_CASES] + [up, down]
        per_supply.append({"states": states, "found": found, "values": intended_values, "copy": 1})
    return per_supply


def evaluate_point(variant, corner, temperature, supply, stage, tran, data):
    point = Point(variant.name, corner, temperature, supply)
    intended = data["states"]["intended"]
    point.copy_current = intended.current
    if not oppoints.is_physical(intended, supply):
        point.failures.append(f"intended state has a net at {intended.span[0]:.3g} V to {intended.span[1]:.3g} V")

    # transients from every held state
    job, tran_names, cases = tran
    tran_values = oppoints.read_values(job.log, tran_names)
    found = list(data["found"])
    outcomes = {}
    for k, case in enumerate(cases, 1):
        early = oppoints.state_from_values(tran_values, f"t{k}_early", STATE_NODES, f"tran_{case}")
        late = oppoints.state_from_values(tran_values, f"t{k}_late", STATE_NODES, f"tran_{case}",
                                          all_nets(variant.netlist))
        outcomes[id(late)] = oppoints.transient_outcome(early, late, intended)
        found.append(late)
    settled = [state.current for state in found if id(state) in outcomes]
    point.transients = len(outcomes)
    point.transients_reached = sum(outcome == "intended" for outcome in outcomes.values())
    point.restart_spread = (max(settled) - min(settled)) / intended.current * 100

    # distinct states over sweeps, nodesets and settled transients
    outside = {id(state) for state in found if not oppoints.is_physical(state, supply)}
    point.nonphysical = len(outside)
    groups = oppoints.distinct_states([state for state in found
                                       if outcomes.get(id(state)) != "unsettled" and id(state) not in outside])
    point.states = len(groups)
    states = []
    for state in found:
        index = next((n for n, group in enumerate(groups, 1) if any(s is state for s in group)), "")
        if id(state) in outside:
            index = "outside supplies"
        elif not index:
            index = "zero" if oppoints.is_zero(state) else "none"
        states.append({
            "variant": variant.name, "corner": corner, "temperature": temperature, "supply": supply,
            "source": state.source, "state": index, "transient": outcomes.get(id(state), ""),
            "current_ua": state.current * 1e6, **{f"{node}_v": state.nodes[node] for node in STATE_NODES},
            "lowest_net_v": state.span[0], "highest_net_v": state.span[1],
        })

    # headroom of the saturated devices, other devices listed apart
    devices = device_rows(variant, data["values"], data["copy"], point)
    saturated = [row for row in devices if row["role"] == "saturated"]
    missing = set(variant.saturated) - {row["device"] for row in saturated}
    if missing:
        raise StudyError(f"{variant.netlist.path}: no devices {sorted(missing)}")
    worst = min(saturated, key=lambda row: row["vds_minus_vdsat_mv"])
    point.headroom = worst["vds_minus_vdsat_mv"] / 1e3
    point.headroom_device = worst["device"]

    # start-up device against the MN2 branch
    startup = next(row for row in devices if row["device"] == "MSU")
    branch = next(row for row in devices if row["device"] == "MN2")
    point.startup_share = abs(startup["current_ua"]) / branch["current_ua"]

    # loop gain, which must be taken at the intended state
    job, ac_names, ac_columns = stage[("ac", supply)]
    ac_values = oppoints.read_values(job.log, ac_names)
    for k in (1, 2):
        if not oppoints.same_state(oppoints.state_from_values(ac_values, f"a{k}", STATE_NODES), intended):
            point.failures.append(f"loop gain copy {k} not at the intended state")
    margin = loop_margin(job, ac_columns)
    point.dc_loop_gain = margin.dc_gain
    point.unity_frequency = margin.unity_frequency
    point.phase_margin = margin.phase_margin
    return point, states, devices


def evaluate_group(variant, corner, temperature, stage, trans, per_supply):
    results = [evaluate_point(variant, corner, temperature, supply, stage, trans[supply], data)
               for supply, data in zip(SUPPLIES, per_supply)]

    # line sensitivity over the three supplies
    currents = [point.copy_current for point, _, _ in results]
    line = (currents[2] - currents[0]) / currents[1] / (SUPPLIES[2] - SUPPLIES[0]) * 100
    for point, _, _ in results:
        point.line = line
        judge(point)
    return results


def judge(point):
    failures = point.failures
    if point.states != 1:
        failures.append(f"{point.states} states")
    if point.transients_reached != point.transients:
        failures.append(f"transients {point.transients_reached}/{point.transients}")
    if not abs(point.line) <= LINE_LIMIT:
        failures.append(f"line {point.line:+.2f} %/V")
    if point.phase_margin is None:
        failures.append(f"no phase margin, DC loop gain {point.dc_loop_gain:+.3g}")
    elif point.phase_margin < PHASE_MARGIN_MIN:
        failures.append(f"phase margin {point.phase_margin:.1f} deg")
    if not point.headroom >= HEADROOM_MIN:
        failures.append(f"headroom {point.headroom * 1e3:.0f} mV at {point.headroom_device}")
    if (point.temperature, point.supply) == STARTUP_POINT and not point.startup_share < STARTUP_SHARE_MAX:
        failures.append(f"start-up share {point.startup_share * 100:.3f} %")


def box_tc(points):
    """Copy current box TC per corner at 1.2 V, in ppm/C."""
    table = {}
    for corner in CORNERS:
        currents = {p.temperature: p.copy_current for p in points if p.corner == corner and p.supply == 1.2}
        if len(currents) == len(TEMPERATURES):
            values = list(currents.values())
            span = TEMPERATURES[-1] - TEMPERATURES[0]
            table[corner] = {**{f"i_{t}_ua": currents[t] * 1e6 for t in TEMPERATURES},
                             "tc_ppm_per_c": (max(values) - min(values)) / currents[27] / span * 1e6}
    return table


# Study of one variant


def run_batch(variant, batch, workers):
    """Simulate and evaluate a batch of (corner, temperature) groups."""

    # supply sweeps first, since their states seed the op decks
    sweeps = {group: {"sweep": (sweep_job(variant, *group),)} for group in batch}
    run_jobs([stage["sweep"][0] for stage in sweeps.values()], workers)
    tables = {group: read_sweep(variant, sweeps[group]["sweep"][0]) for group in batch}

    # operating points and loop gain
    stages = {group: first_stage(variant, *group, tables[group]) for group in batch}
    run_jobs([entry[0] for stage in stages.values() for entry in stage.values()], workers)
    rerun_unreliable(stages, workers)
    firsts = {group: read_first_stage(variant, stages[group], tables[group]) for group in batch}

    # transients once the second states are known
    trans = {}
    for group in batch:
        trans[group] = {}
        for supply, data in zip(SUPPLIES, firsts[group]):
            seconds = second_states_of(data["found"], data["states"]["intended"], supply)
            trans[group][supply] = tran_job(variant, *group, supply, seconds)
    run_jobs([tran[0] for group in batch for tran in trans[group].values()], workers)
    return [result for group in batch
            for result in evaluate_group(variant, *group, stages[group], trans[group], firsts[group])]


def study(variant, workers, corners, temperatures):
    say(f"[{variant.name}] netlist {shown(variant.netlist.path)}, " + ("full grid" if variant.candidate else "stops at its first failing point"))
    groups = [(corner, temperature) for corner in corners for temperature in temperatures]
    batches = [groups] if variant.candidate else [[group] for group in groups]
    points, states, devices = [], [], []
    for batch in batches:
        # a variant that cannot be simulated at a point fails there, the candidate stops the study
        try:
            results = run_batch(variant, batch, workers)
        except (oppoints.OutputError, loopgain.LoopGainError) as error:
            if variant.candidate:
                raise
            for supply in SUPPLIES:
                point = Point(variant.name, *batch[0], supply, failures=[f"simulation failed: {error}"])
                points.append(point)
                report(point)
            say(f"[{variant.name}] stopped at its first failing point")
            break

        stop = False
        for point, found, listed in results:
            points.append(point)
            states += found
            devices += listed
            report(point)
            if point.failures and not variant.candidate:
                stop = True
                break
        if stop:
            say(f"[{variant.name}] stopped at its first failing point")
            break
    return points, states, devices


def rescue_deck(deck, options):
    """Deck with extra options on its .options line, later keys replacing earlier ones."""
    lines = deck.split("\n")
    index = next(k for k, line in enumerate(lines) if line.startswith(".options "))
    keys = {option.split("=")[0] for option in options.split()}
    kept = [option for option in lines[index].split()[1:] if option.split("=")[0] not in keys]
    lines[index] = " ".join([".options", *kept, *options.split()])
    return "\n".join(lines)


def rerun_unreliable(stages, workers):
    """Run a deck again with the next rescue options while its solution is not to be trusted.

    From a far nodeset, direct Newton can drive the res_xhigh_po body to a
    voltage whose voltage coefficient overflows, and when source stepping
    fails ngspice falls back to a short transient whose end point is not a
    DC solution. Either leaves a line in the log that the reader rejects, so
    the deck is run again with more Newton iterations and then from gmin
    stepping. A deck that still fails is left for the reader to reject.
    """
    for attempt, options in enumerate(RESCUES, 1):
        reruns = []
        for stage in stages.values():
            for key, entry in stage.items():
                job = entry[0]
                if not UNRELIABLE.search(job.log.read_text(errors="replace")):
                    continue
                base = job.name.split("_rescue")[0]
                name = f"{base}_rescue{attempt}"
                again = Job(name, rescue_deck(job.deck, options).replace(f"wrdata {job.name}.dat", f"wrdata {name}.dat"),
                            [data.replace(job.name, name) for data in job.data])
                stage[key] = (again, *entry[1:])
                reruns.append(again)
        if not reruns:
            return
        say(f"  {len(reruns)} deck(s) overflowed or fell back to a transient op, run again with {options}")
        run_jobs(reruns, workers)


def report(point):
    pm = f"{point.phase_margin:.1f} deg" if point.phase_margin is not None else "none"
    verdict = "pass" if not point.failures else "FAIL " + "; ".join(point.failures)
    say(f"[{point.variant}] {point.corner} {point.temperature} C {point.supply} V: "
        f"{point.states} state(s) and {point.nonphysical} outside the supplies, transients {point.transients_reached}/{point.transients}, "
        f"copy {point.copy_current * 1e6:.3f} uA, line {point.line:+.2f} %/V, PM {pm}, "
        f"headroom {point.headroom * 1e3:.0f} mV ({point.headroom_device}), "
        f"start-up {point.startup_share * 100:.2g} %: {verdict}")


# Results


def write_csv(path, rows):
    if not rows:
        return
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


def point_row(point):
    return {
        "variant": point.variant, "corner": point.corner, "temperature": point.temperature, "supply": point.supply,
        "states": point.states, "outside_supplies": point.nonphysical, "transients": point.transients, "transients_reached": point.transients_reached,
        "copy_current_ua": point.copy_current * 1e6, "line_pct_per_v": point.line,
        "dc_loop_gain": point.dc_loop_gain,
        "unity_frequency_hz": "" if point.unity_frequency is None else point.unity_frequency,
        "phase_margin_deg": "" if point.phase_margin is None else point.phase_margin,
        "headroom_mv": point.headroom * 1e3, "headroom_device": point.headroom_device,
        "startup_share_pct": point.startup_share * 100, "restart_spread_pct": point.restart_spread,
        "verdict": "pass" if not point.failures else "; ".join(point.failures),
    }


def markdown(variant, points, tc):
    head = ("| Corner | Temp (C) | VDD (V) | States | Transients at intended | Copy (uA) | Line (%/V) "
            "| PM (deg) | Min VDS - VDSAT (mV) | Start-up share (%) | TC (ppm/C) |")
    lines = [f"### {variant.name}", "", f"Netlist {shown(variant.netlist.path)}, loop gain with {variant.wiring}.", "",
             head, "|" + "---|" * 11]
    for p in points:
        pm = f"{p.phase_margin:.1f}" if p.phase_margin is not None else f"none (T0 {p.dc_loop_gain:+.3g})"
        corner_tc = f"{tc[p.corner]['tc_ppm_per_c']:.0f}" if p.corner in tc else "n/a"
        found = f"{p.states} (+{p.nonphysical} outside)" if p.nonphysical else f"{p.states}"
        lines.append(f"| {p.corner} | {p.temperature} | {p.supply} | {found} | {p.transients_reached}/{p.transients} "
                     f"| {p.copy_current * 1e6:.3f} | {p.line:+.2f} | {pm} | {p.headroom * 1e3:.0f} ({p.headroom_device}) "
                     f"| {p.startup_share * 100:.2g} | {corner_tc} |")
    return "\n".join(lines) + "\n"


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def size_of(fingers):
    sizes = [token for token in fingers[0].split() if token.split("=")[0] in ("w", "l")]
    return " ".join(sizes) + (f" x{len(fingers)} fingers" if len(fingers) > 1 else "")


def load_variants(names, core_netlist=None, sizing_path=SIZING):
    """Read the variants, the candidate from its netlist or written from the sizing.

    The sizing gives the candidate's copy branch, the DAC load on PG and the
    groups of a netlist whose devices are not named after them.
    """
    sizing = read_sizing(sizing_path)
    kit = kit_module.load()
    if core_netlist is None:
        core_netlist = BUILD / f"{Path(sizing_path).stem}_core.spice"
        write_sizing_core(sizing, kit, core_netlist)
        origin = f"written from {shown(sizing_path)}"
    else:
        core_netlist = Path(core_netlist).resolve()
        origin = f"grouped against {shown(sizing_path)}"
    candidate = read_netlist(core_netlist, sizing, kit)
    replica = read_netlist(ROOT / "study" / "variants" / "replica.spice")
    amplifier = read_netlist(ROOT / "study" / "variants" / "amplifier.spice")
    ctat = read_netlist(ROOT / "study" / "variants" / "ctat.spice")
    core = ("MN1", "MN2", "MA", "MP1", "MP2", "MP3")
    variants = {
        "replica": Variant("replica", replica, core, "xd", ("MA",), False),
        "amplifier": Variant("amplifier", amplifier,
                             ("MN1", "MN2", "MP1", "MP2", "MI1", "MI2", "ML1", "ML2", "MT"),
                             "pg", ("MP1", "MP2"), False),
        "replica_degenerated_diode": Variant("replica_degenerated_diode", candidate, core, "xd", ("MA",), True,
                                             copy=copy_units(sizing, kit)),
        "ctat": Variant("ctat", ctat, core, "xd", ("MA",), False),
    }

    # report the candidate's groups and loads
    variant = variants["replica_degenerated_diode"]
    counts = {}
    for device in candidate.devices:
        counts[device.group] = counts.get(device.group, 0) + 1
    swapped = sum(device.swapped for device in candidate.devices)
    say(f"[{variant.name}] {shown(core_netlist)} {origin}: " + ", ".join(f"{group} {count}" for group, count in counts.items())
        + (f", {swapped} with drain and source exchanged" if swapped else ""))
    say(f"[{variant.name}] copy branch from {shown(sizing_path)}: "
        + ", ".join(f"{role} {model[len(block.PREFIX):]} {size_of(fingers)}" for role, (model, fingers) in variant.copy.items()))
    if sizing.full:
        variant.pg_load = dac_load_lines(sizing, kit)
        code = sizing.counts["code"]
        say(f"[{variant.name}] loop gain with the DAC on PG: {sizing.counts['base']} base and "
            f"{2 ** block.CODE_BITS - 1} leg units, code {code} ({code} leg units on, "
            f"{2 ** block.CODE_BITS - 1 - code} off), drains held at {DAC_DRAIN:g} V")

    chosen = [variants[name] for name in names]
    for variant in chosen:
        netlist = variant.netlist
        if netlist.wrapped:
            variant.include = BUILD / f"{variant.name}_core.spice"
            write_wrapped(netlist, variant.include)
            say(f"[{variant.name}] {netlist.path.name} is a top-level netlist, wrapped as {variant.include.name}")
        else:
            variant.include = netlist.path
        variant.loop_include = BUILD / f"{variant.name}_loop.spice"
        write_loop_netlist(variant, variant.loop_include)
        variant.wiring = wiring_note(netlist)
        say(f"[{variant.name}] loop gain with {variant.wiring}")
    return chosen


def main():
    parser = argparse.ArgumentParser(description="Core topology study of fukrel_iref")
    parser.add_argument("--variant", action="append", choices=["replica", "amplifier", "replica_degenerated_diode", "ctat"],
                        help="variant to study, repeatable (default the candidate replica_degenerated_diode alone)")
    parser.add_argument("--netlist", type=Path,
                        help=f"netlist of the candidate core, such as {shown(CORE_NETLIST)} or an extracted one "
                             "(default the core written from the sizing)")
    parser.add_argument("--sizing", type=Path, default=SIZING,
                        help="sizing file of a replica_degenerated_diode core or block, which gives the candidate's "
                             f"copy branch, DAC load and groups (default {shown(SIZING)})")
    parser.add_argument("--corner", action="append", choices=list(CORNERS),
                        help="restrict the grid to this corner, repeatable")
    parser.add_argument("--temperature", action="append", type=int, choices=TEMPERATURES,
                        help="restrict the grid to this temperature, repeatable")
    parser.add_argument("--workers", type=int, default=MAX_WORKERS, help=f"ngspice runs at once, at most {MAX_WORKERS}")
    parser.add_argument("--results", type=Path, help="folder of the tables (default build/study/results)")
    parser.add_argument("--work", type=Path, help="folder of the decks and logs (default build/study)")
    args = parser.parse_args()
    if not 1 <= args.workers <= MAX_WORKERS:
        parser.error(f"--workers must be 1 to {MAX_WORKERS}")
    if "PDK_ROOT" not in os.environ:
        parser.error("PDK_ROOT is not set")
    order = ["replica_degenerated_diode", "replica", "amplifier", "ctat"]
    chosen = args.variant or ["replica_degenerated_diode"]
    names = [name for name in order if name in chosen]

    global BUILD
    if args.work:
        BUILD = args.work.resolve()
    corners = [corner for corner in CORNERS if not args.corner or corner in args.corner]
    temperatures = [t for t in TEMPERATURES if not args.temperature or t in args.temperature]

    # keep the tables out of the record unless a folder is named
    results = args.results.resolve() if args.results else BUILD / "results"

    BUILD.mkdir(parents=True, exist_ok=True)
    results.mkdir(parents=True, exist_ok=True)
    candidate_failures = 0
    try:
        for variant in load_variants(names, args.netlist, args.sizing):
            points, states, devices = study(variant, args.workers, corners, temperatures)
            tc = box_tc(points)

            # write the variant's results
            write_csv(results / f"{variant.name}_points.csv", [point_row(point) for point in points])
            write_csv(results / f"{variant.name}_states.csv", states)
            write_csv(results / f"{variant.name}_devices.csv", devices)
            write_csv(results / f"{variant.name}_tc.csv", [{"variant": variant.name, "corner": corner, **row}
                                                           for corner, row in tc.items()])
            (results / f"{variant.name}_table.md").write_text(markdown(variant, points, tc))
            failing = [point for point in points if point.failures]
            if variant.candidate:
                candidate_failures = len(failing)
            say(f"[{variant.name}] {len(points)} points, {len(failing)} failing; results in "
                f"{shown(results)}/{variant.name}_*.csv")
    except (StudyError, FukrelError, oppoints.OutputError, loopgain.LoopGainError) as error:
        say(f"study failed: {error}")
        return 1
    say(f"tables in {shown(results)}/*_table.md")
    if candidate_failures:
        say(f"the candidate breaks a rule at {candidate_failures} point(s)")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
