# xschem schematics

import os
import re
from pathlib import Path

from fukrel import FukrelError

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
