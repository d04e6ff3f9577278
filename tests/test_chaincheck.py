# Second simulations of a block sizing

import importlib.util
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from fukrel import FukrelError, block, budget, chaincheck, kit as kit_module, reference, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "chaincheck"
KIT = kit_module.load("sky130A")
SIZING = block.load(CASES / "block.toml")


def parts(total, flicker_share=0.9):
    return {"flicker": [flicker_share * total, 0.0], "thermal": [(1 - flicker_share) * total, 0.0]}


def noise(shares):
    total = sum(value for value in shares.values())
    return SimpleNamespace(rel_noise=(total, total / 10), shares={group: parts(value) for group, value in shares.items()})


# Tolerances


@pytest.mark.parametrize("decibels, inside", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_noise_just_inside_and_past_1_db(decibels, inside):
    chain = 1e-12
    model = chain * 10 ** (decibels / 10)
    print(f"check {decibels:+.2f} dB: within {chaincheck.within_db(model, chain)}")
    assert chaincheck.within_db(model, chain) is inside


@pytest.mark.parametrize("decibels, passed", [(0.99, True), (1.01, False)])
def test_a_group_past_1_db_fails_the_noise_check(decibels, passed):
    chain = noise({"MN1": 6e-13, "MP2": 3e-13, "MA": 1e-13})
    model = noise({"MN1": 6e-13, "MP2": 3e-13 * 10 ** (decibels / 10), "MA": 1e-13})
    totals, rows = chaincheck.noise_rows(model, chain)
    status = {row.group: row.status for row in rows}
    print(f"check MP2 at {decibels:+.2f} dB: {status}, total {totals[0].difference_db:+.3f} dB")
    assert status["MP2"] == ("within" if passed else "outside")
    assert chaincheck.noise_passed(totals, rows) is passed


@pytest.mark.parametrize("share, passed", [(0.9e-3, True), (1.1e-3, False)])
def test_a_group_off_by_3_db_passes_only_below_the_negligible_share(share, passed):
    chain = noise({"MN1": 1e-12 * (1 - share), "MA": 1e-12 * share})
    model = noise({"MN1": 1e-12 * (1 - share), "MA": 1e-12 * share / 2})
    totals, rows = chaincheck.noise_rows(model, chain)
    row = [row for row in rows if row.group == "MA"][0]
    print(f"check MA at share {share:g}, {row.difference_db:+.2f} dB: {row.status}")
    assert row.status == ("negligible" if passed else "outside")
    assert chaincheck.noise_passed(totals, rows) is passed


def test_a_group_the_model_lacks_fails_above_the_negligible_share():
    chain = noise({"MN1": 9.9e-13, "MS1": 1e-14})
    model = noise({"MN1": 9.9e-13})
    totals, rows = chaincheck.noise_rows(model, chain)
    print(f"check MS1 not in the model: {[(row.group, row.status) for row in rows]}")
    assert [row.status for row in rows if row.group == "MS1"] == ["outside"]
    assert not chaincheck.noise_passed(totals, rows)


@pytest.mark.parametrize("noise_value", [0.0, -1e-12, float("nan")])
def test_noise_that_is_not_positive_cannot_be_compared(noise_value):
    with pytest.raises(chaincheck.CheckError):
        chaincheck.within_db(noise_value, 1e-12)


@pytest.mark.parametrize("side", ["low", "high"])
@pytest.mark.parametrize("nudge, passed", [(1e-6, True), (-1e-6, False)])
def test_sigma_just_inside_and_past_the_chi_square_bounds(side, nudge, passed):
    low, high = budget.sigma_bounds(40)
    ratio = low * (1 + nudge) if side == "low" else high * (1 - nudge)
    row = chaincheck.sigma_row("OUT0", 0.02, 0.02 * ratio, 40)
    print(f"check sigma ratio {ratio:.6f} against {low:.4f} to {high:.4f}: {row.passed}")
    assert row.passed is passed


@pytest.mark.parametrize("difference, passed", [(0.0199, True), (-0.0199, True), (0.0201, False), (-0.0201, False)])
def test_headroom_just_inside_and_past_20_mv(difference, passed):
    rows = chaincheck.headroom_rows({"MP1": 0.2, "DAC": 0.1}, {"MP1": 0.2 + difference, "MD": 0.1})
    print(f"check MP1 headroom {difference * 1e3:+.1f} mV: {rows[0].passed}")
    assert rows[0].passed is passed and rows[1].passed


def test_a_group_missing_from_the_operating_point_fails():
    with pytest.raises(chaincheck.CheckError, match="no MNO for group MNO0"):
        chaincheck.headroom_rows({"MNO0": 0.1}, {"MNX": 0.3})


# Worst points


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_point_in_either_order(order):
    points = [(2.1e-12, ("sf", -40.0, "card")), (1.8e-12, ("tt", 27.0, "simulated")),
              (1.9e-12, ("ss", 85.0, "simulated"))][::order]
    print(f"check worst of {[point[1][0] for point in points]}")
    assert chaincheck.worst_point(points, max)[1] == ("sf", -40.0, "card")
    assert chaincheck.worst_point(points, min)[1] == ("tt", 27.0, "simulated")


@pytest.mark.parametrize("points", [[], [(float("nan"), "tt"), (0.1, "ss")], [("0.1", "tt")]])
def test_no_worst_point_of_an_empty_or_garbled_list(points):
    with pytest.raises(chaincheck.CheckError):
        chaincheck.worst_point(points, min)


@pytest.mark.parametrize("unit_sigma, carry, switched", [(0.0, (0, 1), 1), (0.0114, (7, 8), 15),
                                                          (0.05, (31, 32), 63)])
def test_the_worst_carry_follows_the_unit_sigma(unit_sigma, carry, switched):
    sizing = block.load(CASES / "block.toml")
    sizing.counts["base"] = 119
    found = chaincheck.worst_carry(sizing, unit_sigma)
    print(f"check worst carry at {unit_sigma * 100:g} % unit sigma: {found}")
    assert found == (carry, switched)


# Missing and garbled runs


def test_a_good_sample_log_reads():
    run = spice.Run("sample1", "", CASES)
    found = chaincheck.read_codes(run, (CASES / "sample_good.out").read_text(), (7, 8, 32))
    print(f"check sample: {found}")
    assert found[8] == pytest.approx((9.95012e-6, 9.98765e-6))


@pytest.mark.parametrize("name, message", [("sample_garbled.out", "non-finite"),
                                           ("sample_missing_code.out", "no result at code")])
def test_a_garbled_or_short_sample_log_fails(name, message, tmp_path, monkeypatch):
    text = (CASES / name).read_text()
    monkeypatch.setattr(spice, "execute", lambda run: text)
    with pytest.raises(spice.SpiceError, match=message):
        chaincheck.run_samples(SIZING, KIT, (1, 2), (7, 8, 32), tmp_path)


def test_a_missing_sample_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "execute", lambda run: (_ for _ in ()).throw(
        spice.SpiceError(f"{run.log}: no end marker, the run stopped at before the first step")))
    with pytest.raises(spice.SpiceError, match="no end marker"):
        chaincheck.run_samples(SIZING, KIT, (1,), (7, 8, 32), tmp_path)


def chain_log(sizing):
    lines = ["FUKREL out_current -1.0e-05", "FUKREL nodes 0.6 0.5 0.5 0.1"]
    lines += [f"FUKREL body {name} 2900 3000" for _, name, _, _ in block.segments(sizing)]
    return "\n".join(lines + [spice.END_MARKER]) + "\n"


@pytest.mark.parametrize("raw, message", [(None, "noise output missing"), ("garbled_raw.txt", "values for 2 points")])
def test_a_missing_or_garbled_raw_file_fails(raw, message, tmp_path, monkeypatch):
    model = SimpleNamespace(voltages=None, rel_noise=(1e-12, 1e-13), shares={}, out_current=1e-5)
    monkeypatch.setattr(reference, "evaluate", lambda *args, **kwargs: model)

    def execute(run):
        if raw:
            shutil.copy(CASES / raw, run.folder / "chain_noise.raw")
        return chain_log(SIZING)

    monkeypatch.setattr(spice, "execute", execute)
    corner = reference.corner_by_name("tt")
    with pytest.raises(spice.SpiceError, match=message):
        chaincheck.noise_check(SIZING, KIT, None, None, None, corner, 27.0, "simulated", tmp_path)


def test_a_check_that_cannot_run_is_a_failed_check():
    spec = importlib.util.spec_from_file_location("optimiser_checks", ROOT / "scripts" / "optimiser_checks.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)

    def broken():
        raise FukrelError("chain_noise.raw: noise output missing")

    outcomes = []
    assert script.run("noise", broken, outcomes) is None
    print(f"check a broken check: {outcomes}")
    assert outcomes[0][1] is False and "noise output missing" in outcomes[0][2]
