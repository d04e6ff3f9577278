# sa/sb record

import shutil
from pathlib import Path

import pytest

from fukrel import cli, kit as kit_module, sasb, spice

CASES = Path(__file__).resolve().parent / "cases" / "sasb"
KIT = kit_module.load("sky130A")


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sasb")
    code = cli.main(["sasb", "--out", str(folder / "record.md"), "--csv", str(folder / "record.csv"),
                     "--work", str(folder / "run")])
    assert code == 0
    return folder


def test_the_record_repeats_the_first_look(record):
    text = (record / "record.md").read_text()
    print(text.splitlines()[2])
    assert "Made by `fukrel sasb` at commit" in text
    assert "| ID (uA) | 0.29 | 1.860 | 1.858 | yes |" in text
    assert "| no |" not in text


def test_every_device_has_its_reference_row(record):
    rows = (record / "record.csv").read_text().splitlines()
    print(f"sasb: {len(rows) - 1} rows")
    assert len(rows) - 1 == len(sasb.DEVICES) * len(sasb.LENGTHS) * len(sasb.WIDTHS) * len(sasb.DISTANCES) * len(sasb.TEMPERATURES)
    references = [row for row in rows[1:] if row.split(",")[4] == "0"]
    assert all(row.split(",")[7] == "1" for row in references)


def test_the_stress_response_has_opposite_signs(record):
    rows = [row.split(",") for row in (record / "record.csv").read_text().splitlines()[1:]]
    at = {(row[0], row[1], row[2], row[3], row[4]): float(row[7]) for row in rows}
    assert at["nfet_01v8_lvt", "0.5", "1", "27", "0.29"] < 1 < at["pfet_01v8_lvt", "0.5", "1", "27", "0.29"]


@pytest.mark.parametrize("case, message", [("garbled.out", "garbled value '0.5d'"), ("short_line.out", "garbled result")])
def test_a_garbled_log_fails(tmp_path, case, message):
    shutil.copy(CASES / case, tmp_path / case)
    run = spice.Run(Path(case).stem, "", tmp_path)
    with pytest.raises(spice.SpiceError) as caught:
        sasb.parse(run, run.log.read_text(), sasb.points(KIT))
    print(f"sasb: {caught.value}")
    assert message in str(caught.value)


def test_a_missing_reference_row_fails():
    found = [point for point in sasb.points(KIT) if point[3] != 0.0]
    lines = [f"FUKREL point {index} {t} 1e-6 0.5" for index in range(1, len(found) + 1) for t in range(len(sasb.TEMPERATURES))]
    with pytest.raises(sasb.SasbError, match="no sa = sb = 0 reference row"):
        sasb.parse(spice.Run("reference", "", CASES), "\n".join(lines), found)
