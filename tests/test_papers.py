# Paper checks

import csv
from pathlib import Path
from types import SimpleNamespace

import pytest

from fukrel import FukrelError, cli, papers
from fukrel.geometry import Candidate

CASES = Path(__file__).resolve().parent / "cases" / "papers"
REPOSITORY = Path(__file__).resolve().parent.parent


def only_papers(monkeypatch):
    # Build the command line with this subcommand alone, so that the test
    # does not need the other subcommands' modules.
    monkeypatch.setattr(cli, "COMMANDS", tuple(row for row in cli.COMMANDS if row[0] == "papers"))


def fake_geometry(monkeypatch):
    def compute(candidate, kit):
        return SimpleNamespace(gate_resistance=100.0 * candidate.finger_width / (candidate.nf * candidate.l),
                               gate_contact_cap=0.2e-15 * candidate.nf)
    monkeypatch.setattr(papers.geometry, "compute", compute, raising=False)
    monkeypatch.setattr(papers.kit, "load", lambda name: SimpleNamespace(name=name))


def trade(finger_width, resistance, capacitance, nf=2):
    return papers.Trade(Candidate("nfet_01v8_lvt", 1.0, finger_width, nf), resistance, capacitance)


def cells(text, first):
    for line in text.splitlines():
        row = [cell.strip() for cell in line.strip("|").split("|")]
        if row[0] == first:
            return row
    raise AssertionError(f"no row begins with {first}")


def test_ratios_match_the_architecture():
    found = {(row.quantity, row.device): row for row in papers.ratios()}
    expected = {
        ("C_total", "narrow"): (1.34, papers.AGREES),
        ("C_total", "wide"): (1.08, papers.AGREES),
        ("f_T", "narrow"): (1.23, papers.AGREES),
        ("f_T", "wide"): (0.95, papers.AGREES),
        ("I_D", "narrow"): (1.59, papers.INCONSISTENT),
        ("I_D", "wide"): (1.05, papers.NO_CLAIM),
    }
    for key, (ratio, status) in expected.items():
        print(f"check {key}: {found[key].ratio:.4f} {found[key].status}")
        assert round(found[key].ratio, 2) == ratio
        assert found[key].status == status
    assert found[("I_D", "narrow")].claim.ratio == 1.39


@pytest.mark.parametrize("sign", [1, -1])
def test_status_edge(sign):
    claim = papers.Claim("~ 8%", 1.08, 0.01, "Section III.B")
    inside = 1.08 + sign * 0.0149
    outside = 1.08 + sign * 0.0151
    print(f"check status at {inside:.4f} and {outside:.4f} against 1.08")
    assert papers.status(inside, claim) == papers.AGREES
    assert papers.status(outside, claim) == papers.INCONSISTENT
    assert papers.status(inside, None) == papers.NO_CLAIM


@pytest.mark.parametrize("order", [1, -1])
def test_spans_do_not_depend_on_order(order):
    rows = [trade(1.0, 40.0, 3e-15), trade(1.0, 90.0, 1e-15), trade(5.0, 300.0, 0.5e-15)][::order]
    summary = {width: (count, columns) for _, width, count, columns in papers.spans(rows)}
    print(f"check spans in order {order}: {summary}")
    count, columns = summary[1.0]
    assert count == 2
    assert columns["gate_resistance"] == (40.0, 90.0)
    assert columns["gate_contact_cap"] == (1e-15, 3e-15)
    assert columns["time_constant"] == (pytest.approx(90e-15), pytest.approx(120e-15))
    assert summary[5.0][0] == 1


def test_unreadable_figures_carry_no_number():
    lines = papers.render(papers.ratios(), [], "paper_checks.csv").splitlines()
    for item in papers.UNREADABLES:
        row = next(line for line in lines if line.startswith(f"| {item.place} | {item.quantity} |"))
        value = row.strip("|").split("|")[3].strip()
        print(f"check unreadable: {item.place}, {item.quantity}: {value}")
        assert value == "unreadable"


def test_missing_grid_fails(monkeypatch, tmp_path, capsys):
    only_papers(monkeypatch)
    out = tmp_path / "checks.md"
    code = cli.main(["papers", "--grid", str(tmp_path / "absent.toml"), "--out", str(out),
                     "--csv", str(tmp_path / "checks.csv")])
    message = capsys.readouterr().err
    print(f"check missing grid: {message.strip()}")
    assert code == 1
    assert "grid file missing" in message
    assert not out.exists()


def test_garbled_grid_fails(monkeypatch, tmp_path, capsys):
    only_papers(monkeypatch)
    code = cli.main(["papers", "--grid", str(CASES / "garbled.toml"), "--out", str(tmp_path / "checks.md"),
                     "--csv", str(tmp_path / "checks.csv")])
    message = capsys.readouterr().err
    print(f"check garbled grid: {message.strip()}")
    assert code == 1
    assert "garbled.toml: not a TOML file" in message


def test_fake_geometry_writes_both_outputs(monkeypatch, tmp_path):
    only_papers(monkeypatch)
    fake_geometry(monkeypatch)
    grid = CASES / "small.toml"
    out, table = tmp_path / "checks.md", tmp_path / "checks.csv"
    assert cli.main(["papers", "--grid", str(grid), "--out", str(out), "--csv", str(table)]) == 0
    text = out.read_text()
    print("check fake geometry outputs")
    assert text.splitlines()[2].startswith("Made by `fukrel papers` at commit ")
    assert cells(text, "I_D (mA)")[-1] == papers.INCONSISTENT
    assert cells(text, "nfet_01v8_lvt")[3] == "25 to 200"
    lines = table.read_text().splitlines()
    assert lines[0].startswith("# Made by `fukrel papers`")
    rows = list(csv.DictReader(lines[1:]))
    assert len(rows) == 8
    first = rows[0]
    assert (first["l_um"], first["finger_width_um"], first["nf"], first["width_um"]) == ("0.5", "1", "1", "1")
    assert float(first["gate_resistance_ohm"]) == pytest.approx(200.0)


def test_broken_geometry_fails(monkeypatch):
    monkeypatch.setattr(papers.geometry, "compute",
                        lambda candidate, kit: SimpleNamespace(gate_resistance=float("nan"), gate_contact_cap=1e-15),
                        raising=False)
    print("check a non-finite gate resistance")
    with pytest.raises(FukrelError, match="gate resistance nan"):
        papers.trades([Candidate("nfet_01v8_lvt", 1.0, 1.0, 1)], None)


def test_real_geometry_of_the_project_grid():
    grid = papers.grid.load(REPOSITORY / "sizing" / "candidates.toml")
    rows = papers.trades(grid.candidates, papers.kit.load("sky130A"))
    print(f"check real geometry of {len(rows)} candidates")
    assert len(rows) == len(grid.candidates)
    assert all(row.gate_resistance > 0 and row.gate_contact_cap > 0 for row in rows)
