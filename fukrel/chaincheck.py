# Second simulations of a block sizing

import copy
import math
import statistics
from dataclasses import dataclass
from pathlib import Path

from fukrel import FukrelError, block, budget, reference, spice

NOISE_TOLERANCE_DB = 1.0
NEGLIGIBLE_SHARE = 1e-3
HEADROOM_TOLERANCE = 0.020
SAMPLES = 40
FIRST_SEED = 1
CONFIDENCE = 0.95
NOMINAL = ("tt", 27.0)
RESISTANCE_TOLERANCE = 1e-3
STRETCH_STEPS = 4

# Chain devices of the model's groups, where the names differ
CHAIN_DEVICE = {"DAC": "MD", "MNO0": "MNO", "copy": "MPO"}


class CheckError(FukrelError):
    """A second simulation that cannot be run or compared."""


# Tolerances


def decibels(model, chain):
    """Model against chain in dB of noise power, refusing a value that is not positive."""
    if not (model > 0 and chain > 0 and math.isfinite(model) and math.isfinite(chain)):
        raise CheckError(f"noise {model!r} against {chain!r} cannot be compared in dB")
    return 10 * math.log10(model / chain)


def within_db(model, chain, tolerance=NOISE_TOLERANCE_DB):
    return abs(decibels(model, chain)) <= tolerance


def within_headroom(model, chain, tolerance=HEADROOM_TOLERANCE):
    if not (math.isfinite(model) and math.isfinite(chain)):
        raise CheckError(f"headroom {model!r} against {chain!r} cannot be compared")
    return abs(model - chain) <= tolerance


def worst_point(points, pick):
    """The (value, where) point that pick (max or min) chooses, refusing an empty list or a value that is not finite."""
    if not points:
        raise CheckError("no point to take the worst of")
    for value, where in points:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"value {value!r} at {where} is not a finite number")
    return pick(points, key=lambda point: point[0])


def sampled_sigma(values):
    """Sigma over mean of samples, refusing fewer than two or a mean that is not positive."""
    if len(values) < 2:
        raise CheckError(f"{len(values)} sample(s) give no sigma")
    mean = statistics.mean(values)
    if not mean > 0:
        raise CheckError(f"samples with a mean of {mean!r} give no relative sigma")
    return statistics.stdev(values) / mean


# Resistor mode in the chain


def chain_library(corner):
    return reference.RESISTOR_LIBRARY.get(corner.resistor, corner.process)


def stretch_length(kit, unit, corner, temp, target, folder):
    """Segment length (um) whose simulated resistance at the corner and temperature is target.

    ngspice leaves out the card's temperature coefficients of the res_xhigh_po
    body, so a chain cannot take them directly. The segment is lengthened or
    shortened instead, by secant steps on simulated segments, until it is
    within 0.1 % of the card's value.
    """
    library = chain_library(corner)

    def resistance(length):
        trial = block.Unit(unit.device, unit.w, length)
        found = reference.resistances([trial], [corner], kit, cache=Path(folder), temperatures=(temp,))
        return found[(library, unit.device, length, float(temp))]

    lengths, values = [unit.l], [resistance(unit.l)]
    guess = round(unit.l * target / values[0], 4)
    for _ in range(STRETCH_STEPS):
        lengths.append(guess)
        values.append(resistance(guess))
        if abs(values[-1] / target - 1) <= RESISTANCE_TOLERANCE:
            return guess, values[-1]
        slope = (values[-1] - values[-2]) / (lengths[-1] - lengths[-2])
        if not slope > 0:
            break
        guess = round(lengths[-1] + (target - values[-1]) / slope, 4)
    raise CheckError(f"no length of {unit.device} gives {target:.1f} ohm at {library}, {temp:g} C "
                     f"(last {lengths[-1]:g} um, {values[-1]:.1f} ohm)")


def chain_sizing(sizing, kit, values, card, corner, temp, mode, folder):
    """The sizing whose chain holds the model's resistance of the mode, and a note of each stretched segment."""
    if mode == "simulated":
        return sizing, []
    changed = copy.copy(sizing)
    changed.units = dict(sizing.units)
    notes = []
    for name in ("resistor", "mirror_resistor"):
        unit = sizing.units.get(name)
        if unit is None:
            continue
        target = reference.segment_resistance(values, card, unit, corner, temp, mode)
        length, found = stretch_length(kit, unit, corner, temp, target, Path(folder) / "stretch")
        changed.units[name] = block.Unit(unit.device, unit.w, length)
        notes.append({"table": name, "length": unit.l, "stretched": length, "target_ohm": target,
                      "simulated_ohm": found})
    return changed, notes


# Noise


@dataclass
class NoiseRow:
    group: str
    model: float
    chain: float
    share: float
    difference_db: float = None
    status: str = ""


@dataclass
class NoiseCheck:
    corner: str
    temp: float
    mode: str
    library: str
    model_current: float
    chain_current: float
    totals: list
    rows: list
    body: float
    stretched: list
    passed: bool


def noise_rows(model, chain):
    """Every group of the chain and of the model at 100 Hz, with the totals at 100 Hz and 1 kHz.

    A group whose share is below NEGLIGIBLE_SHARE in both the model and the
    chain is marked negligible, because a part that small can be off by more
    than 1 dB without moving the total. Every other group must be within 1 dB.
    """
    part = lambda parts, f=0: parts["flicker"][f] + parts["thermal"][f]
    totals = []
    for f, frequency in enumerate(reference.FREQUENCIES):
        difference = decibels(model.rel_noise[f], chain.rel_noise[f])
        totals.append(NoiseRow(f"total at {frequency:g} Hz", model.rel_noise[f], chain.rel_noise[f], 1.0, difference,
                               "within" if abs(difference) <= NOISE_TOLERANCE_DB else "outside"))
    rows = []
    for group in sorted(set(chain.shares) | set(model.shares),
                        key=lambda name: -part(chain.shares[name]) if name in chain.shares else 0.0):
        simulated = part(chain.shares[group]) if group in chain.shares else 0.0
        modelled = part(model.shares[group]) if group in model.shares else 0.0
        row = NoiseRow(group, modelled, simulated, simulated / chain.rel_noise[0])
        small = max(row.share, modelled / model.rel_noise[0]) < NEGLIGIBLE_SHARE
        if modelled > 0 and simulated > 0:
            row.difference_db = decibels(modelled, simulated)
        if row.difference_db is not None and abs(row.difference_db) <= NOISE_TOLERANCE_DB:
            row.status = "within"
        else:
            row.status = "negligible" if small else "outside"
        rows.append(row)
    return totals, rows


def noise_passed(totals, rows):
    return all(row.status == "within" for row in totals[:1]) and all(row.status != "outside" for row in rows)


def noise_check(sizing, kit, tables, values, card, corner, temp, mode, folder):
    """The chain's .noise against the model at one corner, temperature and resistor mode."""
    model = reference.evaluate(sizing, tables, values, card, corner, temp, mode=mode)

    # run .noise on the chain with the resistance of the mode, started from the model's nodes
    folder = Path(folder)
    chained, stretched = chain_sizing(sizing, kit, values, card, corner, temp, mode, folder)
    chain = block.run_chain(chained, kit, chain_library(corner), temp, 1.2, folder, nodes=model.voltages)
    totals, rows = noise_rows(model, chain)
    return NoiseCheck(corner.name, temp, mode, chain_library(corner), model.out_current, chain.out_current, totals,
                      rows, chain.rel_body[0] / chain.rel_noise[0], stretched, noise_passed(totals, rows))


def worst_noise(sizing, tables, values, card, corners):
    """Corner, temperature and resistor mode of the model's worst noise at 100 Hz."""
    results = reference.evaluate_all(sizing, tables, values, card, corners)
    found = worst_point([(result.rel_noise[0], (result.corner, result.temp, result.mode)) for result in results], max)
    if found[0] != reference.worst(results).rel_noise[0]:
        raise CheckError("the worst noise differs from the model's own pick")
    return found


def noise_checks(sizing, kit, tables, values, card, corners, folder, say=print):
    """The chain's .noise at the model's worst point and at tt, 27 C."""
    _, (name, temp, mode) = worst_noise(sizing, tables, values, card, corners)
    points = [(name, temp, mode)]
    if (name, temp, mode) != (*NOMINAL, "simulated"):
        points.append((*NOMINAL, "simulated"))
    found = []
    for name, temp, mode in points:
        say(f"chaincheck: .noise at {name}, {temp:g} C, {mode} resistance")
        corner = reference.corner_by_name(name)
        found.append(noise_check(sizing, kit, tables, values, card, corner, temp, mode,
                                 Path(folder) / f"noise_{name}_{temp:g}_{mode}"))
    return found


# Mismatch


@dataclass
class SigmaRow:
    name: str
    model: float
    sampled: float
    low: float
    high: float
    passed: bool


@dataclass
class MismatchCheck:
    seeds: tuple
    codes: tuple
    carry: tuple
    switched: int
    step_model: float
    step_mean: float
    rows: list
    passed: bool


def sigma_row(name, model, sampled, samples):
    low, high = budget.sigma_bounds(samples, CONFIDENCE)
    return SigmaRow(name, model, sampled, low, high, budget.sigma_agrees(model, sampled, samples, CONFIDENCE))


def worst_carry(sizing, unit_sigma):
    """The codes of the carry that budget.carry_steps names as worst, and the units that switch there."""
    _, _, where = budget.carry_steps(sizing.counts["base"], unit_sigma)
    if where is None:
        raise CheckError("the carry steps name no worst carry")
    return (where, where + 1), sum(set(budget.legs(where)) ^ set(budget.legs(where + 1)))


def read_codes(run, text, codes):
    """OUT0 and OUT1 (A) at every code of one sample's log, refusing a garbled line or a missing code."""
    found = {}
    for key, fields, line in spice.results(run, text):
        if key != "code" or len(fields) != 3:
            raise spice.SpiceError(f"{run.log}: line {line}: garbled result")
        try:
            code = int(fields[0])
        except ValueError:
            raise spice.SpiceError(f"{run.log}: line {line}: garbled code '{fields[0]}'") from None
        found[code] = tuple(abs(spice.number(run, line, token)) for token in fields[1:])
    missing = [code for code in codes if code not in found]
    if missing:
        raise spice.SpiceError(f"{run.log}: no result at code(s) {', '.join(map(str, missing))}")
    for code, (first, second) in found.items():
        if not (first > 0 and second > 0):
            raise spice.SpiceError(f"{run.log}: no output current at code {code}")
    return found


def run_samples(sizing, kit, seeds, codes, folder, jobs=2):
    """Run the two-leg chain in the mismatch corner once a seed at every code, and return each seed's currents."""
    runs = [spice.Run(f"sample{seed}", block.mismatch_netlist(sizing, kit, seed, codes=codes),
                      Path(folder) / f"sample{seed}") for seed in seeds]
    logs = spice.execute_all(runs, jobs, say=lambda line: None)
    return [read_codes(run, logs[run.name], codes) for run in runs]


def mismatch_rows(sizing, samples, carry, switched, model_out, model_legs, unit_sigma):
    """OUT0, leg ratio and worst-carry step sigma of the samples against the model."""
    if len(samples) < 2:
        raise CheckError(f"{len(samples)} sample(s) give no sigma")
    code = sizing.counts["code"]
    outputs = [sample[code][0] for sample in samples]
    ratios = [sample[code][1] / sample[code][0] for sample in samples]
    steps = [sample[carry[1]][0] / sample[carry[0]][0] - 1 for sample in samples]
    units = sizing.dac_units(carry[0])
    model_step = unit_sigma * math.sqrt(switched) / units
    step_sigma = statistics.stdev(steps)
    rows = [sigma_row(f"OUT0 at code {code}", model_out, sampled_sigma(outputs), len(samples)),
            sigma_row(f"OUT1 against OUT0 at code {code}", model_legs, sampled_sigma(ratios), len(samples)),
            sigma_row(f"step from code {carry[0]} to {carry[1]}", model_step, step_sigma, len(samples))]
    return rows, 1 / units, statistics.mean(steps)


def mismatch_check(sizing, kit, tables, values, card, folder, jobs=2, samples=SAMPLES, say=print):
    """OUT0 sigma, leg ratio sigma and the worst carry's step sigma against samples of the chain at tt, 27 C."""
    if not sizing.full:
        raise CheckError(f"{sizing.source}: the Monte Carlo check needs a block sizing with a DAC")

    # find the worst carry from the DAC unit's sigma at tt, 27 C
    circuit = reference.biased(sizing, tables, values, card, reference.corner_by_name(NOMINAL[0]), NOMINAL[1])
    unit_sigma = circuit.units["MD"]["sigma_id"]
    carry, switched = worst_carry(sizing, unit_sigma)
    codes = tuple(sorted({*carry, sizing.counts["code"]}))

    # run every seed at both codes of the carry and at the sizing's own code
    seeds = tuple(range(FIRST_SEED, FIRST_SEED + samples))
    say(f"chaincheck: {samples} samples of the chain at codes {', '.join(map(str, codes))}")
    found = run_samples(sizing, kit, seeds, codes, folder, jobs)

    # compare each sigma with the model's
    model_out = budget.output_sigma(circuit, kit, sizing)
    model_legs = math.sqrt(2) * budget.output_sigma(circuit, kit, sizing, {"MNO0", "RO"})
    rows, step_model, step_mean = mismatch_rows(sizing, found, carry, switched, model_out, model_legs, unit_sigma)
    return MismatchCheck(seeds, codes, carry, switched, step_model, step_mean, rows, all(row.passed for row in rows))


# Headroom


@dataclass
class HeadroomRow:
    group: str
    model: float
    chain: float
    passed: bool


@dataclass
class HeadroomCheck:
    corner: str
    temp: float
    mode: str
    code: int
    rows: list
    least_model: tuple
    least_chain: tuple
    meets_limit: bool
    stretched: list
    passed: bool


def trim_codes(sizing, tables, values, card, corners):
    """Each corner's and resistor mode's trim code at 27 C and 1.2 V, or the sizing's own where none trims."""
    codes = {}
    for corner in corners:
        for mode in reference.MODES:
            code = budget.trim_code(sizing, tables, values, card, corner, mode)[0] if sizing.full else None
            codes[corner.name, mode] = code if code is not None else sizing.counts.get("code")
    return codes


def headroom_points(sizing, tables, values, card, corners, codes, vdd=budget.LOW):
    """VDS - VDSAT of every group at every corner, temperature and resistor mode, as (margin, where) points."""
    points = []
    for corner in corners:
        for temp in reference.TEMPERATURES:
            for mode in reference.MODES:
                code = codes.get((corner.name, mode))
                point = reference.biased(sizing, tables, values, card, corner, temp, vdd, mode, code, refuse_triode=False)
                margins = reference.headroom_margins(sizing, tables, corner, temp, vdd, point.voltages, point.currents)
                points += [(margin, (group, corner.name, temp, mode, code)) for group, margin in margins.items()]
    return points


def headroom_rows(model, chain):
    """Every group of the model against the chain's operating point, refusing a group the chain lacks."""
    rows = []
    for group, margin in model.items():
        device = CHAIN_DEVICE.get(group, group)
        if device not in chain:
            raise CheckError(f"the chain's operating point has no {device} for group {group}")
        rows.append(HeadroomRow(group, margin, chain[device], within_headroom(margin, chain[device])))
    return rows


def headroom_check(sizing, kit, tables, values, card, corners, folder, vdd=budget.LOW, say=print):
    """The chain's operating point at the model's least headroom, group by group against the model."""
    # find the least headroom, as the budget does, at each corner's trim code
    codes = trim_codes(sizing, tables, values, card, corners)
    points = headroom_points(sizing, tables, values, card, corners, codes, vdd)
    least, (group, name, temp, mode, code) = worst_point(points, min)
    expected = budget.least_headroom(budget.headroom_points(sizing, tables, values, card, corners, codes, vdd=vdd))
    if abs(expected.value - least * 1e3) > 1e-9:
        raise CheckError(f"the least headroom {least * 1e3:.3f} mV differs from the budget's {expected.value:.3f} mV")

    # run the chain's operating point there with the model's nodes and resistance
    at_code = "" if code is None else f", code {code}"
    say(f"chaincheck: operating point at {name}, {temp:g} C, {mode} resistance, {vdd:g} V{at_code}")
    corner = reference.corner_by_name(name)
    point = reference.biased(sizing, tables, values, card, corner, temp, vdd, mode, code, refuse_triode=False)
    model = reference.headroom_margins(sizing, tables, corner, temp, vdd, point.voltages, point.currents)
    folder = Path(folder)
    chained, stretched = chain_sizing(sizing, kit, values, card, corner, temp, mode, folder)
    chain = block.run_headroom(chained, kit, chain_library(corner), temp, vdd, folder, code, nodes=point.voltages)
    rows = headroom_rows(model, chain)
    least_chain = worst_point([(row.chain, row.group) for row in rows], min)
    return HeadroomCheck(name, temp, mode, code, rows, (least, group), least_chain,
                         least_chain[0] >= budget.HEADROOM, stretched, all(row.passed for row in rows))
