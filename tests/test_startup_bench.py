# Start-up testbench

import math
import re
from pathlib import Path

import pytest

import benchrun

REPOSITORY = Path(__file__).resolve().parent.parent
BENCH = REPOSITORY / "benches" / "startup.sp"
NETLIST = REPOSITORY / "build" / "netlist" / "fukrel_iref.spice"
CASES = REPOSITORY / "tests" / "cases" / "startup"
TRAN = re.compile(r"^\s*tran .*$", re.MULTILINE)

# the supply passes the stand-in cell's 1.1 V threshold at 1.1/1.2 of the 10 us ramp
THRESHOLD_TIME = 1.1 / 1.2 * 10e-6


def run_deck(folder, body, cells, temperature=27, corner=None):
    """Run the bench body on the given cells and return the log and every printed figure."""
    return benchrun.run_deck(folder, "startup bench test", body, cells, temperature, corner)


def bench_body(waveform=None):
    """Return the bench without its title, writing OUT0 after the transient when asked."""
    body = BENCH.read_text().split("\n", 1)[1]
    if waveform:
        body = TRAN.sub(lambda match: f"{match[0]}\n  wrdata {waveform} -i(vout0)", body, count=1)
    return body


def run_case(tmp_path, name, temperature=27):
    cells = (CASES / f"{name}.spice").read_text() + (CASES / "cell.spice").read_text()
    log, values = run_deck(tmp_path / name, bench_body(), cells, temperature)
    print(f"check {name}: t_start_us {values.get('t_start_us')}, held_code {values.get('held_code')}")
    return log, values


def read_waveform(path):
    """Return the times and OUT0 of a wrdata file that reaches 60 us."""
    if not path.exists():
        raise ValueError(f"{path} is missing")
    times, currents = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected time and current, read {line!r}")
        try:
            time, current = float(fields[0]), float(fields[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line!r}") from None
        if not (math.isfinite(time) and math.isfinite(current)):
            raise ValueError(f"{path}:{number}: not a finite number in {line!r}")
        if times and time <= times[-1]:
            raise ValueError(f"{path}:{number}: time does not increase")
        times.append(time)
        currents.append(current)
    if not times or times[-1] < 60e-6 * (1 - 1e-9):
        raise ValueError(f"{path} ends before 60 us")
    return times, currents


def last_entry(times, currents):
    """Return the time at which the current last comes within 1 % of its final value."""
    final = currents[-1]
    band = 0.01 * abs(final)
    outside = [index for index, current in enumerate(currents) if abs(current - final) > band]
    if not outside:
        raise ValueError("the waveform never leaves the 1 % band")
    index = outside[-1]
    before = abs(currents[index] - final)
    after = abs(currents[index + 1] - final)
    return times[index] + (before - band) / (before - after) * (times[index + 1] - times[index])


@pytest.fixture(scope="module")
def tt_bench(tmp_path_factory):
    """Figures and OUT0 waveform of the bench on the schematic at tt, 27 C and 1.2 V."""
    if not NETLIST.exists():
        pytest.fail("build/netlist/fukrel_iref.spice is missing: make test builds it")
    folder = tmp_path_factory.mktemp("startup_bench")
    log, values = run_deck(folder, bench_body("waveform.txt"), NETLIST.read_text(), corner="tt")
    return values, folder / "waveform.txt"


def test_start_up_time_against_the_waveform(tt_bench):
    # find the last entry into 1 % again from the written OUT0
    values, waveform = tt_bench
    times, currents = read_waveform(waveform)
    crossing = last_entry(times, currents)
    print(f"check tt, 27 C: bench {values['t_start_us']:.3f} us, waveform {crossing * 1e6:.3f} us, "
          f"OUT0 {currents[-1] * 1e6:.4f} uA at 60 us")
    assert values["t_start_us"] == pytest.approx(crossing * 1e6, abs=0.01)
    assert values["out0_end_ua"] == pytest.approx(currents[-1] * 1e6, rel=1e-4)
    assert abs(values["out0_end_ua"] - values["out0_dc_ua"]) < 0.02 * values["out0_dc_ua"]
    assert values["t_start_us"] < 60


def test_held_code_against_its_neighbours(tmp_path, tt_bench):
    # run the held code and both neighbours at tt, 27 C, 1.2 V as plain operating points
    values, waveform = tt_bench
    held = int(values["held_code"])
    currents = {}
    for code in (held - 1, held, held + 1):
        trims = "".join(f"Vt{bit} t{bit} 0 {1.2 if code >> bit & 1 else 0}\n" for bit in range(6))
        deck = (trims + "Vdd vdd 0 1.2\nxdut vdd 0 t5 t4 t3 t2 t1 t0 o0 o1 o2 o3 fukrel_iref\n"
                + "".join(f"Vo{leg} o{leg} 0 0.6\n" for leg in range(4))
                + ".nodeset v(xdut.pg)=0.6 v(xdut.ng)=0.5\n.control\nset num_threads=1\nop\n"
                + "let out0 = -i(vo0)\necho \"out0 = $&out0\"\n.endc\n.end\n")
        point_log, point = run_deck(tmp_path / f"code_{code}", deck, NETLIST.read_text(), corner="tt")
        currents[code] = point["out0"]
        print(f"check code {code}: OUT0 {currents[code] * 1e6:.4f} uA")
    assert currents[held - 1] < currents[held] < currents[held + 1]
    assert abs(currents[held] - 10e-6) < abs(currents[held - 1] - 10e-6)
    assert abs(currents[held] - 10e-6) < abs(currents[held + 1] - 10e-6)
    assert values["out0_dc_ua"] == pytest.approx(currents[held] * 1e6, rel=1e-4)


def test_core_without_its_start_up_device_gives_60(tmp_path):
    # remove MSU from a copy of the netlist, which leaves the core at zero
    if not NETLIST.exists():
        pytest.fail("build/netlist/fukrel_iref.spice is missing: make test builds it")
    text = NETLIST.read_text()
    cut = re.sub(r"^XMSU .*\n(\+.*\n)*", "", text, flags=re.MULTILINE)
    assert len(cut) < len(text) and "XMSU" not in cut
    log, values = run_deck(tmp_path, bench_body(), cut, corner="tt")
    print(f"check without MSU: OUT0 {values['out0_end_ua']:.4f} uA at 60 us, DC {values['out0_dc_ua']:.4f} uA")
    assert values["t_start_us"] == 60


def test_settling_time_by_hand(tmp_path):
    # an RC of 1 us from the threshold settles within 1 % after ln(100) time constants
    log, values = run_case(tmp_path, "settles")
    assert values["t_start_us"] == pytest.approx((THRESHOLD_TIME + 1e-6 * math.log(100)) * 1e6, abs=0.02)


@pytest.mark.parametrize("name, tau", [("slow_past_limit", 2.3958e-6), ("slow_inside_limit", 2.3090e-6)])
def test_settling_time_either_side_of_the_limit(tmp_path, name, tau):
    log, values = run_case(tmp_path, name)
    expected = (THRESHOLD_TIME + tau * math.log(100)) * 1e6
    assert values["t_start_us"] == pytest.approx(expected, abs=0.02)
    assert (values["t_start_us"] > 20) == name.endswith("past_limit")


@pytest.mark.parametrize("name", ["overshoot_past_band", "undershoot_past_band"])
def test_a_late_excursion_past_1_percent_counts(tmp_path, name):
    # a Gaussian bump of 1.1 % at 30 us leaves the band until 1.1 exp(-x^2) falls to 1
    log, values = run_case(tmp_path, name)
    assert values["t_start_us"] == pytest.approx(30 + math.sqrt(math.log(1.1)), abs=0.02)


def test_a_late_excursion_inside_1_percent_does_not_count(tmp_path):
    log, values = run_case(tmp_path, "overshoot_inside_band")
    assert values["t_start_us"] == pytest.approx((THRESHOLD_TIME + 1e-6 * math.log(100)) * 1e6, abs=0.02)


@pytest.mark.parametrize("name", ["drift_past_limit", "drift_below_limit", "creeping", "never_starts"])
def test_away_from_the_dc_point_gives_60(tmp_path, name):
    log, values = run_case(tmp_path, name)
    assert values["t_start_us"] == 60


def test_just_inside_2_percent_of_the_dc_point_gives_the_settling_time(tmp_path):
    log, values = run_case(tmp_path, "drift_inside_limit")
    assert values["out0_end_ua"] == pytest.approx(1.019 * values["out0_dc_ua"], rel=1e-4)
    assert values["t_start_us"] == pytest.approx((THRESHOLD_TIME + 1e-6 * math.log(100)) * 1e6, abs=0.02)


def test_no_intended_state_prints_no_figure(tmp_path):
    # a DC point at 0.49 of the search's current is taken as a lost state
    log, values = run_case(tmp_path, "hot_dc_past_limit", temperature=85)
    assert "no intended state at the held code" in log
    assert "t_start_us" not in values


def test_dc_point_just_above_half_gives_a_figure(tmp_path):
    log, values = run_case(tmp_path, "hot_dc_inside_limit", temperature=85)
    assert values["out0_dc_ua"] == pytest.approx(0.51 * 10 * 151 / 151.3, rel=1e-4)
    assert values["t_start_us"] == pytest.approx((THRESHOLD_TIME + 1e-6 * math.log(100)) * 1e6, abs=0.02)


@pytest.mark.parametrize("name, target, held", [("code_below", 40.3, 40), ("code_above", 40.7, 41),
                                                ("code_top", 70, 63), ("code_bottom", -5, 0)])
def test_search_holds_the_nearest_code(tmp_path, name, target, held):
    # 10 uA lies a third of a code from either neighbour, or past either end of the range
    log, values = run_case(tmp_path, name)
    assert values["held_code"] == held
    assert values["out0_dc_ua"] == pytest.approx(10 * (111 + held) / (111 + target), rel=1e-4)


@pytest.mark.parametrize("name", ["no_cell", "truncated_cell"])
def test_missing_or_garbled_cell_prints_no_figure(tmp_path, name):
    log, values = run_deck(tmp_path, bench_body(), (CASES / f"{name}.spice").read_text())
    assert re.search(r"error", log, re.IGNORECASE)
    assert "t_start_us" not in values and "held_code" not in values


def test_waveform_reader_refuses_missing_garbled_and_short_files(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        read_waveform(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0 0.0\n 1e-6 1e-5\n 2e-6 nan-ish\n")
    with pytest.raises(ValueError, match="not a number"):
        read_waveform(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" 0.0 0.0\n 1e-6 1e-5\n 59e-6 1e-5\n")
    with pytest.raises(ValueError, match="ends before 60 us"):
        read_waveform(short)
    flat = [0.0, 20e-6, 60e-6], [1e-5, 1e-5, 1e-5]
    with pytest.raises(ValueError, match="never leaves"):
        last_entry(*flat)
