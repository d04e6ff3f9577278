#!/usr/bin/env python3
# Core schematic generator

import argparse
import re
import sys
import tomllib
from pathlib import Path

from fukrel.schematic import (DEVICE_PITCH, ROW_PITCH, SECTION_GAP, Kit, SchematicError, Writer, header,
                              number)

REPOSITORY = Path(__file__).resolve().parent.parent
DEFAULT_SIZING = REPOSITORY / "sizing" / "fukrel_core.toml"
DEFAULT_OUTPUT = REPOSITORY / "xschem" / "fukrel_core.sch"

PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("PG", "opin"), ("NG", "opin")]

SizingError = SchematicError


def display(path):
    try:
        return str(Path(path).resolve().relative_to(REPOSITORY))
    except ValueError:
        return str(path)


class Sizing:
    def __init__(self, path):
        self.name = display(path)
        try:
            with open(path, "rb") as handle:
                self.data = tomllib.load(handle)
        except OSError as error:
            raise SizingError(f"{self.name}: cannot read ({error.strerror})") from None
        except tomllib.TOMLDecodeError as error:
            raise SizingError(f"{self.name}: {error}") from None

    def value(self, section, key, kind):
        table = self.data.get(section)
        if not isinstance(table, dict):
            raise SizingError(f"{self.name}: missing table [{section}]")
        if key not in table:
            raise SizingError(f"{self.name}: missing key '{key}' in [{section}]")
        value = table[key]
        if kind is float and type(value) is int:
            value = float(value)
        if type(value) is not kind:
            raise SizingError(
                f"{self.name}: [{section}] {key} must be a {kind.__name__}, not {value!r}")
        if kind is float and value <= 0:
            raise SizingError(f"{self.name}: [{section}] {key} must be positive, not {value}")
        return value

    def count(self, section, key, minimum=1):
        value = self.value(section, key, int)
        if value < minimum:
            raise SizingError(
                f"{self.name}: [{section}] {key} must be at least {minimum}, not {value}")
        return value

    def device(self, section):
        return (self.value(section, "model", str),
                self.value(section, "w", float),
                self.value(section, "l", float))


def unit_names(stem, count):
    if count == 1:
        return [stem]
    return [f"{stem}_{index}" for index in range(count)]


def build_sections(sizing, kit):
    # read the unit devices and counts
    nmos = sizing.device("nmos_unit")
    pmos = sizing.device("pmos_unit")
    series = sizing.device("series_unit")
    counts = {key: sizing.count("units", key) for key in ("mn1", "mn2", "ma", "mp1", "mp2", "mp3")}

    # refuse an MA unit of its own, which this schematic cannot draw yet
    if "ma_unit" in sizing.data and sizing.device("ma_unit") != nmos:
        raise SizingError(f"{sizing.name}: [ma_unit] differs from [nmos_unit], and MA is drawn from the pair's unit")
    for key in ("nmos_dummies", "pmos_dummies", "series_dummies"):
        counts[key] = sizing.count("units", key, minimum=0)

    def units(stem, device, count, drain, gate, source, bulk):
        return [kit.mos(name, device, drain, gate, source, bulk)
                for name in unit_names(stem, counts[count])]

    # build the PMOS mirror and its series devices
    pmos_rows = [
        units("MP1", pmos, "mp1", "ps1", "PG", "VDD", "VDD")
        + units("MP2", pmos, "mp2", "ps2", "PG", "VDD", "VDD")
        + units("MP3", pmos, "mp3", "PG", "PG", "VDD", "VDD"),
        units("MDP", pmos, "pmos_dummies", "VDD", "VDD", "VDD", "VDD"),
    ]
    series_rows = [
        units("MS1", series, "mp1", "xd", "VSS", "ps1", "VDD")
        + units("MS2", series, "mp2", "NG", "VSS", "ps2", "VDD")
        + units("MDS", series, "series_dummies", "VDD", "VDD", "VDD", "VDD"),
    ]

    # build the NMOS core and amplifier
    nmos_rows = [
        units("MN1", nmos, "mn1", "xd", "NG", "VSS", "VSS")
        + units("MN2", nmos, "mn2", "NG", "NG", "ns", "VSS"),
        units("MA", nmos, "ma", "PG", "xd", "VSS", "VSS")
        + units("MDN", nmos, "nmos_dummies", "VSS", "VSS", "VSS", "VSS"),
    ]

    # check the resistor against its fixed-width model
    # The chain has a single named midpoint (rm), so exactly two segments are drawn.
    model, width, length = sizing.device("resistor")
    segments = sizing.count("resistor", "segments")
    dummies = sizing.count("resistor", "dummies", minimum=0)
    if segments != 2:
        raise SizingError(f"{sizing.name}: [resistor] segments must be 2 (nets ns, rm), not {segments}")
    fixed = re.search(r"_(\d+)p(\d+)$", model)
    if fixed is None or float(f"{fixed.group(1)}.{fixed.group(2)}") != width:
        raise SizingError(
            f"{sizing.name}: [resistor] w = {number(width)} does not match the fixed width of {model}")
    resistor_rows = [
        [kit.resistor("R1", model, length, "ns", "rm"), kit.resistor("R2", model, length, "rm", "VSS")]
        + [kit.resistor(name, model, length, "VSS", "VSS") for name in unit_names("RD", dummies)],
    ]

    # build the compensation capacitors on xd
    compensation = sizing.device("compensation")
    compensation_rows = [[
        kit.mos(name, compensation, "VSS", "xd", "VSS", "VSS")
        for name in unit_names("MC", sizing.count("compensation", "devices"))
    ]]

    # build the start-up device, pull-up stack and cut-off
    pullups = sizing.count("startup_pullup", "devices")
    if pullups != 2:
        raise SizingError(
            f"{sizing.name}: [startup_pullup] devices must be 2 (nets su, pu), not {pullups}")
    pullup = sizing.device("startup_pullup")
    startup_rows = [[
        kit.mos("MSU", sizing.device("startup"), "VDD", "su", "xd", "VSS"),
        kit.mos("MPU1", pullup, "su", "VSS", "pu", "VDD"),
        kit.mos("MPU2", pullup, "pu", "VSS", "VDD", "VDD"),
        kit.mos("MNC", sizing.device("startup_cutoff"), "su", "NG", "VSS", "VSS",
                sizing.count("startup_cutoff", "nf")),
    ]]

    return [
        ("PMOS mirror MP1, MP2, diode MP3 and dummies", pmos_rows, 0),
        ("Series devices, gates on VSS", series_rows, 0),
        ("NMOS core MN1, MN2, amplifier MA and dummies", nmos_rows, 0),
        ("Degeneration resistor R1, R2 in the source of MN2, and dummies", resistor_rows, 2),
        ("Compensation capacitors on xd", compensation_rows, 0),
        ("Start-up device MSU, pull-up MPU1, MPU2 and cut-off MNC", startup_rows, 0),
    ]


def render(sizing, sections):
    writer = Writer()
    source = f"scripts/emit_core_schematic.py from {sizing.name}"
    header(writer, source)
    writer.text(f"fukrel_core, generated by {source}", -400, -360, 0.6)

    # place the ports in symbol order
    writer.text("Ports", -400, -260, 0.5)
    for index, (net, kind) in enumerate(PORTS):
        writer.instance(f"{kind}.sym", -360, -200 + 40 * index, 0, 0,
                        f"name=p{index + 1} lab={net} sim_pinnumber={index + 1}")

    # place the device groups top to bottom
    count = 0
    top = -200
    for heading, rows, rotation in sections:
        writer.text(heading, 0, top - 100, 0.5)
        for row_index, row in enumerate(rows):
            for column, device in enumerate(row):
                writer.device(device, DEVICE_PITCH * column, top + ROW_PITCH * row_index, rotation)
                count += 1
        top += ROW_PITCH * len(rows) + SECTION_GAP
    return "\n".join(writer.lines) + "\n", count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the fukrel_core xschem schematic.")
    parser.add_argument("--sizing", type=Path, default=DEFAULT_SIZING)
    parser.add_argument("--output", type=Path, default=DEFAULT_OUTPUT)
    arguments = parser.parse_args(argv)

    # read the sizing and the kit symbols
    try:
        sizing = Sizing(arguments.sizing)
        sections = build_sections(sizing, Kit())
    except SizingError as error:
        print(f"emit_core_schematic: error: {error}", file=sys.stderr)
        return 1

    # write the schematic
    text, count = render(sizing, sections)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"emit_core_schematic: wrote {display(arguments.output)} ({count} devices)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
