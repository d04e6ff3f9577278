# Extracted core report

import importlib.util
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SPEC = importlib.util.spec_from_file_location("core_report", REPOSITORY / "scripts" / "core_report.py")
core_report = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(core_report)


def test_folder_names_give_corner_temperature_supply_and_sample():
    assert core_report.parse_folder("tt_rhigh_temp_-40_vdd_1.1") == ("tt_rhigh", -40, 1.1, None)
    assert core_report.parse_folder("tt_temp_27_sample_12") == ("tt", 27, 1.2, 12)
    with pytest.raises(core_report.ReportError):
        core_report.parse_folder("tt_27")


def test_rows_are_sorted_by_corner_then_temperature():
    rows = core_report.collect(CASES / "core_report")
    ordered = sorted(rows, key=core_report.order)
    assert [(row[0], row[1]) for row in ordered] == [("tt", 27), ("ss", -40)]
    text = core_report.render(rows, "OPEN", "a date", "abc1234")
    assert text.index("| tt | 27 |") < text.index("| ss | -40 |")


def test_a_run_without_a_figure_fails():
    with pytest.raises(core_report.ReportError, match="line_pct_per_v"):
        core_report.collect(CASES / "core_report_missing")


def test_an_empty_run_folder_fails(tmp_path):
    with pytest.raises(core_report.ReportError, match="no run.log"):
        core_report.collect(tmp_path)
