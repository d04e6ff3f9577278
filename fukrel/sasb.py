# sa/sb response of the lvt models

import csv
import math
from pathlib import Path

from fukrel import FukrelError, geometry, provenance, spice

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")
LENGTHS = (0.5, 1.0, 4.0)
WIDTHS = (1.0, 5.0)
DISTANCES = (0.0, 0.29, 0.54, 0.79, 1.29, 2.29)
TEMPERATURES = (-40.0, 27.0, 85.0)
VGS = 0.6
VDS = 1.2
CORNER = "tt"

# The first look at the models, for nfet_01v8_lvt at L = 0.5 um and W = 1 um,
# 27 C, VGS = 0.6 V and VDS = 1.2 V: drain current in A against sa = sb in um.
FIRST_LOOK = {0.0: 2.50e-6, 0.29: 1.86e-6, 0.79: 2.22e-6}
FIRST_LOOK_TOLERANCE = 0.01
FIRST_LOOK_VTH = {0.0: 0.531, 0.29: 0.550}
FIRST_LOOK_VTH_TOLERANCE = 0.002
COLUMNS = ("device", "l", "w", "temp", "sa", "id", "vth", "id_ratio", "vth_shift_mv")


class SasbError(FukrelError):
    """An sa/sb record that cannot be made."""


def points(kit):
    """Every (device, L, W, sa) of the record, with its instance parameters."""
    found = []
    for device in DEVICES:
        for length in LENGTHS:
            for width in WIDTHS:
                candidate = geometry.Candidate(device, length, width, 1)
                base = geometry.instances(candidate, kit)
                if len(base) != 1:
                    raise SasbError(f"{candidate.name}: one instance expected, {len(base)} given")
                for distance in DISTANCES:
                    params = dict(base[0], sa=distance, sb=distance, sd=0.0)
                    found.append((device, length, width, distance, params))
    return found


def deck(kit, found):
    lines = [f"* sa and sb response, {CORNER}", spice.lib_line(kit, CORNER), "",
             f"Vgn gn 0 {VGS:g}", f"Vgp gp 0 {-VGS:g}", f"Vdn dn 0 {VDS:g}", f"Vdp dp 0 {-VDS:g}", ""]
    paths = []
    for index, (device, length, width, distance, params) in enumerate(found, 1):
        facts = kit.device(device)
        gate, drain = ("gn", "dn") if facts.polarity == "n" else ("gp", "dp")
        lines.append(spice.instance(f"p{index}", (drain, gate, "0", "0"), facts.model, params))
        paths.append(f"m.xp{index}.m{facts.model}")
    control = [".control", "set noaskquit"]
    for t, temp in enumerate(TEMPERATURES):
        control += [f"echo {spice.STEP_MARKER} operating point at {temp:g} C", f"option temp={temp:g}", "op"]
        for index, path in enumerate(paths, 1):
            control.append(f"echo FUKREL point {index} {t} $&@{path}[id] $&@{path}[vth]")
        control.append("destroy all")
    control += [f"echo {spice.END_MARKER}", "quit", ".endc", ".end", ""]
    return "\n".join(lines + [""] + control)


def parse(run, text, found):
    """Return records of every point at every temperature, with the sa = sb = 0 reference."""
    values = {}
    for key, fields, line in spice.results(run, text):
        if key != "point" or len(fields) != 4:
            raise spice.SpiceError(f"{run.log}: line {line}: garbled result")
        try:
            index, t = int(fields[0]), int(fields[1])
        except ValueError:
            raise spice.SpiceError(f"{run.log}: line {line}: garbled result indices") from None
        if not (1 <= index <= len(found) and 0 <= t < len(TEMPERATURES)):
            raise spice.SpiceError(f"{run.log}: line {line}: result for an unknown point")
        values[index, t] = (abs(spice.number(run, line, fields[2])), abs(spice.number(run, line, fields[3])))

    records = []
    for t, temp in enumerate(TEMPERATURES):
        references = {}
        for index, (device, length, width, distance, _) in enumerate(found, 1):
            if (index, t) not in values:
                raise SasbError(f"{run.log}: no result for {device} L={length:g} W={width:g} sa={distance:g} at {temp:g} C")
            current, threshold = values[index, t]
            if current <= 0:
                raise SasbError(f"{run.log}: {device} L={length:g} W={width:g} sa={distance:g} carries no current")
            if distance == 0.0:
                references[device, length, width] = (current, threshold)
        for index, (device, length, width, distance, _) in enumerate(found, 1):
            current, threshold = values[index, t]
            reference = references.get((device, length, width))
            if reference is None:
                raise SasbError(f"{device} L={length:g} W={width:g}: no sa = sb = 0 reference row")
            records.append({"device": device, "l": length, "w": width, "temp": temp, "sa": distance,
                            "id": current, "vth": threshold, "id_ratio": current / reference[0],
                            "vth_shift_mv": (threshold - reference[1]) * 1e3})
    return records


def first_look(records):
    """Compare the record with the first look at the models and return the rows of that check."""
    rows = []
    expectations = [("ID (uA)", "id", distance, value, 1e6, FIRST_LOOK_TOLERANCE * value)
                    for distance, value in FIRST_LOOK.items()]
    expectations += [("VTH (V)", "vth", distance, value, 1.0, FIRST_LOOK_VTH_TOLERANCE)
                     for distance, value in FIRST_LOOK_VTH.items()]
    for label, key, distance, expected, scale, tolerance in expectations:
        match = [record for record in records
                 if record["device"] == "nfet_01v8_lvt" and record["l"] == 0.5 and record["w"] == 1.0
                 and record["temp"] == 27.0 and record["sa"] == distance]
        if len(match) != 1:
            raise SasbError(f"the record has no single row for the first look at sa = {distance:g} um")
        found = match[0][key]
        rows.append((label, distance, expected * scale, found * scale, abs(found - expected) <= tolerance))
    return rows


def ratio(records, device, length, width, temp, distance, key="id_ratio"):
    match = [record[key] for record in records
             if (record["device"], record["l"], record["w"], record["temp"], record["sa"])
             == (device, length, width, temp, distance)]
    if len(match) != 1:
        raise SasbError(f"the record has no single row for {device} L={length:g} W={width:g} at {temp:g} C, sa={distance:g}")
    return match[0]


def table(records, title, note, reference_header, temp, reference_format, reference_key, key, cell_format):
    """Return a Markdown table of one figure against sa = sb for every device, L and W."""
    lines = ["", f"## {title}", "", note, "",
             f"| Device | L (um) | W (um) | {reference_header} | " + " | ".join(f"{distance:g}" for distance in DISTANCES[1:]) + " |",
             "|---|---|---|---|" + "---|" * (len(DISTANCES) - 1)]
    for device in DEVICES:
        for length in LENGTHS:
            for width in WIDTHS:
                reference = ratio(records, device, length, width, temp, 0.0, reference_key)
                cells = [cell_format.format(ratio(records, device, length, width, temp, distance, key))
                         for distance in DISTANCES[1:]]
                lines.append(f"| {device} | {length:g} | {width:g} | {reference_format(reference)} | " + " | ".join(cells) + " |")
    return lines


def write_csv(path, records):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for record in records:
            writer.writerow([f"{record[column]:.5g}" if isinstance(record[column], float) else record[column]
                             for column in COLUMNS])


def write_markdown(path, records, checks, csv_name):
    lines = [
        "# sa/sb response of the lvt models", "",
        provenance.stamp("fukrel sasb"), "",
        "The sky130_fd_pr models of nfet_01v8_lvt and pfet_01v8_lvt carry the BSIM4 stress model, which moves "
        "the drain current and threshold with sa and sb, the distances from the gate edge to the two ends of the "
        f"diffusion. The record below was simulated at {CORNER} with single-finger devices at VGS = {VGS:g} V and "
        f"VDS = {VDS:g} V (magnitudes for the PMOS), with sa = sb and sd = 0. The row at sa = sb = 0 switches the "
        "stress model off and is the reference of every ratio. Magic's generator draws sa = sb = 0.29 um, and the "
        "larger values are that plus an extension of the diffusion.", "",
        f"`{csv_name}` holds every row, with the threshold shift in mV.", "",
        "## First look", "",
        "The record repeats the first look at the models (nfet_01v8_lvt, L = 0.5 um, W = 1 um, 27 C) within "
        f"{FIRST_LOOK_TOLERANCE * 100:g} % in current and {FIRST_LOOK_VTH_TOLERANCE * 1e3:g} mV in threshold.", "",
        "| Figure | sa = sb (um) | First look | Record | Within |",
        "|---|---|---|---|---|",
    ]
    for label, distance, expected, found, within in checks:
        lines.append(f"| {label} | {distance:g} | {expected:.3f} | {found:.3f} | {'yes' if within else 'no'} |")

    # what the extracted netlists miss
    lines += ["", "## Extracted against schematic netlists", "",
              "Netlists that Magic extracts carry no sa or sb, so they simulate the row at sa = sb = 0, as does the "
              "schematic netlist of fukrel_core, whose symbols keep sa = sb = 0. The drawn devices have 0.29 um, "
              "which the tool's own instances carry. At 27 C the ratio of the drawn to the extracted current is "
              + ", ".join(f"{ratio(records, device, length, 5.0, 27.0, 0.29):.3f} for {device} at L = {length:g} um"
                          for device in DEVICES for length in (LENGTHS[0], LENGTHS[-1]))
              + " (W = 5 um). The response shrinks as L grows and has opposite signs in the two devices, "
              "so a mirror of equal units of one polarity keeps its ratio, but a ratio across the two polarities moves."]

    # drain current ratio tables, one per temperature, then the threshold shift at 27 C
    for temp in TEMPERATURES:
        lines += table(records, f"Drain current against sa = sb at {temp:g} C",
                       "Each cell is the drain current over that of the same device at sa = sb = 0.",
                       "ID at 0 (uA)", temp, lambda value: f"{value * 1e6:.3f}", "id", "id_ratio", "{:.3f}")
    lines += table(records, "Threshold shift against sa = sb at 27 C",
                   "Each cell is the threshold magnitude in mV above that of the same device at sa = sb = 0.",
                   "VTH at 0 (V)", 27.0, lambda value: f"{value:.3f}", "vth", "vth_shift_mv", "{:+.1f}")
    Path(path).write_text("\n".join(lines) + "\n")


def add_arguments(parser):
    parser.add_argument("--out", default="doc/sa_sb_response.md", help="record as a document")
    parser.add_argument("--csv", default="doc/sa_sb_response.csv", help="record as a table")
    parser.add_argument("--work", default=str(ROOT / "build" / "sasb"), help="run folder")


def command(args):
    from fukrel import kit as kit_module

    kit = kit_module.load("sky130A")
    found = points(kit)
    print(f"sasb: {len(found)} devices at {len(TEMPERATURES)} temperatures in one ngspice process")
    run = spice.Run("sasb", deck(kit, found), Path(args.work))
    text = spice.execute(run)
    records = parse(run, text, found)
    checks = first_look(records)
    for label, distance, expected, found_value, within in checks:
        print(f"sasb: first look {label} at sa = {distance:g} um: {expected:.3f}, record {found_value:.3f}"
              f"{'' if within else ', outside the tolerance'}")
    write_csv(args.csv, records)
    write_markdown(args.out, records, checks, Path(args.csv).name)
    print(f"sasb: wrote {args.out} and {args.csv}")
    return 0
