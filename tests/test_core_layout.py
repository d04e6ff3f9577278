# Core layout tests

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout"
sys.path.insert(0, str(ROOT / "layout"))

from fukrel import block, budget, kit  # noqa: E402
from placement import (Refused, best_fill, centroid_offset, common_centroid, fitting, read_sizing,  # noqa: E402
                       row_lengths, smallest)

# Two small sizings, one with mp1 above mp2 and one below, and the core the compact floorplan was made for
SIZINGS = {"wide_copy": CASES / "wide_copy.toml", "narrow_copy": CASES / "narrow_copy.toml",
           "compact_core": CASES / "compact_core.toml"}


def klayout_python():
    python = os.environ.get("PYTHON_EXE") or "python3"
    found = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True)
    if found.returncode:
        pytest.fail(f"{python} has no klayout module, so the layout cannot be drawn (set PYTHON_EXE)")
    return python


def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on PATH, so the core layout cannot be checked")


def pdk():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's rc files cannot be found")
    return Path(root) / os.environ.get("PDK", "sky130A")


def run(command, **options):
    print("run", " ".join(str(part) for part in command))
    result = subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True, text=True, **options)
    return result


# Row lengths


@pytest.mark.parametrize("total, rows, lengths", [
    (37, 3, [12, 13, 12]), (38, 3, [13, 12, 13]), (24, 3, [8, 8, 8]), (7, 2, [3, 4]), (9, 1, [9]), (3, 3, [1, 1, 1]),
])
def test_row_lengths(total, rows, lengths):
    print(f"check {total} cells in {rows} rows")
    assert row_lengths(total, rows) == lengths


def test_more_rows_than_cells_fail():
    with pytest.raises(ValueError, match="cannot fill"):
        row_lengths(3, 4)


# Common centroid


def offsets(groups, rows, scale=(1.0, 1.0)):
    grid = common_centroid(groups, rows, scale)
    for row in reversed(grid):
        print("  ", " ".join(row))
    return grid, {name: centroid_offset(grid, name, scale) for name, _ in groups}


def test_the_chosen_pair_is_exactly_centred():
    # MN1 = 7 takes the centre cell of rows of 12, 13 and 12
    grid, found = offsets([("N1", 7), ("N2", 30)], 3, (1.87, 6.7))
    assert grid[1][6] == "N1"
    for name, (dx, dy) in found.items():
        print(f"check {name}: {dx:+.6f} {dy:+.6f}")
        assert abs(dx) < 1e-9 and abs(dy) < 1e-9


def test_the_chosen_mirror_is_off_centre_where_the_counts_force_it():
    # 24 cells in rows of 8 have no centre cell, so MP2 = 3 and MP3 = 15 share the central pair
    _, found = offsets([("P1", 6), ("P2", 3), ("P3", 15)], 3, (5.85, 18.0))
    print(f"check offsets {found}")
    assert found["P1"] == pytest.approx((0.0, 0.0), abs=1e-9)
    assert found["P2"] == pytest.approx((5.85 / 2 / 3, 0.0), abs=1e-9)
    assert found["P3"] == pytest.approx((-5.85 / 2 / 15, 0.0), abs=1e-9)


@pytest.mark.parametrize("groups", [[("A", 5), ("B", 1), ("C", 3)], [("C", 3), ("B", 1), ("A", 5)]])
def test_the_smallest_odd_group_takes_the_centre_in_either_order(groups):
    grid, found = offsets(groups, 1)
    assert grid[0][4] == "B"
    assert found["B"] == (0.0, 0.0)

    # A and C split the cells next to the centre, one pitch out
    assert abs(found["A"][0]) == pytest.approx(1 / 5) and abs(found["C"][0]) == pytest.approx(1 / 3)


@pytest.mark.parametrize("groups", [[("A", 4), ("B", 12)], [("B", 12), ("A", 4)]])
def test_even_groups_are_exact_and_spread_in_either_order(groups):
    grid, found = offsets(groups, 2)
    assert all(abs(v) < 1e-9 for offset in found.values() for v in offset)

    # check that A reaches both halves of each row
    columns = [column for row in grid for column, name in enumerate(row) if name == "A"]
    assert min(columns) < 4 <= max(columns)


def test_a_negative_count_fails():
    with pytest.raises(ValueError, match="negative"):
        common_centroid([("A", 2), ("B", -1)], 1)


# Floorplan choices


def test_units_fit_a_width_up_to_its_last_pitch():
    print("check 3 units of 10.8 um in 32.4 um and 2 in 32.39 um")
    assert fitting(32.4, 10.8) == 3
    assert fitting(32.39, 10.8) == 2
    assert fitting(10.79, 10.8) == 0


@pytest.mark.parametrize("options, chosen", [
    ([(3, 12.0, "lower"), (4, 20.0, "more")], "more"),
    ([(4, 20.0, "more"), (3, 12.0, "lower")], "more"),
    ([(3, 12.0, "lower"), (3, 15.0, "higher")], "lower"),
    ([(3, 15.0, "higher"), (3, 12.0, "lower")], "lower"),
])
def test_a_fill_takes_the_most_capacitors_then_the_lowest_in_either_order(options, chosen):
    print(f"check {options}")
    assert best_fill(options)[2] == chosen


def test_a_fill_of_no_capacitor_is_none():
    assert best_fill([]) is None
    assert best_fill([(0, 1.0, "empty")]) is None


@pytest.mark.parametrize("outlines, chosen", [
    ([(100.0, 130.0, "wide"), (90.0, 140.0, "narrow")], "narrow"),
    ([(90.0, 140.0, "narrow"), (100.0, 130.0, "wide")], "narrow"),
    ([(100.0, 126.0, "low"), (90.0, 140.0, "tall")], "low"),
    ([(90.0, 140.0, "tall"), (100.0, 126.0, "low")], "low"),
])
def test_the_least_area_wins_then_the_lower_outline_in_either_order(outlines, chosen):
    # 12600 um2 either way in the last two cases
    print(f"check {outlines}")
    assert smallest(outlines)[2] == chosen


def test_no_outline_gives_none():
    assert smallest([]) is None


# Sizing rules


def test_the_chosen_sizing_fits_the_rows_rule():
    sizing = read_sizing(ROOT / "sizing" / "fukrel_iref.toml")
    print(f"check rows {sizing.nmos_rows}, {sizing.pmos_rows} and series ends {sizing.series_ends}")
    assert (sizing.nmos_rows, sizing.pmos_rows, sizing.series_ends) == (3, 3, 1)


# Each case changes one line of wide_copy.toml.
REFUSED = [
    ("nmos_dummies = 4", "nmos_dummies = 5", r"\[units\] nmos_dummies = 5 must be even and at least 2"),
    ("nmos_dummies = 4", "nmos_dummies = 0", r"\[units\] nmos_dummies = 0 must be even and at least 2"),
    ("pmos_dummies = 4", "pmos_dummies = 3", r"\[units\] pmos_dummies = 3 must be even"),
    ("series_dummies = 2", "series_dummies = 1", r"\[units\] series_dummies = 1 must be even"),
    ("nmos_dummies = 4", "nmos_dummies = 18", r"nmos_dummies = 18 asks for 9 rows .* more than its 8 units"),
    ("pmos_dummies = 4", "pmos_dummies = 14", r"pmos_dummies = 14 asks for 7 rows .* more than its 6 units"),
    ("\ndummies = 2", "\ndummies = 3", r"\[resistor\] dummies = 3 must be even"),
    ("mn2 = 6", "mn2 = 0", r"\[units\] mn2 = 0 must be at least 1"),
    ("mn2 = 6", "mn2 = 6.0", r"\[units\] mn2 must be a whole number, not 6.0"),
    ("mn2 = 6\n", "", r"\[units\] lacks mn2"),
    ('variant = "replica_degenerated_diode"', 'variant = "pmos_pair"', r"variant 'pmos_pair' has no layout"),
]


@pytest.mark.parametrize("old, new, message", REFUSED)
def test_a_sizing_that_breaks_a_rule_is_refused(tmp_path, old, new, message):
    text = (CASES / "wide_copy.toml").read_text()
    assert old in text
    path = tmp_path / "case.toml"
    path.write_text(text.replace(old, new, 1))
    print(f"check {new.strip() or 'no ' + old.strip()}")
    with pytest.raises(Refused, match=message) as refusal:
        read_sizing(path)
    assert str(path) in str(refusal.value)


@pytest.mark.parametrize("key, value", [("nmos_dummies", 16), ("pmos_dummies", 12)])
def test_as_many_rows_as_units_are_drawn(tmp_path, key, value):
    # just inside the limit of the rows rule: 8 and 6 units, one a row
    text = (CASES / "wide_copy.toml").read_text()
    path = tmp_path / "case.toml"
    path.write_text(re.sub(rf"^{key} = \d+$", f"{key} = {value}", text, flags=re.M))
    sizing = read_sizing(path)
    assert sizing.counts[key] == value


def test_a_missing_sizing_fails(tmp_path):
    with pytest.raises(Refused, match="cannot read"):
        read_sizing(tmp_path / "absent.toml")


def test_a_garbled_sizing_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[units\nmn1 = 1\n")
    with pytest.raises(Refused, match="not a TOML file"):
        read_sizing(path)


def test_the_script_refuses_a_sizing_that_breaks_the_rows_rule(tmp_path):
    # the committed case has nmos_dummies = 5, and no unit needs drawing before the refusal
    result = run([klayout_python(), "layout/fukrel_core.py", "--sizing", CASES / "odd_rows.toml",
                  "--devices", tmp_path, "--out", tmp_path / "core.gds"])
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "odd_rows.toml: [units] nmos_dummies = 5 must be even and at least 2" in result.stderr
    assert not (tmp_path / "core.gds").exists()


def test_units_of_another_sizing_are_refused(tmp_path):
    # units drawn from wide_copy cannot serve narrow_copy
    devices = draw_units(tmp_path, SIZINGS["wide_copy"])
    result = run([klayout_python(), "layout/fukrel_core.py", "--sizing", SIZINGS["narrow_copy"],
                  "--devices", devices, "--out", tmp_path / "core.gds"])
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "draw the units again" in result.stderr


def test_a_missing_unit_fails(tmp_path):
    result = run([klayout_python(), "layout/fukrel_core.py", "--sizing", SIZINGS["wide_copy"],
                  "--devices", tmp_path, "--out", tmp_path / "core.gds"])
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "fukrel_nunit.gds: unit device missing" in result.stderr


def test_a_garbled_unit_fails(tmp_path):
    # units drawn in full, then the PMOS unit cut short
    devices = draw_units(tmp_path, SIZINGS["wide_copy"])
    unit = devices / "fukrel_punit.gds"
    unit.write_bytes(unit.read_bytes()[:100])
    result = run([klayout_python(), "layout/fukrel_core.py", "--sizing", SIZINGS["wide_copy"],
                  "--devices", devices, "--out", tmp_path / "core.gds"])
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "fukrel_punit.gds: not a readable GDS file" in result.stderr


def test_units_of_a_missing_sizing_are_not_drawn(tmp_path):
    tool("magic")
    environment = dict(os.environ, FUKREL_SIZING=str(tmp_path / "absent.toml"), FUKREL_DEVICES=str(tmp_path))
    result = run(["magic", "-dnull", "-noconsole", "-rcfile", pdk() / "libs.tech" / "magic" / "sky130A.magicrc",
                  "layout/devices.tcl"], env=environment, stdin=subprocess.DEVNULL)
    print(result.stderr.strip())
    assert result.returncode == 1
    assert "absent.toml" in result.stderr
    assert not list(tmp_path.glob("*.gds"))


# Drawn, emitted and signed off


def draw_units(folder, sizing):
    tool("magic")
    devices = folder / "devices"
    magicrc = pdk() / "libs.tech" / "magic" / "sky130A.magicrc"
    environment = dict(os.environ, FUKREL_SIZING=str(sizing), FUKREL_DEVICES=str(devices))
    result = run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc, "layout/devices.tcl"], env=environment,
                 stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stderr[-2000:]
    return devices


def draw(folder, sizing):
    devices = draw_units(folder, sizing)
    gds = folder / "fukrel_core.gds"
    result = run([klayout_python(), "layout/fukrel_core.py", "--sizing", sizing, "--devices", devices, "--out", gds])
    assert result.returncode == 0, result.stderr[-2000:]
    print(result.stdout.strip())
    return gds, result.stdout


def netlist(folder, sizing):
    tool("xschem")
    schematic = folder / "fukrel_core.sch"
    result = run([sys.executable, "-m", "fukrel.cli", "emit", sizing, "--schematic", schematic,
                  "--bench", folder / "core_op.sp"])
    assert result.returncode == 0, result.stderr[-2000:]
    home = folder / "xschem_home"
    (home / ".xschem").mkdir(parents=True)
    result = run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", pdk() / "libs.tech" / "xschem" / "xschemrc",
                  "--tcl", "set undo_type memory; set top_is_subckt 1", "-o", folder, "-N", "fukrel_core.spice",
                  schematic], env=dict(os.environ, HOME=str(home)))
    spice = folder / "fukrel_core.spice"
    assert spice.is_file() and re.search(r"^\.subckt fukrel_core VDD VSS PG NG$", spice.read_text(), re.M), \
        result.stderr[-2000:]
    return spice


def signoff(folder, name, gds, spice):
    """Run DRC and LVS through signoff on a copy of the configuration that names the files here."""
    tool("signoff")
    config = folder / "signoff.toml"
    config.write_text(f'include = "signoff/fukrel_iref.limits.toml"\nname = "{name}"\n\n'
                      f'[[cell]]\nname = "fukrel_core"\nlayout = "{gds}"\nschematic = "{spice}"\n'
                      f'ports = "VDD VSS PG NG"\n')
    report = ROOT / "build" / "signoff" / name / "report.json"
    report.unlink(missing_ok=True)
    result = run(["signoff", "run", config, "--only", "drc,lvs", "-v"])
    print(result.stdout.strip())
    assert report.is_file(), result.stderr[-2000:]
    checks = json.loads(report.read_text())["checks"]
    return {check: checks[check]["status"] for check in ("drc", "lvs")}, result.stdout


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    found = {}
    for case, sizing in SIZINGS.items():
        folder = tmp_path_factory.mktemp(case)
        gds, printed = draw(folder, sizing)
        found[case] = (folder, gds, netlist(folder, sizing), printed)
    return found


@pytest.mark.parametrize("case", SIZINGS)
def test_drc_and_lvs_pass(drawn, case):
    folder, gds, spice, _ = drawn[case]
    status, printed = signoff(folder, f"test_core_layout_{case}", gds, spice)
    assert status == {"drc": "pass", "lvs": "pass"}, printed


def test_the_compact_core_is_within_the_tolerance_of_the_area_model(drawn):
    folder, gds, _, printed = drawn["compact_core"]
    width, height = budget.laid_out_size(gds, "fukrel_core")
    model = budget.area(block.core_part(block.load(SIZINGS["compact_core"])), kit.load("sky130A"))
    error = budget.area_error(model, width * height)
    print(f"check model {model:.0f} um2, drawn {width:.2f} x {height:.2f} um = {width * height:.0f} um2, "
          f"{error * 100:+.2f} % (tolerance {budget.AREA_TOLERANCE * 100:g} %)")
    assert abs(error) <= budget.AREA_TOLERANCE

    # the capacitors fill free spaces, not only full rows
    assert re.search(r"^MC (section|side block|pair column|above the start-up column): ", printed, re.M)


def test_lvs_tells_the_two_sizings_apart(drawn):
    # the layout of one sizing against the schematic of the other must fail
    folder, gds, _, _ = drawn["wide_copy"]
    status, printed = signoff(folder, "test_core_layout_swapped", gds, drawn["narrow_copy"][2])
    assert status["lvs"] == "fail", printed


# The groups whose counts allow an exact centroid in each case
@pytest.mark.parametrize("case, exact", [("wide_copy", ("MN1", "MN2", "MP3")), ("narrow_copy", ("MP2", "MS1", "MS2"))])
def test_centroids_are_printed(drawn, case, exact):
    printed = drawn[case][3]
    found = {name: (float(dx), float(dy)) for name, dx, dy in
             re.findall(r"^centroid (\w+): (\S+) um in x, (\S+) um in y", printed, re.M)}
    print(f"check {found}")
    assert set(found) == {"MN1", "MN2", "MP1", "MP2", "MP3", "MS1", "MS2"}
    for name in exact:
        assert found[name] == (0.0, 0.0)
    assert any(offset != (0.0, 0.0) for offset in found.values())
