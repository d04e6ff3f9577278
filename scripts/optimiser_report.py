#!/usr/bin/env python3
# Optimiser record of fukrel_iref

import argparse
import csv
import math
import sys
from pathlib import Path

from fukrel import block, optimise, provenance, reference

ROOT = Path(__file__).resolve().parent.parent
ATTEMPTS = (("replica", "tests/cases/first_core.toml", "the replica core with every freedom of the block model"),
            ("pmos_pair", "sizing/trial_pmos_pair.toml", "the PMOS pair with its NMOS mirror"),
            ("amplifier", "sizing/trial_amplifier.toml", "the amplifier core"))
OBJECTIVES = ("area", "noise")
CHOSEN = ("replica", "noise")
BINDING = 0.1
ROWS = {"noise_100hz": "noise of OUT0 at 100 Hz (/Hz)", "leg_ratio_sigma_pct": "leg ratio sigma (%)",
        "trim_room": "codes left at the nearer end of the trim", "carry_step_pct": "worst step with 3 sigma (%)",
        "line_pct_per_v": "line sensitivity (%/V)", "headroom_mv": "least VDS - VDSAT at 1.1 V (mV)",
        "core_headroom_mv": "least VDS - VDSAT of the core at 1.1 V (mV)",
        "startup_share": "start-up current over the core current", "phase_margin_deg": "phase margin less the model's error (degrees)",
        "area_um2": "area of the geometry model (um2)", "instances": "extracted instances",
        "tc_ppm_per_c": "TC, stretch row (ppm/C)", "quiescent_ua": "quiescent current, stretch row (uA)"}


def record(sizing):
    return sizing.data.get("tool", {})


def figures(sizing, context, objective):
    """Every check of a sizing in the model, and the shares of the noise at its worst point."""
    problem = optimise.Problem(sizing, context, (), "noise" if objective == "noise" else "area",
                               optimise.AREA_LIMIT if objective == "noise" else None)
    for section in ("resistor", "mirror_resistor"):
        optimise.add_length(context.values, sizing.units[section].device, sizing.units[section].l)
    checks = optimise.assess(sizing, context, problem.objective, problem.area_cap, early=False)
    noise = {check.name: check for check in checks}["noise_100hz"]
    corner_name, temp, mode = [part.strip() for part in noise.where.split(",")]
    corner, mode = reference.corner_by_name(corner_name), mode.split()[0]
    code = optimise.held_codes(sizing, context, 0.0)[0][corner_name, mode]
    result = reference.evaluate(sizing, context.tables, context.values, context.card, corner, float(temp.split()[0]),
                                1.2, mode, code)
    shares = {group: (parts["flicker"][0] + parts["thermal"][0]) / result.rel_noise[0]
              for group, parts in result.shares.items()}
    return checks, shares, noise.where


def value_text(check):
    if check.name in ("noise_100hz", "startup_share"):
        return f"{check.value:.3g}"
    if check.name in ("trim_room", "instances"):
        return f"{check.value:.0f}"
    return f"{check.value:.4g}"


def margin_text(check):
    if check.name == "noise_100hz":
        return f"{check.margin:+.2f} dB"
    if check.name == "startup_share":
        return f"{check.margin:+.2f} decades"
    scale = {"headroom_mv": "mV", "core_headroom_mv": "mV", "trim_room": "codes", "phase_margin_deg": "degrees", "area_um2": "um2",
             "instances": "", "line_pct_per_v": "%/V", "carry_step_pct": "%", "leg_ratio_sigma_pct": "%",
             "tc_ppm_per_c": "ppm/C", "quiescent_ua": "uA"}[check.name]
    absolute = check.limit - check.value if check.sense == "max" else check.value - check.limit
    return f"{absolute:+.4g} {scale}".strip()


def table_lines(checks, shares, where):
    """Every figure with its limit and margin, then each group's share of the noise at the worst point."""
    lines = ["| Figure | Value | Limit | Margin | Where |", "|---|---|---|---|---|"]
    for check in sorted(checks, key=lambda item: (not item.bound, item.margin)):
        limit = f"{check.limit:.3g}" if check.bound else f"{check.limit:.3g} (reported only)"
        lines.append(f"| {ROWS[check.name]} | {value_text(check)} | {limit} | {margin_text(check)} | {check.where} |")
    lines += ["", f"Shares of the noise at {where}:", "", "| Group | Share |", "|---|---|"]
    for group, share in sorted(shares.items(), key=lambda item: -item[1]):
        if share >= 0.005:
            lines.append(f"| {group} | {share:.3f} |")
    return lines


def attempt_lines(text, results):
    lines = ["", f"### {text[0].upper()}{text[1:]}", ""]
    for objective in OBJECTIVES:
        sizing, checks, shares, where = results[objective]
        tool = record(sizing)
        feasible = all(check.meets for check in checks if check.bound)
        noise = {check.name: check for check in checks}["noise_100hz"]
        area = {check.name: check for check in checks}["area_um2"]
        if objective == "area":
            head = (f"The least area found that meets the noise with its margin is {area.value:.0f} um2, with "
                    f"{noise.value:.3g} /Hz at {noise.where}." if feasible else
                    f"No point found meets every constraint with the noise at its margin. The point of least penalty "
                    f"has {area.value:.0f} um2 and {noise.value:.3g} /Hz at {noise.where}.")
        else:
            head = (f"The least noise found inside {optimise.AREA_LIMIT:g} um2 is {noise.value:.3g} /Hz at "
                    f"{noise.where} ({10 * math.log10(noise.value / reference.NOISE_LIMIT):+.1f} dB from the limit), "
                    f"with {area.value:.0f} um2." if feasible else
                    f"No point found inside {optimise.AREA_LIMIT:g} um2 meets every other constraint. The point of "
                    f"least penalty has {area.value:.0f} um2 and {noise.value:.3g} /Hz at {noise.where}.")
        binding = [check for check in checks if check.bound and check.margin < BINDING]
        lines += [f"**{'Least area' if objective == 'area' else 'Least noise inside the area'}.** {head} "
                  f"It is in `{sizing.source}`, written by `{tool.get('made_by', 'unknown')}` at commit "
                  f"{tool.get('commit', 'unknown')}, seed {tool.get('seed', '?')}, {tool.get('generations', '?')} "
                  f"generations and {tool.get('evaluations', '?')} evaluations in {tool.get('seconds', '?')} s on this "
                  f"machine. Points dropped: {tool.get('dropped_no_state', '?')} with no intended state, "
                  f"{tool.get('dropped_missing_table', '?')} for a missing table and "
                  f"{tool.get('dropped_failed_solve', '?')} for a failed solve. Binding (margin under {BINDING:g} of "
                  f"the row's own scale): {', '.join(check.name for check in binding) or 'none'}.", ""]
        lines += table_lines(checks, shares, where) + [""]
    return lines


def study_lines(path):
    """Summary of the core study's points on the chosen core."""
    path = Path(path)
    if not path.is_file():
        return ["", f"The core study's table `{path}` is missing, so its result is not given here."]
    rows = list(csv.DictReader(path.open()))
    if not rows:
        return ["", f"The core study's table `{path}` holds no point."]
    failed = [row for row in rows if row["verdict"] != "pass"]
    unsettled = [f"{row['corner']}, {row['temperature']} C, {row['supply']} V" for row in rows
                 if row["transients_reached"] != row["transients"]]
    states = sorted({row["states"] for row in rows})
    least = min(rows, key=lambda row: float(row["phase_margin_deg"] or "nan"))
    lines = ["", f"The core study ran {len(rows)} points (corner, temperature and supply). Non-zero states found per "
             f"point: {', '.join(states)}. Transients that reach the intended state: "
             f"{sum(int(row['transients_reached']) for row in rows)} of {sum(int(row['transients']) for row in rows)}. "
             f"The least phase margin is {float(least['phase_margin_deg']):.1f} degrees at {least['corner']}, "
             f"{least['temperature']} C, {least['supply']} V. {len(failed)} point(s) break a rule of the study. "
             f"Not every transient settles on the intended state at {len(unsettled)} point(s): "
             f"{'; '.join(unsettled) or 'none'}.", "",
             "| Corner | Temperature (C) | Supply (V) | States | Transients reached | Phase margin (degrees) | Verdict |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['temperature']} | {row['supply']} | {row['states']} | "
                     f"{row['transients_reached']} of {row['transients']} | {row['phase_margin_deg']} | {row['verdict']} |")
    return lines


def stability_lines(stable):
    """The runs that looked for a core that is stable after extraction."""
    lines = ["", "## Stability after extraction", "",
             "The replica attempt's least noise inside 20000 um2 (`sizing/attempts/replica_noise_seed47.toml`, the "
             "sizing that this record chose first) was laid out and signed off as `fukrel_core` in the tree that "
             "became commit 69e31bd. Its extracted core oscillates. In that sign-off run the core bench's copy "
             "current settled on different values from different initial states, up to 204.5 % of its operating "
             "point at ff, -40 C, 1.2 V, at 7 of the 21 corner and temperature points, and a 60 us transient at tt, "
             "-40 C, 1.2 V swung between 0.08 and 0.98 uA. The core study of that extracted core "
             "(`study/results/extracted/` at commit 69e31bd) read 19.7 to 35.3 degrees of phase margin and a limit "
             "cycle in the transients at 21 of 63 points. The model had given 24 degrees after its error, which the "
             "search took as one miss among several.", "",
             "The runs below searched again. The five at commit 88b13009f00a held the compensation to at least "
             "24 or 28 devices and MA to at least 2 units, inside 20000, 24000 or 25000 um2. Commit 69e31bd then "
             "scored the core's headroom apart from the DAC's and put it and the phase margin in the trim's stage, "
             "and the runs at that commit searched inside 20000 to 24000 um2, the last ones with every variable held "
             "at the chosen sizing but those named in their command. Every figure is the model's at the commit of "
             "this record, and the phase margin is given less the model's error.", "",
             "| Sizing | Run at commit | Area cap (um2) | Noise (/Hz) | Area (um2) | Phase margin (degrees) "
             "| Core headroom (mV) | Constraints missed |",
             "|---|---|---|---|---|---|---|---|"]
    for sizing, checks in stable:
        tool = record(sizing)
        if isinstance(checks, str):
            lines.append(f"| `{sizing.source}` | {tool.get('commit')} | | | | | | the model cannot evaluate it here: "
                         f"{checks} |")
            continue
        named = {check.name: check for check in checks}
        cap = tool.get("made_by", "").split("--area-cap ")[-1].split()[0] if "--area-cap" in tool.get("made_by", "") else "none"
        missed = ", ".join(f"{check.name} ({margin_text(check)})" for check in checks if check.bound and not check.meets)
        margin = named.get("phase_margin_deg")
        core = named.get("core_headroom_mv")
        lines.append(f"| `{sizing.source}` | {tool.get('commit')} | {cap} | {named['noise_100hz'].value:.3g} | "
                     f"{named['area_um2'].value:.0f} | {'' if margin is None else f'{margin.value:.1f}'} | "
                     f"{'' if core is None else f'{core.value:.0f}'} | {missed or 'none'} |")
    return lines


def intro():
    return [
        "`fukrel size` looks for the least area of fukrel_iref that meets every limit of the specification with the "
        "margins below, or, with `--objective noise --area-cap A`, for the least noise of OUT0 inside an area. It runs "
        "SciPy's differential evolution from a fixed seed for a fixed number of generations over rounded integer "
        "variables (unit choices and counts) and continuous ones (the resistor segment lengths on a 0.05 um grid, and the "
        "drop across the mirror's degeneration on a 5 mV grid), "
        "then steps each integer variable by one around the best point while that helps. The result is the best point "
        "that the search found, not a proven optimum. Each generation prints its best area, its noise and its worst "
        "constraint with the margin.", "",
        "## Variables", "",
        "| Group | Variables |", "|---|---|",
        "| Core | unit W and L of the pair, MA's own unit, the PMOS unit (L at least 0.35 um), the counts of every core "
        "group, so MP1 to MP2 in either ratio, R's segments and segment length, the compensation devices |",
        "| Amplifier core | its input, tail and load units and counts in place of MA and MP3 |",
        "| PMOS pair | MA's PMOS unit, and MN1 to MN3 of the NMOS mirror |",
        "| Trim DAC | DAC unit, series unit, base B and the design code |",
        "| Output mirror | mirror unit, MNX count, the width of res_xhigh_po (1.41, 2.85 or 5.73 um), segment length "
        "and the drop across MNX's resistor, from which its "
        "segments follow at tt, 27 C; MNO0 is sized for 10 uA there at the design code, with the same drop |", "",
        "## Constraints", "",
        "Every constraint is taken at every corner of the specification, at -40, 27 and 85 C, with the resistance "
        "that ngspice simulates and with the card's temperature coefficients. Each corner's trim code is found at "
        "27 C and 1.2 V and held at every other temperature and supply.", "",
        "| Constraint | Limit in the search |", "|---|---|",
        f"| noise of OUT0 at 100 Hz, with the thermal noise of every resistor | {optimise.NOISE_TARGET:.3g} /Hz, "
        f"{optimise.MARGIN_DB:g} dB under the limit |",
        f"| leg ratio sigma | {optimise.LEG_SIGMA_MAX:g} % |",
        f"| trim codes left at each end, nominal and at 3 sigma of OUT0 | at least {optimise.TRIM_ROOM} |",
        f"| worst step between neighbouring codes with 3 sigma of the switched units | {optimise.CARRY_MAX:g} % |",
        f"| line sensitivity | {optimise.LINE_MAX:g} %/V |",
        f"| VDS - VDSAT of every group at 1.1 V, MNO0 with its output at 0.4 V | {optimise.HEADROOM * 1e3:g} mV |",
        f"| start-up device's leakage over the core branch at 85 C, 1.3 V | {optimise.STARTUP_SHARE_MAX:g} |",
        f"| phase margin of the core loop with the DAC on PG, less {optimise.PHASE_MARGIN_MODEL_ERROR:g} degrees "
        f"| {optimise.PHASE_MARGIN_MIN:g} degrees |",
        f"| extracted instances | {optimise.INSTANCE_MAX} |",
        f"| area of the geometry model (noise objective only) | the cap |", "",
        "The TC and the quiescent current are stretch rows and are reported, not constrained.", "",
        "The recorded runs narrow three variables with `--bound`: the DAC unit to 2/8, 1/16, 5/4 and 2/16 um, the "
        "base to 110 to 130 units and the design code to 16 to 30. A trim that covers every corner at three sigma "
        "with two spare codes at each end wants a base near 112, and at such a base the worst step at three sigma "
        "(code 7 to 8) wants a unit sigma of about 1.5 %, which the tables give only for DAC units of 16 um2 and more "
        "at the DAC's current. Without these bounds, runs of 60 generations did not get past the trim and carry "
        "stage.", "",
        "The area is the geometry model's footprint of every device with its dummies, every resistor segment and "
        "dummy, and a ring round each block. It came within 2 % of the first core's layout and of fukrel_geometry. "
        "The layout of the chosen core draws 5.2 % above it, and `tests/test_area.py` holds the laid-out cells within "
        "10 %. The instance count takes every finger, dummy and resistor segment, "
        f"the inverters of the trim, and the DAC base drawn as devices of up to {optimise.BASE_FINGER:g} um of "
        "width.", "",
        "The phase margin is the model's loop gain broken at the gates of PG (of NG in the PMOS pair), with the gate "
        "capacitance of every broken device kept as a load, the DAC's gates on PG, the compensation devices as "
        f"{optimise.GATE_CAPACITANCE * 1e3:g} fF/um2 and {optimise.WIRE_CAPACITANCE * 1e15:g} fF of wiring a net. "
        "Against the core study's double injection it read 2.5 degrees high on fukrel_core and 13.3 degrees high on "
        f"the earlier noise-capped sizing, so the search takes it {optimise.PHASE_MARGIN_MODEL_ERROR:g} degrees lower "
        "(`tests/test_optimise.py`).", "",
        "The start-up device's leakage is simulated once per process at 85 C and 1.3 V against its source voltage, "
        "and read at the model's voltage of xd.", "",
        "A point is scored in three stages (area and instances, then the trim and the carry, then every other figure "
        "at every corner), and stops after the first stage that it misses. A point that passes more stages ranks "
        "ahead, and within a stage each missed constraint adds the logarithm of one plus its shortfall in the row's "
        "own scale. A core PMOS out of saturation at 1.1 V counts as a headroom miss by its margin. A point that the "
        "model cannot evaluate (no intended state, a missing table, a failed solve or a loop with positive feedback at "
        "DC) ranks behind every other and is counted by cause.",
    ]


def model_study_lines(sizing, context, path):
    """The model's phase margin beside the core study's at the study's least point."""
    path = Path(path)
    if not path.is_file():
        return []
    rows = [row for row in csv.DictReader(path.open()) if row["supply"] == "1.2"]
    least = min(rows, key=lambda row: float(row["phase_margin_deg"]))
    corner, temp = reference.corner_by_name(least["corner"]), float(least["temperature"])
    for section in ("resistor", "mirror_resistor"):
        optimise.add_length(context.values, sizing.units[section].device, sizing.units[section].l)
    code = optimise.held_codes(sizing, context, 0.0)[0][corner.name, "simulated"]
    circuit = reference.biased(sizing, context.tables, context.values, context.card, corner, temp, 1.2, "simulated",
                               code)
    model = optimise.phase_margin(sizing, circuit) + optimise.PHASE_MARGIN_MODEL_ERROR
    study = float(least["phase_margin_deg"])
    return ["", f"At 1.2 V the study's least phase margin is {study:.1f} degrees at {corner.name}, {temp:g} C. The "
            f"model gives {model:.1f} degrees there before its error of {optimise.PHASE_MARGIN_MODEL_ERROR:g} degrees "
            f"is taken off, {model - study:+.1f} degrees from the study"
            + (", more than the error that the search allows for." if model - study > optimise.PHASE_MARGIN_MODEL_ERROR
               else ", within the error that the search allows for.")]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/optimiser.md")
    parser.add_argument("--attempts", default="sizing/attempts")
    parser.add_argument("--chosen", default="sizing/fukrel_iref.toml")
    parser.add_argument("--replica-noise", default="sizing/attempts/replica_noise_seed47.toml",
                        help="the replica attempt's least noise inside the area")
    parser.add_argument("--checks", default="build/optimiser_checks.md", help="section written by optimiser_checks.py")
    parser.add_argument("--study", default="study/results/extracted/replica_degenerated_diode_points.csv")
    parser.add_argument("--out", default="doc/optimiser.md")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    sections, others, stable = {}, [], []
    for name, base_path, text in ATTEMPTS:
        base = block.load(base_path)
        print(f"optimiser_report: {name}")
        context = optimise.build_context(base, args.jobs, say=lambda line: None)
        results = {}
        for objective in OBJECTIVES:
            path = Path(args.replica_noise) if (name, objective) == CHOSEN else \
                Path(args.attempts) / f"{name}_{objective}.toml"
            sizing = block.load(path)
            checks, shares, where = figures(sizing, context, objective)
            results[objective] = (sizing, checks, shares, where)
        sections[name] = (text, results)

        # the runs that looked for a stable core after the extraction
        if name == "replica":
            for pattern in ("replica_stable_*.toml", "replica_core_*.toml"):
                for path in sorted(Path(args.attempts).glob(pattern)):
                    sizing = block.load(path)
                    try:
                        stable.append((sizing, figures(sizing, context, "noise")[0]))
                    except reference.ModelError as error:
                        stable.append((sizing, str(error)))

        # the other runs of an attempt, from other seeds or narrower bounds
        for path in sorted(Path(args.attempts).glob(f"{name}_noise_*.toml")):
            sizing = block.load(path)
            try:
                others.append((sizing, figures(sizing, context, "noise")[0]))
            except reference.ModelError as error:
                others.append((sizing, str(error)))

    chosen = block.load(args.chosen)
    context = optimise.build_context(chosen, args.jobs, say=lambda line: None)
    chosen_checks, chosen_shares, chosen_where = figures(chosen, context, "noise")

    lines = ["# Optimiser", "", provenance.stamp("python scripts/optimiser_report.py"), ""]
    lines += intro()
    lines += ["", "## Three attempts", "",
              "Each attempt ran the search for the least area that meets the noise with its margin and for the least "
              "noise inside 20000 um2, and every figure below is the block model's at the commit of this record. Runs "
              "whose commit is marked with uncommitted changes ran in a tree whose only changes were the sizing files "
              "that other runs in the same tree had just written. The runs at commit 64d09986a354 took the headroom of "
              "a state with a core PMOS in triode as the first such point only, which later commits no longer do, so "
              "their sizings can read worse here than in their own run."]
    for text, results in sections.values():
        lines += attempt_lines(text, results)

    lines += ["", "### Other runs", "",
              "These runs of the replica attempt searched the least noise inside the area from other seeds, or with the "
              "compensation held to 24 to 48 devices and MP3 to 8 to 16 units. The search objective is the one that "
              "the search ranks a point by: the log of the noise where every constraint is met, or the penalty of its "
              "misses in units of 1e9. Each is evaluated here at the commit of this record.", "",
              "| Sizing | Run at commit | Seed | Noise (/Hz) | Area (um2) | Search objective | Constraints missed |",
              "|---|---|---|---|---|---|---|"]
    for sizing, checks in others:
        if isinstance(checks, str):
            lines.append(f"| `{sizing.source}` | {record(sizing).get('commit')} | {record(sizing).get('seed')} | | | | "
                         f"the model cannot evaluate it here: {checks} |")
            continue
        named = {check.name: check for check in checks}
        missed = ", ".join(f"{check.name} ({margin_text(check)})" for check in checks if check.bound and not check.meets)
        value, _ = optimise.score(checks, "noise")
        lines.append(f"| `{sizing.source}` | {record(sizing).get('commit')} | {record(sizing).get('seed')} | "
                     f"{named['noise_100hz'].value:.3g} | {named['area_um2'].value:.0f} | "
                     f"{value / optimise.INFEASIBLE:.3f} | {missed or 'none'} |")

    lines += stability_lines(stable)

    lines += ["", "## The chosen sizing", ""]
    met = [check for check in chosen_checks if check.bound and check.meets]
    missed = [check for check in chosen_checks if check.bound and not check.meets]
    lines += [f"`{args.chosen}` is written by `{record(chosen).get('made_by')}` at commit "
              f"{record(chosen).get('commit')}. It is the least noise that a search found with the core's phase "
              "margin met in the model, inside 24000 um2, with the compensation held to 28 to 48 devices and MA to 2 "
              "to 16 units. It replaces the replica attempt's least noise inside 20000 um2, whose core oscillates "
              "after extraction (see Stability after extraction). The extracted core of the chosen sizing settles "
              "from every initial state of the core bench at every corner. In the model it meets "
              f"{', '.join(ROWS[c.name] for c in met) or 'no row'}, and it misses "
              f"{', '.join(ROWS[c.name] for c in missed) or 'no row'}.", ""]
    lines += table_lines(chosen_checks, chosen_shares, chosen_where)

    checks = Path(args.checks)
    lines += [""]
    if checks.is_file():
        lines += ["#" + line if line.startswith("#") else line for line in checks.read_text().splitlines()]
    else:
        lines += [f"The second simulations are missing ({checks} was not found), so none is given here."]
    lines += ["", "## Core study of the chosen core", "",
              "`study/core_study.py --netlist NETLIST --sizing sizing/fukrel_iref.toml --results "
              "study/results/extracted --workers 4`, with NETLIST a copy of the `build/extracted/fukrel_core.spice` "
              "that `signoff extract` wrote, ran the extracted core of the chosen sizing, with PG "
              "loaded by every DAC unit and its series device for the loop gain, through the supply sweeps up and "
              "down, four initial-state transients and the double-injection loop gain at every corner, temperature "
              "and supply. Its tables are `study/results/extracted/`, and `doc/core_study.md` describes the run. The "
              "study's own rules ask for 60 degrees of phase margin and for every transient to settle on the "
              "intended state."]
    lines += study_lines(args.study)
    lines += model_study_lines(chosen, context, args.study)

    # the verdict on the noise and the area
    inside = [(named["noise_100hz"].value, sizing.source) for sizing, named in
              [(item[0], {check.name: check for check in item[1]}) for item in others if not isinstance(item[1], str)]
              if named["area_um2"].value <= optimise.AREA_LIMIT]
    for _, results in sections.values():
        sizing, checks = results["noise"][0], results["noise"][1]
        named = {check.name: check for check in checks}
        if named["area_um2"].value <= optimise.AREA_LIMIT:
            inside.append((named["noise_100hz"].value, sizing.source))
    least = min(inside)
    lines += ["", "## Can the block meet the noise and the area", "",
              f"Not in the block model, as far as these runs reach. No recorded run found a sizing that meets every "
              f"constraint, with or without the noise. The least noise of any recorded point inside "
              f"{optimise.AREA_LIMIT:g} um2 is {least[0]:.3g} /Hz (`{least[1]}`, "
              f"{10 * math.log10(least[0] / reference.NOISE_LIMIT):+.1f} dB over the limit), and it misses other "
              "constraints as listed above. No recorded run inside the area met the phase margin of the core loop, "
              "and the one sizing of that kind that was laid out oscillates after extraction. The chosen sizing "
              "keeps the core stable at the cost of the area, so the noise rows, the area row and the optimiser's "
              "row stay open in `signoff/pending` with these figures."]
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"optimiser_report: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
