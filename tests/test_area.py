# Layout area model

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from fukrel import block, budget, geometry, kit as kit_module

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "area"
KIT = kit_module.load("sky130A")
CELLS = ("fukrel_core", "fukrel_geometry")


def model_area(cell):
    if cell == "fukrel_core":
        return budget.area(block.core_part(block.load(ROOT / "sizing" / "fukrel_iref.toml")), KIT)
    return budget.testcell_area(KIT)


# Laid-out cells


@pytest.fixture(scope="module")
def layouts():
    """Bring both GDS files up to date through their make targets, which do nothing when they are current.

    CI runs the tests before make layout, so the layout is built here when it is missing or stale.
    """
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH, so the layout cannot be brought up to date")
    targets = [f"build/gds/{cell}.gds" for cell in CELLS]
    print(f"make {' '.join(targets)}")
    result = subprocess.run(["make", "--no-print-directory", *targets], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.strip().splitlines()[-1] if result.stdout.strip() else "make wrote nothing")
    if result.returncode != 0:
        pytest.fail(f"make of the layout failed ({result.returncode}):\n{result.stderr[-2000:]}")
    return {cell: ROOT / target for cell, target in zip(CELLS, targets)}


@pytest.mark.parametrize("cell", CELLS)
def test_the_model_is_within_the_tolerance_of_the_laid_out_cell(layouts, cell):
    width, height = budget.laid_out_size(layouts[cell], cell)
    model = model_area(cell)
    error = budget.area_error(model, width * height)
    print(f"check {cell}: model {model:.0f} um2, laid out {width:.2f} x {height:.2f} um = {width * height:.0f} um2, "
          f"{error * 100:+.2f} % (tolerance {budget.AREA_TOLERANCE * 100:g} %)")
    assert abs(error) <= budget.AREA_TOLERANCE


@pytest.mark.parametrize("ratio, agrees", [(0.899, False), (0.901, True), (1.099, True), (1.101, False)])
def test_an_area_just_past_the_tolerance(ratio, agrees):
    print(f"check model at {ratio} of the laid-out area")
    assert budget.area_agrees(3547.0 * ratio, 3547.0) is agrees


@pytest.mark.parametrize("model, laid_out", [(0.0, 3547.0), (3599.0, float("nan")), (3599.0, -1.0)])
def test_an_area_that_cannot_be_compared_fails(model, laid_out):
    with pytest.raises(budget.BudgetError, match="cannot be compared"):
        budget.area_error(model, laid_out)


# Measurement


# Write a cell of 40 x 25 um whose instance reaches 5 um further, and an empty cell
PROBE = """
import sys
import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("fukrel_probe")
part = layout.create_cell("fukrel_part")
layout.create_cell("fukrel_empty")
diff = layout.layer(65, 20)
top.shapes(diff).insert(db.DBox(0, 0, 40, 25))
part.shapes(diff).insert(db.DBox(0, 0, 5, 5))
top.insert(db.DCellInstArray(part.cell_index(), db.DTrans(db.DVector(40, 20))))
layout.write(sys.argv[1])
"""


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    path = tmp_path_factory.mktemp("area") / "probe.gds"
    python = os.environ.get("PYTHON_EXE") or sys.executable
    result = subprocess.run([python, "-c", PROBE, str(path)], capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"{python} cannot write a GDS file with KLayout:\n{result.stderr[-2000:]}")
    return path


def test_the_size_of_a_cell_with_an_instance(probe):
    size = budget.laid_out_size(probe, "fukrel_probe")
    print(f"check probe: {size[0]:g} x {size[1]:g} um")
    assert size == pytest.approx((45.0, 25.0), abs=1e-6)


@pytest.mark.parametrize("cell, message", [("fukrel_other", "no cell fukrel_other"),
                                           ("fukrel_empty", "holds no shape")])
def test_a_cell_that_is_absent_or_empty_fails(probe, cell, message):
    with pytest.raises(budget.BudgetError, match=message):
        budget.laid_out_size(probe, cell)


def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="GDS file missing"):
        budget.laid_out_size(tmp_path / "absent.gds", "fukrel_core")


def test_a_garbled_gds_fails(probe, tmp_path):
    # the case file is named .txt because the repository ignores *.gds, and KLayout reads it by its content
    with pytest.raises(budget.BudgetError, match="Unexpected token 'this'"):
        budget.laid_out_size(CASES / "garbled_gds.txt", "fukrel_core")
    cut = tmp_path / "cut.gds"
    cut.write_bytes(probe.read_bytes()[:120])
    with pytest.raises(budget.BudgetError, match="end-of-file"):
        budget.laid_out_size(cut, "fukrel_probe")


def test_a_missing_klayout_interpreter_fails(probe, monkeypatch):
    monkeypatch.setenv("PYTHON_EXE", str(ROOT / "build" / "absent" / "python3"))
    with pytest.raises(budget.BudgetError, match="cannot be run"):
        budget.laid_out_size(probe, "fukrel_probe")


# Model of the test cell


def test_the_footprints_by_hand():
    # shared: l + two 0.29 um ends, plus 0.5 um all round and 0.6 um for the gate pad
    shared = geometry.Candidate("nfet_01v8_lvt", 0.5, 1.0, 1)
    assert budget.candidate_footprint(shared, KIT) == pytest.approx((0.5 + 0.58 + 1.0) * (1.0 + 0.6 + 1.0))

    # split: every finger a device of its own, with the extension at both of its ends
    split = geometry.Candidate("nfet_01v8_lvt", 1.0, 1.0, 2, 0.25, "split")
    assert budget.candidate_footprint(split, KIT) == pytest.approx(2 * (1.0 + 2 * 0.54 + 1.0) * (1.0 + 0.6 + 1.0))

    # a block of one device: its footprint as a square in a 1.2 um ring
    cell = budget.testcell_area(KIT, [("MN1SHE00", shared)])
    side = ((0.5 + 0.58 + 1.0) * 2.6) ** 0.5
    print(f"check one-device cell: {cell:.3f} um2")
    assert cell == pytest.approx((side + 2 * 1.2) ** 2)


def test_a_device_of_another_kind_fails():
    resistor = geometry.Candidate("res_xhigh_po_1p41", 4.2, 1.41, 1)
    with pytest.raises(budget.BudgetError, match="neither an nfet nor a pfet"):
        budget.testcell_area(KIT, [("R1", resistor)])
