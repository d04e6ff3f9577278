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


# Amplifier


TAIL = variants.Unit("nfet_01v8_lvt", 1.0, 5.0)
NARROW_TAIL = variants.Unit("nfet_01v8_lvt", 1.0, 20.0)
INPUTS = variants.Unit("nfet_01v8_lvt", 20.0, 1.0)
SMALLEST = variants.AmplifierDesign(TAIL, 1, INPUTS, 1)


@pytest.fixture(scope="module")
def amplifier_context():
    kit = kit_module.load("sky130A")
    corners = [reference.corner_by_name("tt"), reference.corner_by_name("sf")]
    units = [variants.NMOS_PAIR, variants.PMOS_UNIT, TAIL, NARROW_TAIL, INPUTS]
    tables = reference.build_tables(units, ["tt", "sf"], kit)
    values = reference.resistances([variants.RESISTOR], corners, kit)
    return variants.Context(tables, values, reference.resistor_card(kit), corners)


def cores_of(context):
    return [variants.amplifier_core(context, corner, temp, mode) for corner, temp, mode in context.points()]


def made_result(design, tail_margin, outside=False):
    # one point with PG inside the output range, so that the tail margin alone decides
    core = variants.Point("tt", 27.0, "simulated", VDD, 1e-6, 0.1, {"NG": 0.5, "xd": 0.5, "PG": 0.4}, {}, {})
    if outside:
        found = variants.OutsideTables("inputs outside", "inputs", "tt, 27 C")
        return variants.DesignResult(design, [], found)
    stack = variants.Stack({"tail": tail_margin, "inputs": 0.3, "load": 0.3}, 0.2, 0.9)
    return variants.DesignResult(design, [(core, stack)])


@pytest.mark.parametrize("order", [1, -1])
def test_the_smallest_fitting_design_in_either_order(order):
    large = variants.AmplifierDesign(variants.NMOS_PAIR, 1, variants.NMOS_PAIR, 16)
    short = variants.Unit("nfet_01v8_lvt", 10.0, 1.0)
    missing = variants.AmplifierDesign(TAIL, 1, short, 1)
    outside = variants.AmplifierDesign(NARROW_TAIL, 1, short, 1)
    results = [made_result(large, 0.2), made_result(SMALLEST, 0.06), made_result(missing, 0.049),
               made_result(outside, 0.3, outside=True)][::order]
    found = variants.smallest(results)
    print(f"check smallest design in order {order}: {variants.design_title(found.design)}, "
          f"{found.design.area:g} um2 against {large.area:g}, {missing.area:g} missing and {outside.area:g} outside")
    assert missing.area < outside.area < SMALLEST.area < large.area
    assert found.design == SMALLEST
    assert variants.smallest([result for result in results if result.design != SMALLEST
                              and result.design != large]) is None


@pytest.mark.parametrize("over, passes", [(0.051, True), (0.049, False)])
def test_a_pair_just_over_or_under_its_tail_need(over, passes):
    inputs = {"vgs": 0.3, "gm": 1e-5, "gmbs": 2.5e-6, "vdsat": 0.05}
    load = {"vgs": 0.4, "vdsat": 0.08}
    source = (0.5 - inputs["vgs"]) / 1.25
    stack = variants.nmos_stack(VDD, 0.5, inputs, {"vdsat": source - over}, load)
    print(f"check a pair with its tail {stack.margins['tail'] * 1e3:.1f} mV over VDSAT: reaches 0.5 V is "
          f"{stack.reaches(0.5)}, range {stack.low:.3f} to {stack.high:.3f} V")
    assert stack.margins["tail"] == pytest.approx(over, abs=1e-12)
    assert stack.reaches(0.5) is passes


def test_inputs_below_their_table_are_outside(amplifier_context):
    design = variants.AmplifierDesign(NARROW_TAIL, 1, INPUTS, 16)
    corner = amplifier_context.corner("tt")
    core = variants.amplifier_core(amplifier_context, corner, 27.0)
    with pytest.raises(reference.ModelError, match="outside its table") as caught:
        variants.sized_input(amplifier_context.tables, "tt", 27.0, VDD, core.voltages["NG"], design)
    result = variants.evaluate_design(amplifier_context, design, cores_of(amplifier_context))
    print(f"check inputs {design.nominal_ratio:g} times below MN1: {caught.value}; sweep gives {result.outside}")
    assert isinstance(result.outside, variants.OutsideTables)
    assert not result.fits and variants.smallest([result]) is None


def test_the_study_deck_through_the_sized_stack(amplifier_context):
    corner = amplifier_context.corner("sf")
    core = variants.amplifier_core(amplifier_context, corner, -40.0)
    level, tail = core.voltages["NG"], core.currents["MN1"]
    plain = variants.nmos_input(amplifier_context.tables, "sf", -40.0, VDD, level, tail)
    sized = variants.sized_input(amplifier_context.tables, "sf", -40.0, VDD, level, variants.STUDY_DECK)
    print(f"check study deck at sf, -40 C: tail {plain.margins['tail'] * 1e3:.2f} mV plain, "
          f"{sized.margins['tail'] * 1e3:.2f} mV sized, tail current {sized.currents['total'] / tail:.4f} of MN1")
    assert sized.currents["total"] == pytest.approx(tail, rel=0.01)
    for device in ("tail", "inputs", "load"):
        assert sized.margins[device] == pytest.approx(plain.margins[device], abs=1e-3)


def test_the_drawn_pair_against_the_transconductor(amplifier_context):
    ideal = variants.amplifier_noise(amplifier_context, "tt", 27.0)
    drawn = variants.design_noise(amplifier_context, variants.STUDY_DECK, "tt", 27.0)
    print(f"check study deck noise at tt, 27 C: input pair {drawn.shares['amplifier input pair']:.4g} drawn, "
          f"{ideal.shares['amplifier input pair']:.4g} ideal, tail {drawn.shares['amplifier tail']:.3g} /Hz")
    for group in ("amplifier input pair", "amplifier load"):
        assert drawn.shares[group] == pytest.approx(ideal.shares[group], rel=1e-3)
    assert drawn.shares["amplifier tail"] > 0


def test_the_smallest_design_fits_at_tt_and_sf(amplifier_context):
    result = variants.evaluate_design(amplifier_context, SMALLEST, cores_of(amplifier_context))
    device, value, core = result.least
    room, room_core, _ = result.room
    print(f"check {variants.design_title(SMALLEST)}: least {value * 1e3:.1f} mV ({device} at {core.corner}, "
          f"{core.temp:g} C), output room {room * 1e3:.1f} mV at {room_core.corner}, {room_core.temp:g} C")
    assert result.fits
