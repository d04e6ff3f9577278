# Operating point count

import re
from pathlib import Path

import pytest

from fukrel import oppoints
from fukrel.oppoints import State

CASES = Path(__file__).resolve().parent / "cases" / "oppoints"
NODES = ("pg", "ng", "xd")
INTENDED = {"pg": 0.5235, "ng": 0.6011, "xd": 0.3995}


def state(source, current, **shift):
    return State(source, current, {node: INTENDED[node] + shift.get(node, 0.0) for node in NODES})


def test_states_just_together_are_one():
    first = state("a", 1.000e-6)
    second = state("b", 1.019e-6)
    assert oppoints.same_state(first, second)
    assert len(oppoints.distinct_states([first, second])) == 1


def test_states_just_apart_are_two():
    first = state("a", 1.000e-6)
    second = state("b", 1.021e-6)
    assert not oppoints.same_state(first, second)
    assert len(oppoints.distinct_states([first, second])) == 2


def test_a_node_just_apart_splits_a_state():
    first = state("a", 1.0e-6)
    second = state("b", 1.0e-6, pg=0.0108)
    third = state("c", 1.0e-6, pg=0.0100)
    assert len(oppoints.distinct_states([first, second])) == 2
    assert len(oppoints.distinct_states([first, third])) == 1


def test_a_node_near_zero_keeps_the_millivolt_floor():
    first = State("a", 1.0e-6, {"pg": 0.0002, "ng": 0.6, "xd": 0.4})
    second = State("b", 1.0e-6, {"pg": 0.0009, "ng": 0.6, "xd": 0.4})
    third = State("c", 1.0e-6, {"pg": 0.0025, "ng": 0.6, "xd": 0.4})
    assert oppoints.same_state(first, second)
    assert not oppoints.same_state(first, third)


@pytest.mark.parametrize("order", [1, -1])
def test_grouping_does_not_depend_on_order(order):
    low = state("low", 1.0e-6)
    high = state("high", 45e-6, pg=-0.45, ng=0.2, xd=0.7)
    zero = State("zero", 1e-12, dict.fromkeys(NODES, 0.0))
    bridge = [state("a", 1.00e-6), state("b", 1.015e-6), state("c", 1.03e-6)]
    found = [low, high, zero, *bridge][::order]
    groups = oppoints.distinct_states(found)
    assert [round(group[0].current * 1e6) for group in groups] == [1, 45]
    assert {s.source for s in groups[0]} == {"low", "a", "b", "c"}


def test_only_zero_states_count_none():
    zero = State("zero", 5e-9, dict.fromkeys(NODES, 0.0))
    assert len(oppoints.distinct_states([zero, zero])) == 0


def test_states_with_different_nodes_fail():
    with pytest.raises(ValueError):
        oppoints.same_state(state("a", 1e-6), State("b", 1e-6, {"pg": 0.5}))


@pytest.mark.parametrize("late_current, outcome", [
    (1.0e-6, "intended"), (1e-12, "zero"), (45e-6, "other"),
])
def test_transient_outcomes(late_current, outcome):
    intended = state("op", 1.0e-6)
    late = state("late", late_current)
    if outcome == "zero":
        late = State("late", late_current, dict.fromkeys(NODES, 0.0))
    assert oppoints.transient_outcome(late, late, intended) == outcome


def test_a_transient_still_moving_is_unsettled():
    intended = state("op", 1.0e-6)
    assert oppoints.transient_outcome(state("early", 0.9e-6), state("late", 1.0e-6), intended) == "unsettled"


def test_a_good_log_gives_every_value():
    values = oppoints.read_values(CASES / "op_good.out", ["o1_i", "o1_pg", "o1_ng", "o1_xd"])
    assert values["o1_i"] == pytest.approx(1.16679e-6)
    found = oppoints.state_from_values(values, "o1", NODES)
    assert found.nodes["xd"] == pytest.approx(0.3995)


@pytest.mark.parametrize("name, message", [
    ("op_empty.out", "empty output"),
    ("op_truncated.out", "truncated"),
    ("op_garbled_byte.out", "non-ASCII"),
    ("op_garbled_value.out", "garbled value"),
    ("op_error.out", "ngspice reported"),
    ("op_transient_fallback.out", "source stepping failed"),
    ("op_absent.out", "missing"),
])
def test_a_bad_log_fails(name, message):
    with pytest.raises(oppoints.OutputError, match=message):
        oppoints.read_values(CASES / name, ["o1_i", "o1_pg", "o1_ng", "o1_xd"])


def test_a_value_missing_from_a_complete_log_fails():
    with pytest.raises(oppoints.OutputError, match="1 values missing: o1_ns"):
        oppoints.read_values(CASES / "op_good.out", ["o1_i", "o1_ns"])


def test_a_sweep_gives_the_up_and_down_states():
    table = oppoints.read_table(CASES / "sweep_good.dat", ["sw_vdd", "sw_i", "sw_pg", "sw_ng", "sw_xd"], rows=5)
    table = {key[3:]: column for key, column in table.items()}
    up, down = oppoints.sweep_states(table, 0.6, NODES)
    assert (up.current, down.current) == (1.0e-7, 1.1e-7)
    with pytest.raises(oppoints.OutputError, match="no sweep row at 1.1 V"):
        oppoints.sweep_states(table, 1.1, NODES)


@pytest.mark.parametrize("name, rows, message", [
    ("sweep_short_row.dat", None, "line 3 has 4 fields"),
    ("sweep_no_xd.dat", None, "columns missing: sw_xd"),
    ("sweep_good.dat", 7, "truncated table"),
    ("op_empty.out", None, "empty output"),
])
def test_a_bad_sweep_table_fails(name, rows, message):
    with pytest.raises(oppoints.OutputError, match=message):
        oppoints.read_table(CASES / name, ["sw_vdd", "sw_i", "sw_pg", "sw_ng", "sw_xd"], rows)


@pytest.mark.parametrize("span, physical", [
    ((-0.29, 1.0), True), ((-0.31, 1.0), False),
    ((0.0, 1.49), True), ((0.0, 1.51), False),
    ((-0.944, 3.7e9), False),
])
def test_a_state_outside_the_supplies_is_not_physical(span, physical):
    found = State("sweep_down", 30e-6, dict(INTENDED), span)
    assert oppoints.is_physical(found, 1.2) is physical


def test_a_state_without_net_voltages_cannot_be_checked():
    with pytest.raises(oppoints.OutputError, match="no net voltages"):
        oppoints.is_physical(state("op", 1e-6), 1.2)


@pytest.mark.parametrize("order", [1, -1])
def test_the_span_takes_the_lowest_and_highest_net(order):
    nets = ["pg", "ns", "rm"][::order]
    values = {"o1_i": 1e-6, "o1_pg": 0.5, "o1_ng": 0.6, "o1_xd": 0.4,
              "o1_net_pg": 0.5, "o1_net_ns": -0.944, "o1_net_rm": 3.7e9}
    found = oppoints.state_from_values(values, "o1", NODES, "op", nets)
    assert found.span == (-0.944, 3.7e9)


def test_a_tolerated_line_passes_and_others_still_fail():
    tolerated = re.compile(r"source stepping failed|Transient op started")
    values = oppoints.read_values(CASES / "op_transient_fallback.out", ["o1_i"], tolerated)
    assert values["o1_i"] == pytest.approx(1.7544e-6, rel=1e-4)
    with pytest.raises(oppoints.OutputError, match="no such vector"):
        oppoints.read_values(CASES / "op_error.out", ["o1_i"], tolerated)
