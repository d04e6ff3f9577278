#!/usr/bin/env python3
# Extracted core report

import argparse
import json
import math
import re
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
FIGURES = [
    ("copy_current_ua", "Copy current (uA)"),
    ("line_pct_per_v", "Line (%/V)"),
    ("line_hand_pct_per_v", "Line, hand (%/V)"),
    ("vds_margin_mv", "VDS - VDSAT (mV)"),
    ("startup_leak_pct", "Start-up share (%)"),
    ("restart_spread_pct", "Restart spread (%)"),
]
HAND_TERMS = ["mn1_gds_per_id", "drain_shift_per_v", "mn1_id_per_gm", "mn2_id_per_gm", "resistor_drop", "core_gain"]
CORNER_ORDER = ["tt", "ss", "ff", "sf", "fs", "tt_rhigh", "tt_rlow"]
FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)_temp_(?P<temp>-?\d+)(?:_vdd_(?P<vdd>[\d.]+))?(?:_sample_(?P<sample>\d+))?$")
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class ReportError(Exception):
    pass


def parse_folder(name):
    match = FOLDER.match(name)
    if not match:
        raise ReportError(f"run folder {name!r} is not CORNER_temp_T[_vdd_V][_sample_N]")
    vdd = float(match["vdd"]) if match["vdd"] else 1.2
    sample = int(match["sample"]) if match["sample"] else None
    return match["corner"], int(match["temp"]), vdd, sample


def parse_log(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = VALUE.match(line.strip())
        if match and match[1] in dict(FIGURES) | dict.fromkeys(HAND_TERMS):
            try:
                values[match[1]] = float(match[2])
            except ValueError as error:
                raise ReportError(f"{path}: {match[1]} is not a number: {match[2]!r}") from error
    missing = [name for name in [name for name, _ in FIGURES] + HAND_TERMS if name not in values]
    if missing:
        raise ReportError(f"{path}: missing {', '.join(missing)}")
    return values


def collect(runs_folder):
    rows = []
    for log in sorted(Path(runs_folder).glob("*/run.log")):
        corner, temp, vdd, sample = parse_folder(log.parent.name)
        rows.append((corner, temp, vdd, sample, parse_log(log)))
    if not rows:
        raise ReportError(f"no run.log under {runs_folder}")
    return rows


def order(row):
    corner, temp, vdd, sample, _ = row
    rank = CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER)
    return rank, corner, temp, vdd, sample or 0


def format_value(value):
    return f"{value:.3g}" if abs(value) >= 1e-3 or value == 0 else f"{value:.2e}"


def hand_calculation(values):
    gain_ln = 1 / math.log(4)
    by_ln = values["mn1_gds_per_id"] * values["drain_shift_per_v"] * gain_ln * 100
    return [
        "",
        "## Line sensitivity by hand at tt, 27 C and 1.2 V",
        "",
        "With the drains equalised, the core current moves with the supply only through the small shift of xd "
        "against NG. MA's drain is PG, which follows VDD, and MP3's source-drain voltage is fixed while MP1's "
        "follows VDD, so xd falls against NG by (gds/gm of MA) + (ID/gm of MA)(gds/ID of MP2) per volt. "
        "MN1 then loses gds/ID times that shift, and the beta multiplier turns a relative error of MN1 into a "
        "relative change of its current with the gain a/(b + IR - a), where a and b are ID/gm of MN1 and MN2. "
        "In weak inversion that gain tends to 1/ln K.",
        "",
        "| Term | Value |",
        "|---|---|",
        f"| gds/ID of MN1 | {values['mn1_gds_per_id']:.4g} /V |",
        f"| shift of xd against NG | {values['drain_shift_per_v']:.4g} V/V |",
        f"| ID/gm of MN1 (a) | {values['mn1_id_per_gm'] * 1000:.4g} mV |",
        f"| ID/gm of an MN2 unit (b) | {values['mn2_id_per_gm'] * 1000:.4g} mV |",
        f"| IR across R | {values['resistor_drop'] * 1000:.4g} mV |",
        f"| core gain a/(b + IR - a) | {values['core_gain']:.3g} (1/ln K = {gain_ln:.3g}) |",
        f"| line by hand, core gain | {values['line_hand_pct_per_v']:.3g} %/V |",
        f"| line by hand, 1/ln K | {by_ln:.3g} %/V |",
        f"| line swept by the testbench | {values['line_pct_per_v']:.3g} %/V |",
    ]


def render(rows, verdict, stamp, commit):
    corners = sorted((row for row in rows if row[3] is None), key=order)
    samples = [row for row in rows if row[3] is not None]
    lines = [
        "# Extracted fukrel_core report",
        "",
        f"These figures come from the sign-off run of commit {commit} on {stamp}, "
        f"whose verdict was {verdict}. The testbench `benches/core_op.sp` ran on the netlist that Magic extracted "
        "from the layout, with capacitances. The report is written by `scripts/core_report.py` from that run's logs.",
        "",
        "## Corners",
        "",
        "| Corner | Temp (C) | VDD (V) | " + " | ".join(title for _, title in FIGURES) + " |",
        "|---|---|---|" + "---|" * len(FIGURES),
    ]
    for corner, temp, vdd, _, values in corners:
        cells = " | ".join(format_value(values[name]) for name, _ in FIGURES)
        lines.append(f"| {corner} | {temp} | {vdd:g} | {cells} |")
    nominal = [row for row in corners if row[:3] == ("tt", 27, 1.2)]
    if nominal:
        lines += hand_calculation(nominal[0][4])
    if samples:
        lines += [
            "",
            f"## Mismatch, {len(samples)} samples at tt and 27 C",
            "",
            "| Figure | Least | Mean | Greatest |",
            "|---|---|---|---|",
        ]
        for name, title in FIGURES:
            series = [row[4][name] for row in samples]
            mean = sum(series) / len(series)
            lines.append(f"| {title} | {format_value(min(series))} | {format_value(mean)} | {format_value(max(series))} |")
    return "\n".join(lines) + "\n"


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=REPOSITORY, capture_output=True, text=True,
                          check=True).stdout.strip()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=REPOSITORY / "build" / "signoff" / "fukrel_iref")
    parser.add_argument("--output", default=REPOSITORY / "doc" / "core_report.md")
    arguments = parser.parse_args()

    # read the run's verdict and the figures of every core_op run
    run = Path(arguments.run)
    report = json.loads((run / "report.json").read_text())
    runs_folder = next(run.rglob("core_op"), None)
    if runs_folder is None:
        raise ReportError(f"no core_op runs under {run}")
    rows = collect(runs_folder)
    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    written = datetime.fromtimestamp((run / "report.json").stat().st_mtime, timezone.utc)
    stamp = written.strftime("%Y-%m-%d %H:%M UTC")
    verdict = report.get("verdict")
    if verdict is None:
        raise ReportError(f"{run / 'report.json'} holds no verdict")

    # write the report
    Path(arguments.output).write_text(render(rows, verdict, stamp, commit))
    print(f"wrote {arguments.output} from {len(rows)} runs")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        sys.exit(f"core_report: {error}")
