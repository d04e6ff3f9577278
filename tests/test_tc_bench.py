# Temperature coefficient testbench

import re
from pathlib import Path

import pytest

import benchrun

REPOSITORY = Path(__file__).resolve().parent.parent
BENCH = REPOSITORY / "benches" / "tc.sp"
NETLIST = REPOSITORY / "build" / "netlist" / "fukrel_iref.spice"
CASES = REPOSITORY / "tests" / "cases" / "tc"
CELL = REPOSITORY / "tests" / "cases" / "startup" / "cell.spice"
TEMPERATURES = (-40, 27, 85)


def run_deck(folder, body, cells, temperature=27, corner=None):
    """Run the bench body on the given cells and return the log and every printed figure."""
    return benchrun.run_deck(folder, "tc bench test", body, cells, temperature, corner)


def bench_body():
    return BENCH.read_text().split("\n", 1)[1]


def box_tc(currents):
    """Box TC in ppm/C of the currents at -40, 27 and 85 C."""
    return (max(currents.values()) - min(currents.values())) / currents[27] / 125 * 1e6


def card_tc(currents, sheet):
    """Box TC with each current divided by the card's body resistance against 27 C."""
    tc1 = -1.47e-3 - 5e-7 * sheet
    tc2 = 2.7e-6
    scaled = {temperature: current / (1 + tc1 * (temperature - 27) + tc2 * (temperature - 27) ** 2)
              for temperature, current in currents.items()}
    return box_tc(scaled)


def run_case(tmp_path, name):
    cells = (CASES / f"{name}.spice").read_text() + CELL.read_text()
    log, values = run_deck(tmp_path / name, bench_body(), cells)
    print(f"check {name}: tc {values.get('tc_ppm_per_c')} ppm/C, card {values.get('tc_card_ppm_per_c')} ppm/C")
    return log, values


def case_currents(slope, curve):
    return {temperature: 1 + slope * (temperature - 27) + curve * (temperature - 27) ** 2
            for temperature in TEMPERATURES}


@pytest.fixture(scope="module")
def tt_bench(tmp_path_factory):
    """Figures of the bench on the schematic at tt, 27 C and 1.2 V."""
    if not NETLIST.exists():
        pytest.fail("build/netlist/fukrel_iref.spice is missing: make test builds it")
    log, values = run_deck(tmp_path_factory.mktemp("tc_bench"), bench_body(), NETLIST.read_text(), corner="tt")
    return values


def held_code_points(folder, code, netlist_text, resistor_scale=None):
    """OUT0 at -40, 27 and 85 C, each from a deck of its own at tt, with res_xhigh_po lengths scaled when asked."""
    trims = "".join(f"Vt{bit} t{bit} 0 {1.2 if code >> bit & 1 else 0}\n" for bit in range(6))
    deck = (trims + "Vdd vdd 0 1.2\nxdut vdd 0 t5 t4 t3 t2 t1 t0 o0 o1 o2 o3 fukrel_iref\n"
            + "".join(f"Vo{leg} o{leg} 0 0.6\n" for leg in range(4))
            + ".nodeset v(xdut.pg)=0.6 v(xdut.ng)=0.5\n.control\nset num_threads=1\nop\n"
            + "let out0 = -i(vo0)\necho \"out0 = $&out0\"\n.endc\n.end\n")
    currents = {}
    for temperature in TEMPERATURES:
        text = netlist_text
        if resistor_scale:
            factor = resistor_scale(temperature)
            text = re.sub(r"(res_xhigh_po_\S+ L=)(\S+)",
                          lambda match: f"{match[1]}{float(match[2]) * factor:.6g}", text)
        point_log, point = run_deck(folder / f"temp_{temperature}", deck, text, temperature, "tt")
        currents[temperature] = point["out0"]
        print(f"check code {code} at {temperature} C: OUT0 {currents[temperature] * 1e6:.4f} uA")
    return currents


def test_tc_against_three_operating_points(tmp_path, tt_bench):
    # run the held code at -40, 27 and 85 C in three decks of their own
    currents = held_code_points(tmp_path, int(tt_bench["held_code"]), NETLIST.read_text())
    print(f"check tt: bench {tt_bench['tc_ppm_per_c']:.1f} and {tt_bench['tc_card_ppm_per_c']:.1f} ppm/C, "
          f"by hand {box_tc(currents):.1f} and {card_tc(currents, 2000):.1f} ppm/C")
    assert tt_bench["tc_ppm_per_c"] == pytest.approx(box_tc(currents), rel=1e-3)
    assert tt_bench["tc_card_ppm_per_c"] == pytest.approx(card_tc(currents, 2000), rel=1e-3)
    assert len(set(round(current, 12) for current in currents.values())) == 3


def test_card_tc_against_scaled_resistors(tmp_path, tt_bench):
    # lengthen every res_xhigh_po segment by the card's body ratio at each temperature and simulate again
    # OUT0 does not follow 1/R exactly, so the bench's estimate reads about 4 % below this at tt.
    def ratio(temperature):
        return 1 + (-1.47e-3 - 5e-7 * 2000) * (temperature - 27) + 2.7e-6 * (temperature - 27) ** 2

    currents = held_code_points(tmp_path, int(tt_bench["held_code"]), NETLIST.read_text(), ratio)
    print(f"check tt: bench card {tt_bench['tc_card_ppm_per_c']:.1f} ppm/C, "
          f"scaled resistors {box_tc(currents):.1f} ppm/C")
    assert tt_bench["tc_card_ppm_per_c"] == pytest.approx(box_tc(currents), rel=0.1)


@pytest.mark.parametrize("name, slope, curve, sheet", [
    ("rising", 2e-3, 0, 2000), ("falling", -2e-3, 0, 2000), ("peaked", 0, -2e-5, 2000),
    ("high_sheet", 2e-3, 0, 2300)])
def test_tc_picks_the_extremes_in_any_order(tmp_path, name, slope, curve, sheet):
    # the greatest and least current fall at either end or at 27 C
    log, values = run_case(tmp_path, name)
    currents = case_currents(slope, curve)
    assert values["tc_ppm_per_c"] == pytest.approx(box_tc(currents), rel=1e-4)
    assert values["tc_card_ppm_per_c"] == pytest.approx(card_tc(currents, sheet), rel=1e-4)


@pytest.mark.parametrize("name, slope", [("past_limit", 1.51e-3), ("inside_limit", 1.49e-3)])
def test_tc_either_side_of_the_stretch_limit(tmp_path, name, slope):
    log, values = run_case(tmp_path, name)
    assert values["tc_ppm_per_c"] == pytest.approx(slope * 1e6, rel=1e-4)
    assert (values["tc_ppm_per_c"] > 1500) == name.startswith("past")


@pytest.mark.parametrize("name, held", [("code_below", 40), ("code_above", 41)])
def test_search_holds_the_nearest_code(tmp_path, name, held):
    log, values = run_case(tmp_path, name)
    assert values["held_code"] == held


def test_missing_sheet_resistance_prints_no_figure(tmp_path):
    # the card's coefficient needs the kit's sheet resistance, never a default
    log, values = run_case(tmp_path, "no_sheet")
    assert "Undefined parameter [sw_sky130_fd_pr__res_xhigh_po_rs]" in log
    assert "tc_card_ppm_per_c" not in values and "tc_ppm_per_c" not in values


@pytest.mark.parametrize("name", ["no_cell", "truncated_cell"])
def test_missing_or_garbled_cell_prints_no_figure(tmp_path, name):
    cells = (REPOSITORY / "tests" / "cases" / "startup" / f"{name}.spice").read_text()
    log, values = run_deck(tmp_path, bench_body(), ".param sw_sky130_fd_pr__res_xhigh_po_rs=2000\n" + cells)
    assert re.search(r"error", log, re.IGNORECASE)
    assert "tc_ppm_per_c" not in values and "tc_card_ppm_per_c" not in values
