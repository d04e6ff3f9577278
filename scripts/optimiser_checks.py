#!/usr/bin/env python3
# Second simulations of an optimised sizing

import argparse
import sys
import time
from pathlib import Path

from fukrel import FukrelError, budget, chaincheck, provenance, reference

ROOT = Path(__file__).resolve().parent.parent
MAX_JOBS = 2


def verdict(passed):
    return "yes" if passed else "no"


def stretch_text(stretched):
    if not stretched:
        return ""
    parts = [f"[{note['table']}] from {note['length']:g} um to {note['stretched']:g} um "
             f"({note['simulated_ohm']:.0f} ohm against the card's {note['target_ohm']:.0f} ohm)"
             for note in stretched]
    return (" ngspice leaves out the card's temperature coefficients of the res_xhigh_po body, so the chain takes "
            "the card's resistance through longer or shorter segments: " + ", ".join(parts) + ".")


def noise_lines(checks):
    lines = ["", "### Noise against .noise", "",
             f"Every group whose share is at least {chaincheck.NEGLIGIBLE_SHARE:g} of the total, and the total at "
             f"100 Hz, must be within {chaincheck.NOISE_TOLERANCE_DB:g} dB of the model. The chain adds back the "
             "noise of the res_xhigh_po bodies, which ngspice leaves out."]
    for number, check in enumerate(checks):
        label = "the model's worst point" if number == 0 else "the nominal point"
        lines += ["", f"At {check.corner}, {check.temp:g} C with the {check.mode} resistance ({label}), the chain "
                  f"ran the {check.library} library at 1.2 V.{stretch_text(check.stretched)} OUT0 is "
                  f"{check.model_current * 1e6:.3f} uA in the model and {check.chain_current * 1e6:.3f} uA in the "
                  f"chain, and the bodies added back carry {check.body:.3f} of the chain's noise.", "",
                  "| Group | Model (/Hz) | .noise (/Hz) | Model against .noise (dB) | Share of .noise | Within 1 dB |",
                  "|---|---|---|---|---|---|"]
        for row in check.totals + check.rows:
            difference = "n/a" if row.difference_db is None else f"{row.difference_db:+.2f}"
            model = f"{row.model:.3g}" if row.model > 0 else "not in the model"
            status = {"within": "yes", "outside": "no", "negligible": "negligible"}[row.status]
            if row.group.startswith("total at 1000"):
                status = "not judged"
            lines.append(f"| {row.group} | {model} | {row.chain:.3g} | {difference} | {row.share:.3g} | {status} |")
    return lines


def mismatch_lines(check):
    seeds = f"{check.seeds[0]} to {check.seeds[-1]}"
    lines = ["", "### Mismatch against the chain's Monte Carlo", "",
             f"The chain with two output legs ran in the kit's mismatch corner at 27 C and 1.2 V, {len(check.seeds)} "
             f"samples of seeds {seeds}, each at codes {', '.join(map(str, check.codes))}. The worst carry of "
             f"`budget.carry_steps` is code {check.carry[0]} to {check.carry[1]}, where {check.switched} units switch. "
             "The model's step sigma is the unit sigma times the square root of the switched units over the units "
             f"that are on. The nominal step is {check.step_model * 100:.3f} % in the model and "
             f"{check.step_mean * 100:.3f} % as the mean of the samples. A sigma is within the bounds when the "
             f"chi-square test of {len(check.seeds)} samples ({chaincheck.CONFIDENCE * 100:g} %) accepts it.", "",
             "| Figure | Model (%) | Samples (%) | Samples over model | Bounds | Within |", "|---|---|---|---|---|---|"]
    for row in check.rows:
        lines.append(f"| {row.name} | {row.model * 100:.3f} | {row.sampled * 100:.3f} | {row.sampled / row.model:.3f} "
                     f"| {row.low:.3f} to {row.high:.3f} | {verdict(row.passed)} |")
    return lines


def headroom_lines(check):
    lines = ["", "### Headroom against the chain's operating point", "",
             f"The model's least headroom at {budget.LOW:g} V is {check.least_model[0] * 1e3:.1f} mV of VDS - VDSAT "
             f"({check.least_model[1]}), at {check.corner}, {check.temp:g} C with the {check.mode} resistance"
             f"{'' if check.code is None else f' and code {check.code}'}. Every group of the chain's operating point there must be within "
             f"{chaincheck.HEADROOM_TOLERANCE * 1e3:g} mV of the model.{stretch_text(check.stretched)} The chain's "
             f"least is {check.least_chain[0] * 1e3:.1f} mV ({check.least_chain[1]}), which "
             f"{'meets' if check.meets_limit else 'misses'} the headroom row of {budget.HEADROOM * 1e3:g} mV.", "",
             "| Group | Model (mV) | Chain (mV) | Model less chain (mV) | Within 20 mV |", "|---|---|---|---|---|"]
    for row in check.rows:
        lines.append(f"| {row.group} | {row.model * 1e3:.1f} | {row.chain * 1e3:.1f} | "
                     f"{(row.model - row.chain) * 1e3:+.1f} | {verdict(row.passed)} |")
    return lines


def run(name, action, outcomes):
    """Run one check, keeping a failure to run as a failed check."""
    print(f"optimiser_checks: {name}")
    start = time.monotonic()
    try:
        result = action()
        error = None
    except FukrelError as exc:
        result, error = None, str(exc)
        print(f"optimiser_checks: {name} could not run: {error}")
    seconds = time.monotonic() - start
    passed = error is None and all(item.passed for item in (result if isinstance(result, list) else [result]))
    print(f"optimiser_checks: {name} {'passed' if passed else 'failed'} in {seconds:.0f} s")
    outcomes.append((name, passed, error, seconds))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check a block sizing's model figures against second simulations")
    parser.add_argument("sizing", help="block sizing file (TOML)")
    parser.add_argument("--out", required=True, help="markdown file to write")
    parser.add_argument("--work", default=str(ROOT / "build" / "optimiser_checks"), help="folder of the ngspice runs")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--samples", type=int, default=chaincheck.SAMPLES)
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    command = "python scripts/optimiser_checks.py " + " ".join(sys.argv[1:] if argv is None else argv)
    work = Path(args.work)
    start = time.monotonic()

    # load the sizing and its device tables
    print(f"optimiser_checks: device tables of {args.sizing}")
    corners = reference.spec_corners()
    try:
        sizing, kit, tables, values, card = reference.context(args.sizing, corners, args.jobs, say=lambda line: None)
    except FukrelError as exc:
        print(f"optimiser_checks: {exc}")
        return 1

    # run the three checks
    outcomes = []
    noise = run("noise", lambda: chaincheck.noise_checks(sizing, kit, tables, values, card, corners, work), outcomes)
    mismatch = run("mismatch", lambda: chaincheck.mismatch_check(sizing, kit, tables, values, card, work / "mismatch",
                                                                 args.jobs, args.samples), outcomes)
    headroom = run("headroom", lambda: chaincheck.headroom_check(sizing, kit, tables, values, card, corners,
                                                                 work / "headroom"), outcomes)

    # write the section
    lines = [f"## Second simulations of {Path(args.sizing).name}", "", provenance.stamp(command), "",
             "The block model's noise, mismatch and headroom figures of the sizing are compared here with second "
             "simulations of the chain from the core to OUT0 in ngspice.", "",
             "| Check | Tolerance | Passed | Run time (s) |", "|---|---|---|---|"]
    tolerances = {"noise": f"{chaincheck.NOISE_TOLERANCE_DB:g} dB a group and in total",
                  "mismatch": f"chi-square bounds of {args.samples} samples",
                  "headroom": f"{chaincheck.HEADROOM_TOLERANCE * 1e3:g} mV a group"}
    for name, passed, error, seconds in outcomes:
        result = verdict(passed) if error is None else f"no, could not run: {error}"
        lines.append(f"| {name} | {tolerances[name]} | {result} | {seconds:.0f} |")
    if noise:
        lines += noise_lines(noise)
    if mismatch:
        lines += mismatch_lines(mismatch)
    if headroom:
        lines += headroom_lines(headroom)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    passed = all(item[1] for item in outcomes)
    print(f"optimiser_checks: wrote {out} in {time.monotonic() - start:.0f} s")
    print(f"optimiser_checks: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
