# xschem schematics

import os
import re
import tempfile
from pathlib import Path

from fukrel import FukrelError

ROOT = Path(__file__).resolve().parent.parent

KIT_LIBRARY = "sky130_fd_pr"
KIT_PREFIX = "sky130_fd_pr__"
XSCHEM_VERSION = "3.4.7"

# drawing grid
DEVICE_PITCH = 280
ROW_PITCH = 220
SECTION_GAP = 120
STUB = 20
BODY_STUB = 90


class SchematicError(FukrelError):
    """A schematic that cannot be written."""


class Symbol:
    def __init__(self, reference, pins):
        self.reference = reference
        self.pins = pins
        self.is_mos = set(pins) == {"D", "G", "S", "B"}


class Device:
    def __init__(self, name, symbol, nets, parameters):
        self.name = name
        self.symbol = symbol
        self.nets = nets
        self.parameters = parameters


def number(value):
    return f"{value:g}"


class Kit:
    def __init__(self):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise SchematicError("PDK_ROOT is not set, so the kit symbols cannot be read")
        pdk = os.environ.get("PDK", "sky130A")
        self.directory = Path(root) / pdk / "libs.tech" / "xschem" / KIT_LIBRARY
        if not self.directory.is_dir():
            raise SchematicError(f"kit symbol library not found: {self.directory}")
        self.symbols = {}

    def symbol(self, model):
        if not model.startswith(KIT_PREFIX):
            raise SchematicError(f"model {model} is not a {KIT_LIBRARY} device")
        name = model[len(KIT_PREFIX):]
        if name not in self.symbols:
            path = self.directory / f"{name}.sym"
            if not path.is_file():
                raise SchematicError(f"no kit symbol for model {model} ({path})")
            self.symbols[name] = Symbol(f"{KIT_LIBRARY}/{name}.sym", read_pins(path))
        return self.symbols[name]

    def mos(self, name, device, drain, gate, source, bulk, fingers=1):
        model, width, length = device
        parameters = {
            "L": number(length),
            "W": number(width),
            "nf": str(fingers),
            "mult": "1",
            "model": model[len(KIT_PREFIX):],
            "spiceprefix": "X",
        }
        nets = {"D": drain, "G": gate, "S": source, "B": bulk}
        return Device(name, self.symbol(model), nets, parameters)

    def resistor(self, name, model, length, top, bottom):
        parameters = {
            "L": number(length),
            "model": model[len(KIT_PREFIX):],
            "spiceprefix": "X",
            "mult": "1",
        }
        # The kit symbol lists M ahead of P, so M carries the first net of the netlist line.
        nets = {"M": top, "P": bottom, "B": "VSS"}
        return Device(name, self.symbol(model), nets, parameters)


def read_pins(path):
    pins = {}
    pattern = r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}"
    for match in re.finditer(pattern, path.read_text(), re.MULTILINE):
        name = re.search(r"\bname=(\S+)", match.group(5))
        if name is None:
            continue
        x1, y1, x2, y2 = (float(match.group(index)) for index in range(1, 5))
        pins[name.group(1)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not pins:
        raise SchematicError(f"no pins found in {path}")
    return pins


def rotate(x, y, rotation):
    return [(x, y), (-y, x), (-x, -y), (y, -x)][rotation]


class Writer:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def text(self, text, x, y, size):
        self.lines.append(f"T {{{text}}} {number(x)} {number(y)} 0 0 {size} {size} {{}}")

    def instance(self, symbol, x, y, rotation, flip, properties):
        self.lines.append(
            f"C {{{symbol}}} {number(x)} {number(y)} {rotation} {flip} {{{properties}}}")

    def wire(self, x1, y1, x2, y2, net):
        self.lines.append(f"N {number(x1)} {number(y1)} {number(x2)} {number(y2)} {{lab={net}}}")

    def label(self, x, y, net, rightward):
        self.labels += 1
        self.instance("lab_pin.sym", x, y, 0, 1 if rightward else 0,
                      f"name=l{self.labels} sig_type=std_logic lab={net}")

    def device(self, device, x, y, rotation):
        properties = " ".join([f"name={device.name}"]
                              + [f"{key}={value}" for key, value in device.parameters.items()])
        self.instance(device.symbol.reference, x, y, rotation, 0, properties)

        # tie every terminal to its net through a stub and a label
        # The body stub runs past the model and size text of the kit's MOS symbols.
        for pin, net in device.nets.items():
            pin_x, pin_y = rotate(*device.symbol.pins[pin], rotation)
            length = BODY_STUB if device.symbol.is_mos and pin == "B" else STUB
            if abs(pin_x) >= abs(pin_y):
                step_x, step_y = (length if pin_x > 0 else -length), 0
            else:
                step_x, step_y = 0, (length if pin_y > 0 else -length)
            start_x, start_y = x + pin_x, y + pin_y
            self.wire(start_x, start_y, start_x + step_x, start_y + step_y, net)
            self.label(start_x + step_x, start_y + step_y, net, step_x >= 0)


def header(writer, source):
    """Start a schematic that says which generator wrote it."""
    writer.lines += [
        f"# Generated by {source}, do not edit",
        f"v {{xschem version={XSCHEM_VERSION} file_version=1.2}}",
        "G {}",
        "K {}",
        "V {}",
        "S {}",
        "E {}",
    ]


# Core emission

CORE_PORTS = (("VDD", "iopin"), ("VSS", "iopin"), ("PG", "opin"), ("NG", "opin"))
PER_ROW = 16
CORE_SCHEMATIC = "xschem/fukrel_core.sch"
CORE_BENCH = "benches/core_op.sp"
BENCH_TEMPLATE = "benches/core_op.sp.in"
PARASITICS = ("ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd")


def unit_names(stem, count):
    if count == 1:
        return [stem]
    return [f"{stem}_{index}" for index in range(count)]


def parasitics(unit, kit, drains="shared"):
    """AD to sd of one unit from the geometry model, summed over its fingers."""
    from fukrel import geometry

    shape = geometry.compute(unit.candidate(drains), kit)
    values = (shape.ad, shape.as_, shape.pd, shape.ps, shape.nrd, shape.nrs, shape.sa, shape.sb, shape.sd)
    return {key: f"{value:.6g}" for key, value in zip(PARASITICS, values)}


def mos_units(symbols, kit, stem, unit, count, nets, drains="shared"):
    """count instances of one unit, each with the parasitics of the geometry model."""
    found = []
    for name in unit_names(stem, count):
        device = symbols.mos(name, (KIT_PREFIX + unit.device, unit.w, unit.l), *nets, unit.nf)
        device.parameters.update(parasitics(unit, kit, drains))
        found.append(device)
    return found


def resistor_chain(symbols, stem, unit, count, first, last):
    """count segments in series from first to last, named and noded as the block model's chain."""
    nodes = [first] + [f"{stem.lower()}_{index}" for index in range(1, count)] + [last]
    return [symbols.resistor(f"{stem}{index}", KIT_PREFIX + unit.device, unit.l, nodes[index], nodes[index + 1])
            for index in range(count)]


def rows_of(devices):
    return [devices[start:start + PER_ROW] for start in range(0, len(devices), PER_ROW)] if devices else []


def core_sections(sizing, symbols, kit):
    """The device groups of the replica core, each a heading, its rows and its rotation."""
    from fukrel import block

    if sizing.variant != block.VARIANT:
        raise SchematicError(f"{sizing.source}: only the {block.VARIANT} core can be emitted, not {sizing.variant}")
    units, counts = sizing.units, sizing.counts
    for section in block.STARTUP:
        if section not in units:
            raise SchematicError(f"{sizing.source}: the core needs [{section}]")
    if counts["startup_pullup_devices"] != 2:
        raise SchematicError(f"{sizing.source}: [startup_pullup] devices must be 2 (nets su, pu), "
                             f"not {counts['startup_pullup_devices']}")
    if counts["compensation_devices"] < 1:
        raise SchematicError(f"{sizing.source}: [compensation] devices must be at least 1")
    model = units["resistor"].device
    fixed = re.search(r"_(\d+)p(\d+)$", model)
    if fixed is None or float(f"{fixed.group(1)}.{fixed.group(2)}") != units["resistor"].w:
        raise SchematicError(f"{sizing.source}: [resistor] w = {number(units['resistor'].w)} is not the fixed width "
                             f"of {model}")
    elements = {element.name: element for element in block.core_elements(sizing)}

    def group(name, drains="shared"):
        element = elements[name]
        return mos_units(symbols, kit, name, element.unit, element.count, element.nodes, drains)

    def dummies(stem, unit, rail, key):
        return mos_units(symbols, kit, stem, units[unit], counts[key], (rail, rail, rail, rail))

    resistor = elements["R"]
    return [
        ("PMOS mirror MP1, MP2, diode MP3 and dummies",
         rows_of(group("MP1") + group("MP2") + group("MP3")) + rows_of(dummies("MDP", "pmos_unit", "VDD", "pmos_dummies")), 0),
        ("Series devices, gates on VSS",
         rows_of(group("MS1") + group("MS2") + dummies("MDS", "series_unit", "VDD", "series_dummies")), 0),
        ("NMOS pair MN1, MN2 and dummies",
         rows_of(group("MN1") + group("MN2")) + rows_of(dummies("MDN", "nmos_unit", "VSS", "nmos_dummies")), 0),
        ("Replica amplifier MA", rows_of(group("MA")), 0),
        ("Degeneration resistor from ns to VSS, and dummies",
         rows_of(resistor_chain(symbols, "R", resistor.unit, resistor.count, *resistor.nodes))
         + rows_of([symbols.resistor(name, KIT_PREFIX + resistor.unit.device, resistor.unit.l, "VSS", "VSS")
                    for name in unit_names("RD", counts["dummies"])]), 2),
        ("Compensation capacitors on xd", rows_of(group("MC")), 0),
        ("Start-up device MSU, pull-up MPU1, MPU2 and cut-off MNC",
         [group("MSU") + group("MPU1") + group("MPU2") + group("MNC", "inner")], 0),
    ]


def start_sheet(cell, source, ports):
    """A sheet with its header, its title and its ports in symbol order."""
    writer = Writer()
    header(writer, source)
    writer.text(f"{cell}, generated by {source}", -400, -360, 0.6)
    writer.text("Ports", -400, -260, 0.5)
    for index, (net, kind) in enumerate(ports):
        writer.instance(f"{kind}.sym", -360, -200 + 40 * index, 0, 0,
                        f"name=p{index + 1} lab={net} sim_pinnumber={index + 1}")
    return writer


def place_sections(writer, sections, top):
    """Place the device groups top to bottom from top, each under its heading; return how many were placed."""
    count = 0
    for heading, rows, rotation in sections:
        writer.text(heading, 0, top - 100, 0.5)
        for row_index, row in enumerate(rows):
            for column, device in enumerate(row):
                writer.device(device, DEVICE_PITCH * column, top + ROW_PITCH * row_index, rotation)
                count += 1
        top += ROW_PITCH * len(rows) + SECTION_GAP
    return count


def render_core(sections, source):
    writer = start_sheet("fukrel_core", source, CORE_PORTS)
    count = place_sections(writer, sections, -200)
    return "\n".join(writer.lines) + "\n", count


def bench_values(sizing):
    """The unit sizes and counts that the core bench's template names."""
    units = sizing.units
    values = {"mp2_units": str(sizing.counts["mp2"])}
    for section, stem in (("nmos_unit", "nmos"), ("ma_unit", "ma"), ("pmos_unit", "pmos"), ("series_unit", "series"),
                          ("startup", "startup")):
        values[f"{stem}_w"] = number(units[section].w)
        values[f"{stem}_l"] = number(units[section].l)
    return values


def render_bench(template, sizing, source):
    """Fill the core bench's template, keeping its title line first."""
    values = bench_values(sizing)
    title, body = template.split("\n", 1)
    found = set(re.findall(r"@(\w+)@", body))
    unknown = sorted(found - set(values))
    if unknown:
        raise SchematicError(f"{BENCH_TEMPLATE}: unknown field(s) {', '.join(unknown)}")
    unused = sorted(set(values) - found)
    if unused:
        raise SchematicError(f"{BENCH_TEMPLATE}: field(s) {', '.join(unused)} are never used")
    body = re.sub(r"@(\w+)@", lambda match: values[match.group(1)], body)
    return f"{title}\n* Generated by {source} from {BENCH_TEMPLATE}, do not edit\n{body}"


def display(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def emit(sizing_path, schematic_path, bench_path, template_path, block_path=None):
    """Write the core schematic and bench, and the block schematic of a block sizing; return the device counts."""
    from fukrel import block, kit as kit_module

    sizing = block.load(sizing_path)
    source = f"fukrel emit {display(sizing_path)}"
    symbols, kit = Kit(), kit_module.load("sky130A")
    text, count = render_core(core_sections(sizing, symbols, kit), source)
    try:
        template = Path(template_path).read_text()
    except OSError as error:
        raise SchematicError(f"{display(template_path)}: cannot read ({error.strerror})") from None
    bench = render_bench(template, sizing, source)
    outputs = [(schematic_path, text), (bench_path, bench)]
    block_count = None
    if block_path is not None and sizing.full:
        block_text, block_count = render_block(block_sections(sizing, symbols, kit), source)
        outputs.append((block_path, block_text))
    for path, content in outputs:
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(content)
    return count, block_count


def add_arguments(parser):
    parser.add_argument("sizing", help="sizing file (TOML) whose core is written")
    parser.add_argument("--schematic", default=str(ROOT / CORE_SCHEMATIC), help="core schematic to write")
    parser.add_argument("--bench", default=str(ROOT / CORE_BENCH), help="core bench deck to write")
    parser.add_argument("--template", default=str(ROOT / BENCH_TEMPLATE), help="template of the core bench")
    parser.add_argument("--block", default=str(ROOT / BLOCK_SCHEMATIC),
                        help="block schematic to write where the sizing holds the whole block")


def command(args):
    count, block_count = emit(args.sizing, args.schematic, args.bench, args.template, args.block)
    print(f"emit: wrote {display(args.schematic)} ({count} devices) and {display(args.bench)}")
    if block_count is not None:
        print(f"emit: wrote {display(args.block)} ({block_count} instances, the core among them)")
    return 0


# Block emission

BLOCK_SCHEMATIC = "xschem/fukrel_iref.sch"
BLOCK_PORTS = (("VDD", "iopin"), ("VSS", "iopin"), ("TRIM[5:0]", "ipin"), ("OUT0", "opin"), ("OUT1", "opin"),
               ("OUT2", "opin"), ("OUT3", "opin"))
INVERTER_P = ("sky130_fd_pr__pfet_01v8", 1.0, 0.15)
INVERTER_N = ("sky130_fd_pr__nfet_01v8", 0.5, 0.15)
DAC_DUMMIES = 4
MIRROR_DUMMIES = 4
RESISTOR_DUMMIES = 2


def block_sections(sizing, symbols, kit):
    """The device groups of the block around the core instance, each a heading, its rows and its rotation."""
    from fukrel import block, optimise

    if not sizing.full:
        raise SchematicError(f"{sizing.source}: a block schematic needs [dac], [dac_unit], [mirror_unit], [mirror] "
                             "and [mirror_resistor]")
    units, counts = sizing.units, sizing.counts
    elements = {element.name: element for element in block.output_elements(sizing, switched=True,
                                                                             outputs=optimise.OUTPUT_LEGS)}

    def group(name):
        element = elements[name]
        return mos_units(symbols, kit, name, element.unit, element.count, element.nodes)

    def chain(name, stem):
        element = elements[name]
        return resistor_chain(symbols, stem, element.unit, element.count, *element.nodes)

    def wide(name, stem, drawn):
        element = elements[name]
        found = []
        for index, unit in enumerate(drawn):
            found += mos_units(symbols, kit, f"{stem}_{index}", unit, 1, element.nodes)
        return found

    def dummies(stem, unit, rail, count):
        return mos_units(symbols, kit, stem, units[unit], count, (rail, rail, rail, rail))

    # base and its series devices as wide devices that carry the current of the base's units at the design point
    with tempfile.TemporaryDirectory(prefix="fukrel_base_") as folder:
        drawing = block.base_drawing(sizing, kit, folder)
    base = wide("MD", "MD", drawing.base) + wide("MSD", "MSD", drawing.series)
    legs = []
    for bit in range(block.CODE_BITS):
        legs += group(f"MD{bit}") + group(f"MSD{bit}")

    # one inverter a bit, so that a high TRIM bit turns its leg's switches on
    inverters = []
    for bit in range(block.CODE_BITS):
        inverters += [symbols.mos(f"MIP{bit}", INVERTER_P, f"sw{bit}", f"TRIM[{bit}]", "VDD", "VDD"),
                      symbols.mos(f"MIN{bit}", INVERTER_N, f"sw{bit}", f"TRIM[{bit}]", "VSS", "VSS")]

    mirror = group("MNX")
    resistors = chain("RX", "RX")
    for leg in range(optimise.OUTPUT_LEGS):
        suffix = "" if leg == 0 else str(leg)
        mirror += group(f"MNO{suffix}")
        resistors += chain(f"RO{suffix}", f"RO{leg}")
    model = KIT_PREFIX + units["mirror_resistor"].device
    resistor_dummies = [symbols.resistor(name, model, units["mirror_resistor"].l, "VSS", "VSS")
                        for name in unit_names("RDM", RESISTOR_DUMMIES * (1 + optimise.OUTPUT_LEGS))]
    return [
        (f"Trim DAC base of {counts['base']} units, as {len(drawing.base)} devices {drawing.base[0].w:g} um wide "
         f"({drawing.ratio:.4f} times the units' width at tt, 27 C), with its series devices on", rows_of(base), 0),
        ("Trim DAC legs of 1 to 32 units with their series switches", rows_of(legs), 0),
        ("DAC dummies", rows_of(dummies("MDD", "dac_unit", "VDD", DAC_DUMMIES)), 0),
        ("Switch drivers, TRIM[k] high turns leg k on", rows_of(inverters), 0),
        ("Output mirror MNX, MNO0 to MNO3 and dummies",
         rows_of(mirror) + rows_of(dummies("MDM", "mirror_unit", "VSS", MIRROR_DUMMIES)), 0),
        ("Mirror degeneration RX, RO0 to RO3 and dummies", rows_of(resistors) + rows_of(resistor_dummies), 2),
    ]


def render_block(sections, source):
    writer = start_sheet("fukrel_iref", source, BLOCK_PORTS)

    # the core as a subcell
    writer.text("Core", 0, -300, 0.5)
    writer.instance("fukrel_core.sym", 0, -180, 0, 0, "name=xcore")
    for net, (x, y) in (("VDD", (0, -240)), ("VSS", (0, -120)), ("PG", (90, -200)), ("NG", (90, -160))):
        end_x, end_y = (x, y - 20) if net == "VDD" else (x, y + 20) if net == "VSS" else (x + 20, y)
        writer.wire(x, y, end_x, end_y, net)
        writer.label(end_x, end_y, net, net not in ("VDD", "VSS"))
    count = 1 + place_sections(writer, sections, 200)
    return "\n".join(writer.lines) + "\n", count
