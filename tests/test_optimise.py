# Least-area search

import math
from pathlib import Path

import numpy as np
import pytest

from fukrel import block, optimise, reference

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "tests" / "cases" / "first_core.toml"


def check(name, value, limit, sense="max"):
    return optimise.Check(name, value, limit, sense, "here")


@pytest.mark.parametrize("name, value, limit, sense, meets", [
    ("noise_100hz", optimise.NOISE_TARGET * 1.01, optimise.NOISE_TARGET, "max", False),
    ("noise_100hz", optimise.NOISE_TARGET * 0.99, optimise.NOISE_TARGET, "max", True),
    ("carry_step_pct", 1.01, optimise.CARRY_MAX, "max", False),
    ("carry_step_pct", 0.99, optimise.CARRY_MAX, "max", True),
    ("headroom_mv", 49.0, 50.0, "min", False),
    ("headroom_mv", 51.0, 50.0, "min", True),
    ("core_headroom_mv", 49.0, 50.0, "min", False),
    ("core_headroom_mv", 51.0, 50.0, "min", True),
    ("leg_ratio_sigma_pct", 0.81, optimise.LEG_SIGMA_MAX, "max", False),
    ("leg_ratio_sigma_pct", 0.79, optimise.LEG_SIGMA_MAX, "max", True),
    ("line_pct_per_v", 2.51, optimise.LINE_MAX, "max", False),
    ("line_pct_per_v", 2.49, optimise.LINE_MAX, "max", True),
    ("trim_room", 1, optimise.TRIM_ROOM, "min", False),
    ("trim_room", 2, optimise.TRIM_ROOM, "min", True),
    ("phase_margin_deg", 44.9, optimise.PHASE_MARGIN_MIN, "min", False),
    ("phase_margin_deg", 45.1, optimise.PHASE_MARGIN_MIN, "min", True),
    ("startup_share", 1.01e-3, optimise.STARTUP_SHARE_MAX, "max", False),
    ("startup_share", 0.99e-3, optimise.STARTUP_SHARE_MAX, "max", True),
    ("instances", 501, optimise.INSTANCE_MAX, "max", False),
    ("instances", 500, optimise.INSTANCE_MAX, "max", True),
    ("area_um2", 20010.0, optimise.AREA_LIMIT, "max", False),
    ("area_um2", 19990.0, optimise.AREA_LIMIT, "max", True),
])
def test_each_limit_just_inside_and_just_past(name, value, limit, sense, meets):
    found = check(name, value, limit, sense)
    print(f"check {name} = {value:g} against {limit:g}: margin {found.margin:.4g}")
    assert found.meets is meets


def test_the_noise_margin_is_in_db():
    assert check("noise_100hz", optimise.NOISE_TARGET * 10 ** 0.1, optimise.NOISE_TARGET).margin == pytest.approx(-1.0)
    assert optimise.NOISE_TARGET == pytest.approx(reference.NOISE_LIMIT / 10 ** 0.1)


def test_the_worst_check_in_both_orders():
    low, high = check("headroom_mv", 49.0, 50.0, "min"), check("line_pct_per_v", 1.0, optimise.LINE_MAX)
    assert optimise.worst_check([low, high]) is low
    assert optimise.worst_check([high, low]) is low
    with pytest.raises(optimise.SearchError):
        optimise.worst_check([optimise.Check("tc_ppm_per_c", 1.0, 1500.0, "max", "here", bound=False)])


def test_the_core_headroom_is_apart_from_the_block():
    # the DAC and the output mirror are block groups, the start-up branch is neither
    sizing = block.load(ROOT / "sizing" / "fukrel_iref.toml")
    groups = optimise.core_groups(sizing)
    assert {"MN1", "MN2", "MA", "MP1", "MP2", "MP3", "copy"} <= groups
    assert not groups & {"DAC", "MNX", "MNO0", "MSU", "MNC", "MPU1"}


def test_a_core_miss_ranks_with_the_trim():
    # a core headroom or phase margin miss costs a stage, as a trim miss does
    trim = [optimise.Check("trim_room", 1, 2, "min", "here", stage=1)]
    core = [optimise.Check("core_headroom_mv", 40.0, 50.0, "min", "here", stage=1)]
    block_only = [optimise.Check("headroom_mv", -100.0, 50.0, "min", "here", stage=2)]
    assert optimise.score(core, "noise")[0] > optimise.score(block_only, "noise")[0]
    assert optimise.score(trim, "noise")[0] > optimise.score(block_only, "noise")[0]


def summary(objective, feasible=True, cause=""):
    return optimise.Summary((objective,), objective, feasible, cause)


def test_the_best_point_from_unequal_areas_in_both_orders():
    small, large = summary(9000.0), summary(12000.0)
    assert optimise.best_of([small, large]) is small
    assert optimise.best_of([large, small]) is small


def test_a_point_that_cannot_be_evaluated_is_never_the_best():
    dropped = summary(optimise.INFEASIBLE * optimise.UNEVALUATED, False, optimise.CAUSES[0])
    missed = summary(optimise.INFEASIBLE * 2, False)
    assert optimise.best_of([dropped, missed]) is None
    assert optimise.best_of([dropped, summary(19000.0)]).objective == 19000.0


class Stub(optimise.Problem):
    """A problem whose checks are given, so that the penalty can be read without tables."""

    def __init__(self, outcome):
        self.variables = (optimise.Variable("a", 0, 3),)
        self.objective, self.area_cap = "area", None
        self.outcome = outcome

    def checks(self, x, early=True):
        if isinstance(self.outcome, Exception):
            raise self.outcome
        return {}, self.outcome


def test_a_point_that_cannot_be_evaluated_names_its_cause():
    found = Stub(reference.NoState("no state", "tt")).summary(np.array([1.0]))
    assert not found.feasible and found.cause == "no intended state"
    found = Stub(reference.ModelError("no device table for x at tt, 27 C")).summary(np.array([1.0]))
    assert found.cause == "missing table"
    found = Stub(reference.ModelError("the loop equation of the core does not solve")).summary(np.array([1.0]))
    assert found.cause == "failed solve"
    assert found.objective > Stub([check("instances", 900, 500)]).summary(np.array([1.0])).objective


def test_a_point_that_passes_more_stages_ranks_ahead():
    early = [check("instances", 501, 500)]
    late = [check("instances", 400, 500), optimise.Check("headroom_mv", -100.0, 50.0, "min", "here", stage=2)]
    early_found, late_found = Stub(early).summary(np.array([0.0])), Stub(late).summary(np.array([0.0]))
    print(f"check penalty: stopped at area {early_found.objective:.3g}, at headroom {late_found.objective:.3g}")
    assert late_found.objective < early_found.objective
    met = Stub([check("area_um2", 15000.0, 20000.0), check("instances", 400, 500)]).summary(np.array([0.0]))
    assert met.feasible and met.objective == 15000.0


class Bowl:
    """A cheap problem with one integer and one continuous variable and a point it cannot evaluate."""

    variables = (optimise.Variable("n", 0, 20), optimise.Variable("x", 0.0, 4.0, False))

    def summary(self, x):
        key = tuple(optimise.decode(self.variables, x).values())
        n, value = key
        if n == 13:
            return optimise.Summary(key, optimise.INFEASIBLE * optimise.UNEVALUATED, False, "failed solve")
        area = (n - 7) ** 2 + (value - 1.3) ** 2 + 100
        return optimise.Summary(key, area, True, "", area, 1e-13, "area_um2", 1.0)


def test_a_fixed_seed_gives_the_same_result_twice():
    found = [optimise.Search(Bowl(), 4, 5, seed=11, say=lambda line: None).run() for _ in range(2)]
    print(f"check seeded search: {found[0].best.key} after {found[0].evaluations} evaluations")
    assert found[0].best.key == found[1].best.key
    assert found[0].evaluations == found[1].evaluations
    assert found[0].best.key[0] == 7
    assert found[0].dropped == found[1].dropped


def test_points_that_cannot_be_evaluated_are_counted_by_cause():
    search = optimise.Search(Bowl(), 3, 5, seed=3, say=lambda line: None)
    outcome = search.run()
    assert set(outcome.dropped) == set(optimise.CAUSES)
    assert outcome.dropped["failed solve"] == sum(1 for key in search.seen if key[0] == 13) or \
        outcome.dropped["failed solve"] >= 1
    assert outcome.best.key[0] != 13


@pytest.mark.parametrize("bound, message", [
    ("mn1=8:2", "lower bound is above"),
    ("kappa=1:2", "not a variable"),
    ("mn1=one:2", "not NAME=LOW:HIGH"),
    ("mn1=1.5:4", "whole numbers"),
    ("mn1=0:4", "may range over"),
])
def test_a_garbled_configuration_fails(bound, message):
    with pytest.raises(optimise.SearchError, match=message):
        optimise.variables_of(block.VARIANT, [bound])


def test_a_bound_narrows_its_variable():
    found = {variable.name: variable for variable in optimise.variables_of(block.VARIANT, ["mn1=2:4"])}
    assert (found["mn1"].low, found["mn1"].high) == (2.0, 4.0)
    with pytest.raises(optimise.SearchError, match="no search"):
        optimise.variables_of("nokit")


def test_decode_rounds_integers_and_lengths():
    variables = (optimise.Variable("mn1", 1, 8), optimise.Variable("segment_length", 1.0, 32.0, False, 0.05),
                 optimise.Variable("mirror_drop", 0.05, 0.3, False, 0.005))
    assert optimise.decode(variables, [2.6, 3.337, 0.1234]) == {"mn1": 3, "segment_length": 3.35, "mirror_drop": 0.125}


def test_resistance_between_simulated_lengths():
    values = {("tt", "res", 2.0, 27.0): 200.0, ("tt", "res", 4.0, 27.0): 400.0}
    optimise.add_length(values, "res", 3.0)
    assert values[("tt", "res", 3.0, 27.0)] == pytest.approx(300.0)
    with pytest.raises(reference.ModelError, match="outside"):
        optimise.add_length(values, "res", 5.0)


def test_leakage_is_read_in_its_log():
    table = {"tt": [1e-9 * 10 ** -step for step in range(len(optimise.LEAK_SOURCES))]}
    middle = (optimise.LEAK_SOURCES[0] + optimise.LEAK_SOURCES[1]) / 2
    assert optimise.leakage(table, "tt", middle) == pytest.approx(math.sqrt(1e-9 * 1e-10))
    with pytest.raises(KeyError):
        optimise.leakage(table, "ss", middle)


def point_of(base):
    n, p = optimise.NMOS_UNITS, optimise.PMOS_UNITS
    return dict(nmos_unit=n.index((5.0, 4.0)), ma_unit=n.index((5.0, 4.0)), pmos_unit=p.index((10.0, 4.0)), mn1=2,
                mn2=16, ma=4, mp1=2, mp2=1, mp3=4, dac_unit=0, series_unit=2, mirror_unit=n.index((10.0, 1.0)),
                base=112, code=28, mnx=4, mnx_segments=2, mirror_resistor=0, mirror_length=2.0, compensation=2, segments=3,
                segment_length=8.0, mno=8, mno_segments=1)


def test_instances_by_hand():
    base = block.load(CORE)
    sizing = optimise.to_sizing(optimise.sizing_data(base, point_of(base)))

    # core: 2 + 16 + 4 + 2 + 1 + 4 + 3 series, 3 segments, 2 capacitors, start-up 3 + nf 4 on MNC
    core = 2 + 16 + 4 + 2 + 1 + 4 + 3 + 3 + 2 + 3 + 4
    dummies = 6 + 6 + 2 + 2

    # DAC: base of 112 units of 1 um as 6 devices, its series as 56, 63 switched units and 63 switches
    dac = math.ceil(112 * 1 / 20) + math.ceil(112 * 10 / 20) + 2 * 63 + optimise.DAC_DUMMIES + optimise.INVERTER_DEVICES
    mirror = 4 + 4 * 8 + optimise.MIRROR_DUMMIES + 2 + 4 * 1 + 2 * 5
    print(f"check instances: {optimise.instance_count(sizing)}, by hand {core + dummies + dac + mirror}")
    assert optimise.instance_count(sizing) == core + dummies + dac + mirror


def test_a_written_sizing_reads_back(tmp_path):
    base = block.load(CORE)
    data = optimise.sizing_data(base, point_of(base))
    path = tmp_path / "size.toml"
    optimise.write_sizing(path, data, "fukrel size --generations 1", feasible=False)
    text = path.read_text()
    assert "Written by `fukrel size --generations 1`" in text and "misses a constraint" in text
    sizing = block.load(path)
    direct = optimise.to_sizing(data)
    print(f"check round trip: k {sizing.k:g}, mn2 {sizing.counts['mn2']}")
    assert sizing.k == pytest.approx(16.0)
    assert {key: sizing.counts[key] for key in direct.counts} == direct.counts
    assert sizing.units == direct.units


CASES = ROOT / "tests" / "cases" / "optimise"


@pytest.mark.parametrize("path, study", [(CORE, 71.4), (CASES / "replica_first_search.toml", 50.6),
                                         (CASES / "noise_capped.toml", -34.9)])
def test_the_phase_margin_against_the_core_study(path, study):
    # the core study's double injection at tt, 27 C, 1.2 V: study/results for fukrel_core, and runs of
    # study/core_study.py --sizing on the two searched sizings
    corner = reference.corner_by_name("tt")
    sizing, kit, tables, values, card = reference.context(path, [corner], say=lambda line: None)
    circuit = reference.biased(sizing, tables, values, card, corner, 27.0, 1.2)
    found = optimise.phase_margin(sizing, circuit)
    print(f"check phase margin of {path.name} at tt, 27 C: model {found + optimise.PHASE_MARGIN_MODEL_ERROR:.1f} "
          f"degrees less {optimise.PHASE_MARGIN_MODEL_ERROR:g}, core study {study}")
    if study >= optimise.PHASE_MARGIN_MIN:
        assert found <= study <= found + optimise.PHASE_MARGIN_MODEL_ERROR
    else:
        assert found < optimise.PHASE_MARGIN_MIN


@pytest.mark.parametrize("code, low, high, room", [
    (1, 9e-6, 12e-6, 1), (62, 9e-6, 12e-6, 1), (30, 9e-6, 12e-6, 30),
])
def test_the_trim_room(code, low, high, room):
    assert optimise.trim_room(code, low, high) == room


def test_the_trim_room_outside_the_range_counts_the_missing_codes():
    step = 0.05e-6
    high = optimise.budget.TRIM_CURRENT - 2 * step
    low = high - 63 * step
    print(f"check trim room two codes short at the top: {optimise.trim_room(None, low, high):.3f}")
    assert optimise.trim_room(None, low, high) == pytest.approx(-2.0)
    low = optimise.budget.TRIM_CURRENT + 3 * step
    assert optimise.trim_room(None, low, low + 63 * step) == pytest.approx(-3.0)
    with pytest.raises(reference.ModelError):
        optimise.trim_room(None, 12e-6, 9e-6)
