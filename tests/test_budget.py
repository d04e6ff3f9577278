# Block budgets

import math
from pathlib import Path

import pytest

from fukrel import block, budget, cli, kit as kit_module, reference

ROOT = Path(__file__).resolve().parent.parent
KIT = kit_module.load("sky130A")


@pytest.mark.parametrize("margin, meets", [(0.049, False), (0.051, True)])
def test_headroom_just_past_the_limit(margin, meets):
    figure = budget.Figure("headroom_mv", margin * 1e3, budget.HEADROOM * 1e3, "min", "MNO0 at a 0.4 V output")
    print(f"check headroom {margin * 1e3:g} mV: margin {figure.margin:+.1f} mV")
    assert figure.meets is meets


@pytest.mark.parametrize("step, meets", [(1.01, False), (0.99, True)])
def test_carry_step_just_past_the_limit(step, meets):
    assert budget.Figure("carry_step_pct", step, budget.CARRY_LIMIT, "max", "code 31 to 32").meets is meets


def test_the_carry_step_by_hand():
    nominal, worst, where = budget.carry_steps(112, 0.0)
    assert nominal == pytest.approx(100 / 112) and where == 0
    nominal, worst, where = budget.carry_steps(112, 0.01)
    # the units that switch from code c to c + 1 number c XOR (c + 1), 63 at the carry from 31 to 32
    hand = max(100 / (112 + code) * (1 + 3 * 0.01 * math.sqrt(code ^ (code + 1))) for code in range(63))
    assert worst == pytest.approx(hand, rel=1e-9)
    print(f"check carry at 1 % unit sigma: {worst:.3f} % from code {where}")


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_point_in_either_order(order):
    points = [(0.12, "tt, 27 C"), (0.18, "sf, -40 C"), (0.15, "ss, 85 C")][::order]
    assert budget.extreme(points, max)[1] == "sf, -40 C"
    assert budget.extreme(points, min)[1] == "tt, 27 C"
    with pytest.raises(budget.BudgetError):
        budget.extreme([], max)


def test_a_code_past_the_range_is_reported(monkeypatch):
    # OUT0 grows by 0.1 uA a code from 3 uA, so 10 uA would need code 70
    monkeypatch.setattr(budget, "output_at", lambda *args: 3e-6 + 0.1e-6 * args[-1])
    code, low, high = budget.trim_code(None, None, None, None, None, "simulated")
    print(f"check trim range: code {code}, OUT0 {low * 1e6:.2f} to {high * 1e6:.2f} uA")
    assert code is None and high < budget.TRIM_CURRENT
    monkeypatch.setattr(budget, "output_at", lambda *args: 4e-6 + 0.1e-6 * args[-1])
    code, _, _ = budget.trim_code(None, None, None, None, None, "simulated")
    assert code == 60


def test_the_legs_at_the_carry():
    assert budget.legs(31) == [1, 2, 4, 8, 16] and budget.legs(32) == [32]


def test_the_core_budget_command(capsys):
    assert cli.main(["budget", str(ROOT / "tests" / "cases" / "first_core.toml")]) == 0
    text = capsys.readouterr().out
    names = [line.split(" = ")[0] for line in text.splitlines() if " = " in line and not line.startswith("#")]
    print(f"check core budget: {names}")
    assert {"copy_sigma_pct", "line_pct_per_v", "area_um2", "headroom_mv"} <= set(names)


def test_a_garbled_sizing_fails():
    assert cli.main(["budget", str(ROOT / "tests" / "cases" / "reference" / "wrong_key.toml")]) == 1


def test_the_resistor_sigma_by_hand():
    unit = block.Unit("res_xhigh_po_1p41", 1.41, 4.2)
    assert budget.resistor_sigma(KIT, unit) == pytest.approx(0.0464 / math.sqrt(1.41 * 4.2))


# Headroom at the low supply


def sweep(monkeypatch, margins):
    """Run the headroom sweep over three corners whose margins are given in turn."""
    corners = [reference.Corner(name, "tt", "nom") for name in ("tt", "sf", "fs")]
    given = iter(margins)
    monkeypatch.setattr(reference, "biased", lambda *args, **keywords: reference.Circuit([], 0, 0, {}, {}, 0, 0, {}))
    monkeypatch.setattr(reference, "headroom_margins", lambda *args: {"MA": next(given), "MN1": 0.4})
    return budget.headroom_points(None, None, None, None, corners, temperatures=(27.0,))


@pytest.mark.parametrize("least, meets", [(0.049, False), (0.051, True)])
def test_the_sweep_headroom_just_past_the_limit(monkeypatch, least, meets):
    points = sweep(monkeypatch, [0.2, 0.3, least, 0.25, 0.3, 0.2])
    figure = budget.least_headroom(points)
    print(f"check swept headroom {least * 1e3:g} mV: {figure.value:.1f} mV at {figure.where}")
    assert len(points) == 12 and figure.meets is meets
    assert figure.where == "MA at sf, 27 C, simulated resistance, 1.1 V"


@pytest.mark.parametrize("order", [1, -1])
def test_the_sweep_picks_the_least_in_either_order(monkeypatch, order):
    margins = [0.12, 0.08, 0.15, 0.09, 0.2, 0.11][::order]
    figure = budget.least_headroom(sweep(monkeypatch, margins))
    where = "tt, 27 C, card" if order == 1 else "fs, 27 C, simulated"
    print(f"check least headroom: {figure.value:.0f} mV at {figure.where}")
    assert figure.value == pytest.approx(80.0) and where in figure.where


@pytest.mark.parametrize("ratio, agrees", [(0.77, False), (0.79, True), (1.21, True), (1.23, False)])
def test_a_sample_sigma_just_past_the_chi_square_bounds(ratio, agrees):
    low, high = budget.sigma_bounds(40)
    print(f"check chi-square bounds of 40 samples: {low:.4f} to {high:.4f}, ratio {ratio}")
    assert low == pytest.approx(0.7788, abs=1e-3) and high == pytest.approx(1.2208, abs=1e-3)
    assert budget.sigma_agrees(0.01, 0.01 * ratio, 40) is agrees


@pytest.mark.parametrize("model, sampled, samples", [(0.0, 0.01, 40), (0.01, float("nan"), 40), (0.01, 0.01, 1)])
def test_a_sigma_that_cannot_be_compared_fails(model, sampled, samples):
    with pytest.raises(budget.BudgetError):
        budget.sigma_agrees(model, sampled, samples)


def test_the_trial_budget_has_the_leg_ratio_of_the_copies(capsys):
    assert cli.main(["budget", str(ROOT / "sizing" / "trial_long_pmos.toml")]) == 0
    lines = capsys.readouterr().out.splitlines()
    legs = [line for line in lines if line.startswith("# copy_ratio_sigma_pct at")]
    headroom = [line for line in lines if line.startswith("# headroom_mv at")]
    print(f"check trial budget: {legs} {headroom}")
    assert legs and "two PMOS copies of PG" in legs[0]
    assert headroom and "1.1 V" in headroom[0]
