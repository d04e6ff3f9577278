# Core emitter tests

import re
from pathlib import Path

import pytest

from fukrel import block, cli, kit as kit_module, schematic
from fukrel.block import Unit

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "sizing" / "fukrel_iref.toml"
CASES = ROOT / "tests" / "cases" / "emit"


def emit(tmp_path, sizing, template=ROOT / "benches" / "core_op.sp.in"):
    schematic_path, bench_path = tmp_path / "fukrel_core.sch", tmp_path / "core_op.sp"
    code = cli.main(["emit", str(sizing), "--schematic", str(schematic_path), "--bench", str(bench_path),
                     "--template", str(template)])
    return code, schematic_path, bench_path


def test_committed_views_are_reproduced(tmp_path):
    # emit the chosen sizing again and compare byte for byte
    code, schematic_path, bench_path = emit(tmp_path, SIZING)
    assert code == 0
    assert schematic_path.read_bytes() == (ROOT / "xschem" / "fukrel_core.sch").read_bytes()
    assert bench_path.read_bytes() == (ROOT / "benches" / "core_op.sp").read_bytes()


def test_two_devices_by_hand():
    # one NMOS unit and one resistor segment, written as the kit symbols take them
    symbols = schematic.Kit()
    kit = kit_module.load("sky130A")
    devices = schematic.mos_units(symbols, kit, "MN", Unit("nfet_01v8_lvt", 2.0, 1.0), 1, ("d", "g", "s", "VSS"))
    devices += schematic.resistor_chain(symbols, "R", Unit("res_xhigh_po_1p41", 1.41, 3.0), 1, "s", "VSS")
    text, count = schematic.render_core([("two devices", [devices], 0)], "test")
    assert count == 2
    mos = re.search(r"^C \{sky130_fd_pr/nfet_01v8_lvt.sym\} .*\{(name=MN .*)\}$", text, re.M).group(1)
    # AD = W x 0.29 um and PD = 2 (W + 0.29 um) for a one-finger device with its contact at the diffusion end
    assert mos == ("name=MN L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 "
                   "nrd=0.07 nrs=0.07 sa=0.29 sb=0.29 sd=0")
    assert re.search(r"\{name=R0 L=3 model=res_xhigh_po_1p41 spiceprefix=X mult=1\}", text)
    labels = re.findall(r"lab=(\w+)\}$", text, re.M)
    assert sorted(set(labels)) == ["VSS", "d", "g", "s"]


def test_resistor_chain_nodes():
    # three segments from ns to VSS through two inner nodes
    chain = schematic.resistor_chain(schematic.Kit(), "R", Unit("res_xhigh_po_1p41", 1.41, 3.0), 3, "ns", "VSS")
    assert [(device.name, device.nets["M"], device.nets["P"]) for device in chain] == [
        ("R0", "ns", "r_1"), ("R1", "r_1", "r_2"), ("R2", "r_2", "VSS")]


def test_chosen_sizing_counts(tmp_path):
    # every unit, dummy and segment of the sizing is written once
    code, schematic_path, _ = emit(tmp_path, SIZING)
    assert code == 0
    counts = block.load(SIZING).counts
    names = re.findall(r"\{name=(\w+) ", schematic_path.read_text())
    stems = {}
    for name in names:
        stem = name.split("_")[0]
        stems[stem] = stems.get(stem, 0) + 1
    for group in ("mn1", "mn2", "ma", "mp1", "mp2", "mp3"):
        assert stems[group.upper()] == counts[group], group
    assert stems["MS1"] == counts["mp1"] and stems["MS2"] == counts["mp2"]
    assert stems["MDN"] == counts["nmos_dummies"] and stems["MDP"] == counts["pmos_dummies"]
    assert stems["MDS"] == counts["series_dummies"]
    assert sum(1 for name in names if re.fullmatch(r"R\d+", name)) == counts["segments"]
    assert stems["RD"] == counts["dummies"] and stems["MC"] == counts["compensation_devices"]


@pytest.mark.parametrize("case, message", [
    ("zero_units.toml", "every group of the core needs at least one unit"),
    ("zero_segments.toml", "[resistor] segments must be at least 1"),
    ("missing_mn2.toml", "[units] lacks mn2"),
    ("pmos_pair.toml", "only the replica_degenerated_diode core can be emitted"),
])
def test_refused_sizings(tmp_path, capsys, case, message):
    code, schematic_path, bench_path = emit(tmp_path, CASES / case)
    assert code == 1
    assert message in capsys.readouterr().err
    assert not schematic_path.exists() and not bench_path.exists()


def test_unknown_template_field(tmp_path, capsys):
    template = tmp_path / "template.sp"
    template.write_text("* title\nxone a b c d sky130_fd_pr__nfet_01v8_lvt w=@nmos_width@\n")
    code, schematic_path, _ = emit(tmp_path, SIZING, template)
    assert code == 1
    assert "unknown field(s) nmos_width" in capsys.readouterr().err
    assert not schematic_path.exists()
