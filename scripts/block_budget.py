#!/usr/bin/env python3
# Block budget against second simulations

import argparse
import csv
import glob
import json
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

from fukrel import block, budget, kit as kit_module, provenance, reference

ROOT = Path(__file__).resolve().parent.parent
SIM = ROOT / "build" / "signoff" / "fukrel_iref.sim.core_op" / "spec" / "core_op"
REPORT = ROOT / "build" / "signoff" / "fukrel_iref" / "report.json"
STUDY = ROOT / "study" / "results" / "replica_degenerated_diode_devices.csv"
CORE_REPORT = ROOT / "doc" / "core_report.md"
SAMPLES = 40
FIRST_SEED = 1


def read_number(pattern, text, where):
    found = re.search(pattern, text, re.M)
    if not found:
        raise SystemExit(f"block_budget: {where} has no line matching {pattern}")
    return float(found[1])


def copy_sigma_runs(samples):
    """Sigma over mean of the copy current in the sign-off Monte Carlo of the extracted core."""
    values = []
    for path in glob.glob(str(SIM / "tt_temp_27_sample_*" / "run.log")):
        values.append(read_number(r"^copy_current_ua = (\S+)", Path(path).read_text(), path))
    if len(values) != samples:
        raise SystemExit(f"block_budget: {len(values)} of {samples} Monte Carlo runs of core_op found in {SIM}")
    return statistics.stdev(values) / statistics.mean(values) * 100, len(values)


def chain_monte_carlo(sizing, kit, samples, jobs):
    """Leg ratio, OUT0 and the step from code 31 to 32 over samples of the chain in the mismatch corner."""
    found = block.run_mismatch(sizing, kit, range(FIRST_SEED, FIRST_SEED + samples), ROOT / "build" / "block_budget", jobs)
    ratios = [sample[32][1] / sample[32][0] for sample in found]
    outputs = [sample[32][0] for sample in found]
    steps = [(sample[32][0] / sample[31][0] - 1) * 100 for sample in found]
    return (statistics.stdev(ratios) / statistics.mean(ratios) * 100,
            statistics.stdev(outputs) / statistics.mean(outputs) * 100,
            statistics.mean(steps), statistics.stdev(steps))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/block_budget.md")
    parser.add_argument("--core", default="sizing/fukrel_iref.toml")
    parser.add_argument("--bound", default="sizing/fukrel_iref.toml")
    parser.add_argument("--out", default="doc/block_budget.md")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--reuse", action="store_true", help="read the existing 300-sample core_op run")
    args = parser.parse_args(argv)

    # second simulation of the core's copy current
    if not args.reuse:
        print("block_budget: signoff sim core_op, 300 samples at tt")
        subprocess.run(["signoff", "sim", "signoff/fukrel_iref.toml", "core_op", "--corner", "tt", "--samples", "300"],
                       cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    copy_runs, copy_count = copy_sigma_runs(300)

    kit = kit_module.load("sky130A")
    corners = reference.spec_corners()
    core = block.load(args.core)
    bound = block.load(args.bound)
    tables = reference.build_tables(reference.mos_units(core) + reference.mos_units(bound),
                                    sorted({corner.process for corner in corners}), kit, say=lambda line: None)
    values = reference.resistances([core.units["resistor"], bound.units["resistor"], bound.units["mirror_resistor"]],
                                   corners, kit)
    card = reference.resistor_card(kit)
    tt, sf = reference.corner_by_name("tt"), reference.corner_by_name("sf")

    # model figures of the core at tt, 27 C and 1.2 V
    circuit = reference.biased(core, tables, values, card, tt, 27.0)
    copy_model = budget.output_sigma(circuit, kit, core) * 100
    line_model = budget.line(circuit)
    found = reference.gains(circuit.devices, 0.0)
    mn1 = [device for device in circuit.devices if device.name == "MN1"][0]
    gain_model = abs(found["MN1"]) * mn1.current * mn1.count / circuit.out_current
    report = CORE_REPORT.read_text()
    line_bench = read_number(r"^\| tt \| 27 \| 1\.2 \| \S+ \| (\S+) \|", report, CORE_REPORT)
    gain_hand = read_number(r"^\| core gain a/\(b \+ IR - a\) \| (\S+) ", report, CORE_REPORT)
    area_model = budget.area(core, kit)
    area_layout = json.loads(REPORT.read_text())["figures"]["fukrel_core.area_um2"]

    # headroom at sf, -40 C and 1.1 V against the core study
    low = reference.biased(core, tables, values, card, sf, -40.0, 1.1)
    margins = reference.headroom_margins(core, tables, sf, -40.0, 1.1, low.voltages, low.currents)
    study = {row["device"]: float(row["vds_minus_vdsat_mv"]) for row in csv.DictReader(STUDY.open())
             if (row["corner"], row["temperature"], row["supply"]) == ("sf", "-40", "1.1")}

    # leg ratio and carry step of the noise-bound sizing
    print(f"block_budget: {SAMPLES} samples of the chain of {args.bound}")
    leg_runs, out_runs, step_mean, step_sigma = chain_monte_carlo(bound, kit, SAMPLES, args.jobs)
    bound_circuit = reference.biased(bound, tables, values, card, tt, 27.0)
    leg_model = math.sqrt(2) * budget.output_sigma(bound_circuit, kit, bound, {"MNO0", "RO"}) * 100
    out_model = budget.output_sigma(bound_circuit, kit, bound) * 100
    unit = bound_circuit.units["MD"]
    step_model = 100 / (bound.counts["base"] + 31)
    step_sigma_model = unit["sigma_id"] * math.sqrt(63) / (bound.counts["base"] + 31) * 100

    # budget of the noise-bound sizing
    figures = budget.budget(bound, kit, tables, values, card, corners)

    stamp = provenance.stamp("python scripts/block_budget.py")
    lines = [
        "# Block budget of fukrel_iref", "",
        stamp, "",
        "`fukrel budget SIZING` computes, from the same device tables and small-signal circuit as the noise model, "
        "the mismatch of OUT0 and of the legs, the line sensitivity, the headroom, the trim codes, the carry step, "
        "the quiescent current and an area estimate, each at its worst corner and temperature. Mismatch is the sum "
        "of every device's and resistor's current sigma, from the kit's coefficients, through its gain to OUT0. The "
        "line sensitivity is the change of OUT0 for 1 V more supply in the small-signal circuit. The headroom counts "
        "the drop of the series devices, whose body bias is taken in through gmbs/gm, and holds every device but "
        "the series switches, as the core study does.", "",
        "## Against second simulations", "",
        "| Figure | Model | Second simulation | Source of the second figure |",
        "|---|---|---|---|",
        f"| copy current sigma, fukrel_core, tt, 27 C | {copy_model:.2f} % | {copy_runs:.2f} % | "
        f"`signoff sim signoff/fukrel_iref.toml core_op --samples 300`, {copy_count} samples on the extracted core |",
        f"| line sensitivity, fukrel_core, tt, 27 C, 1.2 V | {line_model:+.3f} %/V | {line_bench:+.3f} %/V | the core "
        "report's swept figure on the extracted core |",
        f"| core gain from MN1 to the copy | {gain_model:.2f} | {gain_hand:.2f} | the core report's hand "
        "figure a/(b + IR - a) |",
        f"| area of fukrel_core | {area_model:.0f} um2 | {area_layout:.0f} um2 | the laid-out cell, `fukrel_core.area_um2` "
        "of the last sign-off run |",
        f"| leg ratio sigma, {Path(args.bound).name}, tt, 27 C | {leg_model:.3f} % | {leg_runs:.3f} % | {SAMPLES} "
        "samples of the chain with two legs in the mismatch corner, seeds 1 to 40 |",
        f"| OUT0 sigma, {Path(args.bound).name}, tt, 27 C | {out_model:.3f} % | {out_runs:.3f} % | the same samples |",
        f"| step from code 31 to 32 | {step_model:.3f} % | {step_mean:.3f} % | mean of the same samples |",
        f"| sigma of that step | {step_sigma_model:.3f} % | {step_sigma:.3f} % | the same samples |",
        "",
        "The headroom of the core at sf, -40 C and 1.1 V, against the device table of the core study:", "",
        "| Device | Model (mV) | Core study (mV) |", "|---|---|---|",
    ]
    for device in ("MN1", "MN2", "MA", "MP1", "MP2", "MP3"):
        lines.append(f"| {device} | {margins[device] * 1e3:.0f} | {study[device]:.0f} |")
    lines += ["", "The area estimate counts every device and dummy with 0.5 um of spacing all round and 0.6 um for the "
              "gate pad, every resistor segment with 2 um for its heads, and a 1.2 um ring round each of three blocks. "
              "These spacings are assumptions about the core layout, not taken from its script.", "",
              f"## {Path(args.bound).name}", "",
              "The figures below are `fukrel budget` on the sizing that the noise search found, worst first.", "",
              "| Figure | Value | Limit | Where | Meets |", "|---|---|---|---|---|"]
    for figure in sorted(figures, key=budget.margin_of):
        if figure.sense == "room":
            limit = f"codes {budget.TRIM_ROOM} to {budget.CODES - 1 - budget.TRIM_ROOM}"
            meets = figure.room >= budget.TRIM_ROOM
        elif math.isinf(figure.limit):
            limit, meets = "none", None
        else:
            limit = f"{'at most' if figure.sense == 'max' else 'at least'} {figure.limit:g}"
            meets = figure.meets
        lines.append(f"| {figure.name} | {figure.value:.4g} | {limit} | {figure.where} | "
                     f"{'n/a' if meets is None else 'yes' if meets else 'no'} |")
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"block_budget: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
