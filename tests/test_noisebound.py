# Noise bound search

from pathlib import Path

import pytest

from fukrel import block, noisebound

SIZING = Path(__file__).resolve().parent.parent / "sizing" / "fukrel_core.toml"


def test_gate_area_of_the_core_by_hand():
    core = block.load(SIZING)
    # 21 NMOS units of 5 x 4, 9 PMOS units of 10 x 4, 5 series units of 10 x 0.5, 4 capacitors of 10 x 15
    hand = 21 * 20 + 9 * 40 + 5 * 5 + 4 * 150
    dummies = 6 * 20 + 6 * 40 + 2 * 5
    print(f"check gate area: {noisebound.gate_area(core):g} um2, by hand {hand} um2")
    assert noisebound.gate_area(core) == pytest.approx(hand)
    assert noisebound.gate_area(core, dummies=True) == pytest.approx(hand + dummies)


def test_a_written_sizing_reads_back(tmp_path):
    core = block.load(SIZING)
    point = {"nmos_unit": 0, "pmos_unit": 1, "dac_unit": 2, "mirror_unit": 3, "mn1": 2, "k": 4, "mp2": 3, "ma": 2,
             "mp3": 2, "segments": 3, "segment_length": 2, "base": 112, "mnx": 4, "mnx_segments": 2, "mno": 8, "mno_segments": 1}
    data = noisebound.sizing_data(core, point)
    path = tmp_path / "bound.toml"
    noisebound.write_sizing(path, data, "fukrel noisebound --iterations 1", feasible=False)
    text = path.read_text()
    assert "Made by `fukrel noisebound --iterations 1`" in text and "misses a constraint" in text
    sizing = block.load(path)
    direct = noisebound.to_sizing(data)
    print(f"check round trip: mn2 {sizing.counts['mn2']}, k {sizing.k:g}")
    assert sizing.counts["mn2"] == 2 * 4 * 3 and sizing.k == 4
    assert sizing.counts == direct.counts
    assert sizing.units == direct.units
    assert noisebound.gate_area(sizing) == pytest.approx(noisebound.gate_area(direct))


def outcome(noise, headroom=0.1, current=10e-6, area=5000.0):
    return noisebound.Outcome(area, noise, "tt, 27 C", headroom, "MN1", current, [])


@pytest.mark.parametrize("noise, misses", [(noisebound.NOISE_TARGET * 1.01, True), (noisebound.NOISE_TARGET * 0.99, False)])
def test_the_noise_target_of_the_area_search(noise, misses):
    problem = noisebound.Problem(None, None, None, None, [block_corner()])
    assert (sum(problem.violations(outcome(noise))) > 0) is misses


@pytest.mark.parametrize("headroom, misses", [(0.049, True), (0.051, False)])
def test_the_headroom_constraint(headroom, misses):
    problem = noisebound.Problem(None, None, None, None, [block_corner()])
    assert (sum(problem.violations(outcome(1e-13, headroom=headroom))) > 0) is misses


@pytest.mark.parametrize("current, misses", [(10.6e-6, True), (9.4e-6, True), (10.4e-6, False), (9.6e-6, False)])
def test_the_output_current_constraint(current, misses):
    problem = noisebound.Problem(None, None, None, None, [block_corner()])
    assert (sum(problem.violations(outcome(1e-13, current=current))) > 0) is misses


@pytest.mark.parametrize("area, misses", [(10100.0, True), (9900.0, False)])
def test_the_area_cap_of_the_noise_search(area, misses):
    problem = noisebound.Problem(None, None, None, None, [block_corner()], objective="noise", area_cap=10000.0)
    assert (sum(problem.violations(outcome(5e-12, area=area))) > 0) is misses


def test_a_point_the_model_cannot_bias_misses():
    problem = noisebound.Problem(None, None, None, None, [block_corner()])
    assert sum(problem.violations(None)) > 0


def block_corner():
    from fukrel import reference

    return reference.Corner("tt", "tt", "nom")
