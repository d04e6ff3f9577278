#!/usr/bin/env python3
# Noise budget of fukrel_iref

import argparse
import math
import statistics
import sys
from pathlib import Path

from fukrel import block, budget, kit as kit_module, provenance, reference, variants

ROOT = Path(__file__).resolve().parent.parent
POINTS = (("tt", 27.0), ("ss", -40.0))
TRIALS = ("sizing/trial_ratio.toml", "sizing/trial_long_pmos.toml", "sizing/trial_pmos_pair.toml",
          "sizing/trial_amplifier.toml")
HEADROOM_POINTS = (("sf", -40.0), ("fs", 85.0))
LOW_SUPPLY = 1.1
SAMPLES = 40
LONG_SAMPLES = 200
FIRST_SEED = 1
CHAIN_DEVICE = {"copy": "MPO"}


def decibels(ratio):
    return 10 * math.log10(ratio)


def total(parts, f=0):
    return parts["flicker"][f] + parts["thermal"][f]


def comparison(name, sizing, kit, tables, values, card, work):
    """Model against the chain .noise run at the two points, group by group."""
    lines = []
    for corner_name, temp in POINTS:
        corner = reference.corner_by_name(corner_name)
        print(f"budget: {name} at {corner_name}, {temp:g} C")
        predicted = reference.evaluate(sizing, tables, values, card, corner, temp)
        chain = block.run_chain(sizing, kit, corner.process, temp, 1.2, work / f"{Path(name).stem}_{corner_name}",
                                nodes=predicted.voltages)
        lines += ["", f"### {name} at {corner_name}, {temp:g} C", "",
                  "| Group | Model (/Hz) | .noise (/Hz) | Model against .noise (dB) | Share of .noise |",
                  "|---|---|---|---|---|"]
        for f, frequency in enumerate(reference.FREQUENCIES):
            lines.append(f"| total at {frequency:g} Hz | {predicted.rel_noise[f]:.3g} | {chain.rel_noise[f]:.3g} "
                         f"| {decibels(predicted.rel_noise[f] / chain.rel_noise[f]):+.2f} | 1 |")
        lines.append(f"| resistor bodies added back, 100 Hz | | {chain.rel_body[0]:.3g} | "
                     f"| {chain.rel_body[0] / chain.rel_noise[0]:.3f} |")
        groups = sorted(chain.shares, key=lambda group: -total(chain.shares[group]))
        for group in groups:
            simulated = total(chain.shares[group])
            share = simulated / chain.rel_noise[0]
            if group in predicted.shares:
                modelled = total(predicted.shares[group])
                versus = f"{decibels(modelled / simulated):+.2f}" if simulated > 0 and modelled > 0 else "n/a"
                lines.append(f"| {group} | {modelled:.3g} | {simulated:.3g} | {versus} | {share:.3f} |")
            else:
                lines.append(f"| {group} | not in the model | {simulated:.3g} | n/a | {share:.3g} |")
        lines.append(f"| output current (uA) | {predicted.out_current * 1e6:.3f} | {chain.out_current * 1e6:.3f} "
                     f"| {decibels(predicted.out_current / chain.out_current):+.2f} | |")
    return lines


def body_check(kit, work):
    """The added body noise of one segment against 4kT R_body / R_segment^2 by hand."""
    unit = block.Unit("res_xhigh_po_1p41", 1.41, 24.0)
    body, whole, added, hand = block.body_check(kit, "tt", 27.0, unit, work / "body")
    return ["", "## Resistor bodies against 4kT/R", "",
            f"One res_xhigh_po_1p41 segment of {unit.l:g} um at tt and 27 C, with 0.1 V across it and both terminals "
            "held, has a body of "
            f"{body:.0f} ohm of its {whole:.0f} ohm. The noise current that its body copy adds at a terminal is "
            f"{added:.4g} A2/Hz, and 4kT R_body / R_segment^2 gives {hand:.4g} A2/Hz by hand, a ratio of "
            f"{added / hand:.6f}."]


def trial_checks(name, sizing, kit, tables, values, card, work, samples, jobs):
    """OUT0 and leg ratio sigma against the chain's Monte Carlo, and the headroom against its operating point."""
    print(f"budget: {name}, {LONG_SAMPLES} samples of the chain")
    found = block.run_mismatch(sizing, kit, range(FIRST_SEED, FIRST_SEED + LONG_SAMPLES), work / f"{Path(name).stem}_mc",
                               jobs)
    circuit = reference.biased(sizing, tables, values, card, reference.corner_by_name("tt"), 27.0)
    model_out = budget.output_sigma(circuit, kit, sizing)
    model_legs = math.sqrt(2) * budget.output_sigma(circuit, kit, sizing, {"copy"})
    lines = ["", f"### {name}", "",
             f"Mismatch at tt and 27 C, against samples of the chain with two PMOS copies of PG in the kit's "
             f"mismatch corner, the first {samples} and all {LONG_SAMPLES} of seeds {FIRST_SEED} to "
             f"{FIRST_SEED + LONG_SAMPLES - 1}. A row is within the bounds when the chi-square bounds of its sample "
             f"count (95 %) accept its sigma.", "",
             "| Figure | Samples | Model (%) | Chain Monte Carlo (%) | Ratio | Within the bounds |",
             "|---|---|---|---|---|---|"]
    for count in (samples, LONG_SAMPLES):
        outputs = [sample[0][0] for sample in found[:count]]
        ratios = [sample[0][1] / sample[0][0] for sample in found[:count]]
        sampled_out = statistics.stdev(outputs) / statistics.mean(outputs)
        sampled_legs = statistics.stdev(ratios) / statistics.mean(ratios)
        for label, model, sampled in (("OUT0 sigma", model_out, sampled_out),
                                      ("leg ratio sigma", model_legs, sampled_legs)):
            agrees = budget.sigma_agrees(model, sampled, count)
            lines.append(f"| {label} | {count} | {model * 100:.3f} | {sampled * 100:.3f} | {sampled / model:.3f} | "
                         f"{'yes' if agrees else 'no'} |")

    # line of the model against two operating points of the chain
    tt = reference.corner_by_name("tt")
    model_line = budget.line(circuit)
    currents = {}
    for vdd in (1.1, 1.2, 1.3):
        point = reference.biased(sizing, tables, values, card, tt, 27.0, vdd)
        currents[vdd] = block.run_operating_point(sizing, kit, "tt", 27.0, vdd, work / f"{Path(name).stem}_line_{vdd:g}",
                                                  nodes=point.voltages)[0]
    chain_line = (currents[1.3] - currents[1.1]) / currents[1.2] / 0.2 * 100
    lines += ["", f"The line sensitivity at tt and 27 C is {model_line:+.3f} %/V in the model, the change of OUT0 for "
              f"1 V more supply at 1.2 V, and {chain_line:+.3f} %/V from the chain's operating points at 1.1 V and "
              "1.3 V."]

    # headroom of the model and of the chain's operating point at 1.1 V
    for corner_name, temp in HEADROOM_POINTS:
        corner = reference.corner_by_name(corner_name)
        print(f"budget: {name} headroom at {corner_name}, {temp:g} C, {LOW_SUPPLY:g} V")
        point = reference.biased(sizing, tables, values, card, corner, temp, LOW_SUPPLY)
        model = reference.headroom_margins(sizing, tables, corner, temp, LOW_SUPPLY, point.voltages, point.currents)
        chain = block.run_headroom(sizing, kit, corner.process, temp, LOW_SUPPLY,
                                   work / f"{Path(name).stem}_headroom_{corner_name}", nodes=point.voltages)
        lines += ["", f"Headroom at {corner_name}, {temp:g} C, {LOW_SUPPLY:g} V with the simulated resistance, "
                  "as VDS - VDSAT of each group:", "",
                  "| Group | Model (mV) | Chain (mV) | Model less chain (mV) |", "|---|---|---|---|"]
        for group, margin in model.items():
            device = CHAIN_DEVICE.get(group, group)
            lines.append(f"| {group} | {margin * 1e3:.0f} | {chain[device] * 1e3:.0f} | "
                         f"{(margin - chain[device]) * 1e3:+.0f} |")
    return lines


def corner_table(results):
    lines = ["| Corner | Temp (C) | Simulated R (/Hz) | Card R (/Hz) | Worst group |", "|---|---|---|---|---|"]
    keys = sorted({(result.corner, result.temp) for result in results}, key=lambda item: (item[0], item[1]))
    for corner, temp in keys:
        pair = {result.mode: result for result in results if (result.corner, result.temp) == (corner, temp)}
        worse = max(pair.values(), key=lambda result: result.rel_noise[0])
        group = max(worse.shares, key=lambda name: total(worse.shares[name]))
        lines.append(f"| {corner} | {temp:g} | {pair['simulated'].rel_noise[0]:.3g} | {pair['card'].rel_noise[0]:.3g} "
                     f"| {group} ({total(worse.shares[group]) / worse.rel_noise[0]:.2f}) |")
    return lines


def where(result):
    return f"{result.corner}, {result.temp:g} C, {result.mode} resistance"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/noise_budget.md")
    parser.add_argument("--core", default="sizing/fukrel_iref.toml")
    parser.add_argument("--out", default="doc/noise_budget.md")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    kit = kit_module.load("sky130A")
    corners = reference.spec_corners()
    work = ROOT / "build" / "noise_budget"
    core = block.load(args.core)
    trials = {name: block.load(name) for name in TRIALS}
    sizings = [core, *trials.values()]
    units = [unit for sizing in sizings for unit in reference.mos_units(sizing)]
    tables = reference.build_tables(units, sorted({corner.process for corner in corners}), kit, jobs=args.jobs,
                                    say=lambda line: None)
    resistors = [sizing.units[name] for sizing in sizings for name in ("resistor", "mirror_resistor")
                 if name in sizing.units]
    values = reference.resistances(resistors, corners, kit)
    card = reference.resistor_card(kit)

    # headroom and noise of the other core variants
    print("budget: the other core variants")
    _, _, variant_lines = variants.report(kit, jobs=args.jobs, say=lambda line: None)

    # every corner of the sizings
    outcomes, worsts = {}, {}
    for name, sizing in ((args.core, core), *trials.items()):
        outcomes[name] = reference.evaluate_all(sizing, tables, values, card, corners)
        worsts[name] = reference.worst(outcomes[name])
        print(f"budget: {name} worst {worsts[name].rel_noise[0]:.3g} /Hz at {where(worsts[name])}")

    lines = [
        "# Noise budget of fukrel_iref", "",
        provenance.stamp("python scripts/noise_budget.py"), "",
        "The noise row asks for at most 1e-12 /Hz of relative current noise on OUT0 at 100 Hz, at every corner, "
        "at -40, 27 and 85 C. The block model in `fukrel/reference.py` predicts it from the device tables: it finds "
        "the bias of every group from the loop equation of the core, solves the small-signal circuit of the chain from "
        "the core to OUT0 for the power gain of every noise source, and adds them. Every corner is taken twice, with "
        "the resistance that ngspice simulates and with the model card's temperature coefficients, which ngspice "
        "leaves out, and a sizing meets the row only when both do. The series devices, the start-up branch and the "
        "compensation are left out of the model, and the chain .noise runs below show that their share is below "
        "1e-4. The STI spread term is off in every figure here.", "",
        "## Model against .noise", "",
        "The chain netlist is typed out from the sizing file by `fukrel/block.py` (core, DAC at code 32, MNX and MNO0 "
        "with OUT0 held at 0.6 V, or one PMOS unit copying PG into OUT0 at 0.5 V for the core alone) and run through "
        "ngspice's `.noise` with its per-device contributions. ngspice gives no noise for the body of res_xhigh_po, "
        "whose value is an expression of its own voltage, only for its two heads. The chain therefore adds the body "
        "noise back: every segment gets a plain resistor of the body's value at the operating point, shorted by a "
        "sense source, and a current-controlled current source puts that resistor's noise current across the segment "
        "with a gain of R_body / R_segment, because no element can reach the nodes inside the kit's subcircuit. The "
        "resistor rows (R, RX and RO) hold heads and bodies, and the row of the bodies gives their part on its own.",
    ]
    lines += comparison(args.core, core, kit, tables, values, card, work)
    for name, sizing in trials.items():
        lines += comparison(name, sizing, kit, tables, values, card, work)
    lines += body_check(kit, work)

    lines += ["", "## Trial sizings against the chain", "",
              "Two trial sizings of the replica core put the larger current into the MN1 branch (MN1 4 units, MN2 16 "
              "units, MP1 : MP2 = 4 : 1, K = 16, R of two 24-um segments), with PMOS units of 10/4 um and 10/16 um. The "
              "third, `sizing/trial_pmos_pair.toml`, is the PMOS pair of the section on the other core variants at the "
              "same areas, with R of three 24-um segments: MP2 (16 units of pfet_01v8_lvt 5/4 um) is the diode on PG with R from VDD to its source, MP1 "
              "(4 units) copies PG into xd, MA (4 units of 5/4 um) has its gate on xd and feeds the NMOS diode MN3, and "
              "MN1, MN2 and MN3 (nfet_01v8_lvt 10/4 um at 4 : 1 : 4) on NG sink the pair, so K = 16. The fourth, "
              "`sizing/trial_amplifier.toml`, keeps the pair and the PMOS units of the first trial with MN1 as the "
              "diode on NG, and an NMOS-input amplifier from xd and NG drives PG in place of MA and MP3. It is the "
              "smallest design that fits in the sweep of the section on the other core variants: its inputs (one "
              "unit of 20/1 um a side) run far below MN1's current density, so that their VGS leaves the tail "
              "(1/5 um, gate on NG) room at 1.1 V, and its loads are 10/4 um. The chains of the "
              "last two have no start-up branch, because the model leaves it out and the nodeset starts the core. "
              "Each trial's model is checked against the chain here for mismatch, headroom and line sensitivity, and "
              "against .noise above."]
    for name, sizing in trials.items():
        lines += trial_checks(name, sizing, kit, tables, values, card, work, SAMPLES, args.jobs)

    lines += ["", "## Every corner", "",
              f"`{args.core}` (the core alone, one PMOS unit copying PG) at 1.2 V:", ""]
    lines += corner_table(outcomes[args.core])
    for name in trials:
        lines += ["", f"`{name}` at 1.2 V:", ""]
        lines += corner_table(outcomes[name])

    pair, ratio = worsts["sizing/trial_pmos_pair.toml"], worsts["sizing/trial_ratio.toml"]
    lines += ["", "## Other core variants", "",
              "The largest share of the replica core's noise is the flicker noise of MN1, the NMOS of the core pair. A "
              "core whose pair is PMOS moves that share to its NMOS mirror: the PMOS pair at the areas of the MN1-branch "
              f"trial (`sizing/trial_pmos_pair.toml`) gives {pair.rel_noise[0]:.3g} /Hz at {where(pair)} in the model, "
              f"against {ratio.rel_noise[0]:.3g} /Hz for the trial itself. The least-area search over every variant is "
              "in the optimiser's record (doc/optimiser.md).", ""]
    lines += [("#" + line if line.startswith("#") else line) for line in variant_lines]
    lines += ["", "The noise row therefore stays open in `signoff/pending`."]
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"budget: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
