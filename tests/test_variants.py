# Headroom and noise of the other core variants

import pytest

from fukrel import kit as kit_module, reference, variants

VDD = 1.1
CURRENT = 1.5e-6


@pytest.fixture(scope="module")
def context():
    kit = kit_module.load("sky130A")
    corners = [reference.corner_by_name("tt"), reference.corner_by_name("sf")]
    tables = reference.build_tables([variants.PMOS_PAIR, variants.NMOS_MIRROR], ["tt", "sf"], kit)
    values = reference.resistances([variants.RESISTOR], corners, kit)
    return variants.Context(tables, values, reference.resistor_card(kit), corners)


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_margin_in_either_order(order):
    margins = dict(list({"MN2": 0.081, "MA'": 0.120, "MP1": 0.300}.items())[::order])
    found = variants.least(margins)
    print(f"check least margin in order {order}: {found[0]} at {found[1] * 1e3:.0f} mV")
    assert found == ("MN2", 0.081)


@pytest.mark.parametrize("over, passes", [(0.051, True), (0.049, False)])
def test_a_stack_just_over_or_under_its_need(over, passes):
    vdsat = 0.1
    margins = {"MN2": variants.stack_margin(vdsat + over, vdsat), "MN1": 0.3}
    print(f"check a stack {over * 1e3:.0f} mV over VDSAT: holds is {variants.holds(margins)}")
    assert variants.holds(margins) is passes


def test_a_garbled_margin_fails():
    with pytest.raises(reference.ModelError, match="not a number"):
        variants.least({"MN2": float("nan"), "MN1": 0.3})


def test_the_drain_of_mn2_by_hand(context):
    design = variants.pair_design(context, CURRENT)
    corner, temp = context.corner("sf"), -40.0
    point = variants.pair_point(context, design, corner, temp, "simulated", VDD)

    # rebuild the stack of MN2 from the tables
    tables = context.tables
    resistance = design.resistance * (variants.segment(context, corner, temp, "simulated")
                                      / variants.segment(context, context.corner("tt"), 27.0, "simulated"))
    drop = point.current * resistance
    diode = tables.at(variants.PMOS_PAIR, "sf", temp, point.current / design.mp2)
    vsg = diode["vgs"] + diode["gmbs"] / diode["gm"] * drop
    drain = VDD - drop - vsg
    vdsat = tables.at(variants.NMOS_MIRROR, "sf", temp, point.current / design.mn2)["vdsat"]
    copy = tables.at(variants.PMOS_PAIR, "sf", temp, design.ratio * point.current / design.mp1)["vgs"]
    print(f"check MN2 at sf, -40 C: VDS {point.voltages['PGp']:.4f} V, by hand {drain:.4f} V, "
          f"margin {point.margins['MN2'] * 1e3:.1f} mV, loop error {(copy - vsg - drop) * 1e6:.2f} uV")
    assert point.voltages["PGp"] == pytest.approx(drain, abs=1e-9)
    assert point.margins["MN2"] == pytest.approx(drain - vdsat, abs=1e-9)
    assert copy == pytest.approx(vsg + drop, abs=1e-6)


@pytest.mark.parametrize("corner, temp", [("tt", 27.0), ("sf", -40.0)])
def test_the_gain_of_r_by_hand(context, corner, temp):
    # the hand formula leaves out every gds, which the small-signal circuit keeps
    design = variants.pair_design(context, CURRENT)
    circuit, _, _ = variants.pair_circuit(context, design, corner, temp)
    solved = abs(circuit.gains()["R"])
    hand = variants.resistor_gain_by_hand(context, design, corner, temp)
    print(f"check gain of R at {corner}, {temp:g} C: solved {solved:.4f}, by hand {hand:.4f}")
    assert solved == pytest.approx(hand, rel=0.03)


def test_a_missing_table_fails(context):
    empty = variants.Context(reference.Tables([]), context.values, context.card, context.corners)
    design = variants.PairDesign(1e5)
    with pytest.raises(reference.ModelError, match="no device table") as caught:
        variants.pair_point(empty, design, empty.corner("tt"), 27.0)
    print(f"check missing table: {caught.value}")


def test_an_unsolved_bias_fails(context):
    # a resistor of one ohm leaves the loop no state inside the tables
    design = variants.PairDesign(1.0)
    with pytest.raises(reference.ModelError, match="no intended state") as caught:
        variants.pair_point(context, design, context.corner("tt"), 27.0)
    print(f"check unsolved bias: {caught.value}")
