#!/usr/bin/env python3
# Block model predictions of the planted faults

import argparse
import math
import re
import sys
from pathlib import Path

from fukrel import FukrelError, block, provenance, reference

ROOT = Path(__file__).resolve().parent.parent
TARGET = 10e-6
MSB = 32
TRIM_LIMIT = 1.5
NOISE_LIMIT = 1e-12
NOISE_POINTS = (("sf", -40.0, "card"), ("tt", 27.0, "simulated"), ("tt_rhigh", 27.0, "simulated"))


def faulted_code(code, lost=MSB // 2):
    """The clean code whose DAC units a code holds when the MSB leg's units carry half their current."""
    return code - lost if code >= MSB else code


def best_code(currents, mapping=lambda code: code):
    """The code whose OUT0 is nearest the target, with its OUT0, taking each code's units through mapping."""
    found = {code: currents[mapping(code)] for code in currents if mapping(code) in currents}
    if not found:
        raise FukrelError("no code of the DAC can be evaluated")
    code = min(found, key=lambda item: (abs(found[item] - TARGET), item))
    return code, found[code]


def quarter_mirror(text):
    """The sizing text with the mirror unit at half its W and half its L, a quarter of its area."""
    match = re.search(r"(\[mirror_unit\]\nmodel = \"[^\"]+\"\nw = )([0-9.]+)\nl = ([0-9.]+)", text)
    if match is None:
        raise FukrelError("the sizing has no [mirror_unit] of model, w and l in that order")
    width, length = float(match.group(2)) / 2, float(match.group(3)) / 2
    return text[:match.start()] + f"{match.group(1)}{width:g}\nl = {length:g}" + text[match.end():]


def msb_lines(path, corners, jobs):
    sizing, _, tables, values, card = reference.context(path, corners, jobs, say=lambda line: None)
    lines = ["| Corner | Clean code | Clean error (%) | Faulted code | Faulted error (%) | Fails the row |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        currents = {}
        for code in range(2 ** block.CODE_BITS):
            try:
                currents[code] = reference.evaluate(sizing, tables, values, card, corner, 27.0, 1.2, "simulated",
                                                    code).out_current
            except reference.ModelError:
                continue
        clean, clean_current = best_code(currents)
        fault, fault_current = best_code(currents, faulted_code)
        error = (fault_current / TARGET - 1) * 100
        lines.append(f"| {corner.name} | {clean} | {(clean_current / TARGET - 1) * 100:+.2f} | {fault} | {error:+.2f} | "
                     f"{'yes' if abs(error) > TRIM_LIMIT else 'no'} |")
    return lines


def mirror_lines(path, corners, jobs, work):
    quarter = work / "mirror_quarter.toml"
    text = path.read_text()
    quarter.write_text(quarter_mirror(text[text.index("[core]"):]))
    lines = ["| Point | Clean (1/Hz) | Faulted (1/Hz) | Change (dB) |", "|---|---|---|---|"]
    results = {}
    for sizing_path in (path, quarter):
        sizing, _, tables, values, card = reference.context(sizing_path, corners, jobs, say=lambda line: None)
        for name, temp, mode in NOISE_POINTS:
            result = reference.evaluate(sizing, tables, values, card, reference.corner_by_name(name), temp, 1.2, mode,
                                        sizing.counts["code"])
            results.setdefault((name, temp, mode), []).append(result.rel_noise[0])
    for (name, temp, mode), (clean, faulted) in results.items():
        lines.append(f"| {name}, {temp:g} C, {mode} resistance | {clean:.3g} | {faulted:.3g} | "
                     f"{10 * math.log10(faulted / clean):+.2f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Predict the planted faults of the block with the block model")
    parser.add_argument("--sizing", default="sizing/fukrel_iref.toml")
    parser.add_argument("--out", required=True, help="markdown section to write")
    parser.add_argument("--work", default=str(ROOT / "build" / "fault_predictions"))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    corners = reference.spec_corners()
    try:
        print("fault_predictions: MSB leg at half width")
        msb = msb_lines(Path(args.sizing), corners, args.jobs)
        print("fault_predictions: output mirror at a quarter of its area")
        mirror = mirror_lines(Path(args.sizing), corners, args.jobs, work)
    except FukrelError as error:
        print(f"fault_predictions: {error}", file=sys.stderr)
        return 1
    command = "python scripts/fault_predictions.py " + " ".join(sys.argv[1:] if argv is None else argv)
    lines = ["## Faults in the block model", "", provenance.stamp(command), "",
             "The MSB leg at half width leaves the codes from 32 up with 16 units fewer, so the model's OUT0 at code c "
             "is taken at code c - 16 from 32 up, and the best code is the one nearest 10 uA. The row that the fault "
             f"must fail is the post-trim error of at most {TRIM_LIMIT:g} %, at 27 C and 1.2 V.", "", *msb, "",
             "The output mirror at a quarter of its area halves the W and the L of the mirror unit, so MNX and every "
             "MNO keep their W/L and bias. The noise is the block model's at the sizing's design code.", "", *mirror,
             ""]
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"fault_predictions: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
