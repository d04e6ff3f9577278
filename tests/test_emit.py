# Core emitter tests

import os
import re
import shutil
import subprocess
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
                     "--template", str(template), "--block", str(tmp_path / "fukrel_iref.sch")])
    return code, schematic_path, bench_path


@pytest.fixture(scope="module")
def chosen(tmp_path_factory):
    """The chosen sizing emitted once for the tests that read its views, since each emission simulates the base."""
    folder = tmp_path_factory.mktemp("chosen")
    code, schematic_path, bench_path = emit(folder, SIZING)
    return code, schematic_path, bench_path, folder / "fukrel_iref.sch"


def test_committed_views_are_reproduced(chosen):
    # emit the chosen sizing again and compare byte for byte
    code, schematic_path, bench_path, block_path = chosen
    assert code == 0
    assert schematic_path.read_bytes() == (ROOT / "xschem" / "fukrel_core.sch").read_bytes()
    assert bench_path.read_bytes() == (ROOT / "benches" / "core_op.sp").read_bytes()
    assert block_path.read_bytes() == (ROOT / "xschem" / "fukrel_iref.sch").read_bytes()


def test_a_core_sizing_writes_no_block(tmp_path):
    code, _, _ = emit(tmp_path, ROOT / "tests" / "cases" / "first_core.toml")
    assert code == 0
    assert not (tmp_path / "fukrel_iref.sch").exists()


def block_devices(text):
    """Every device instance of a block schematic as name, parameters and the nets of its pins."""
    found = {}
    for match in re.finditer(r"^C \{sky130_fd_pr/(\w+)\.sym\} \S+ \S+ \S+ \S+ \{name=(\w+) ([^}]*)\}$", text, re.M):
        found[match.group(2)] = dict(item.split("=", 1) for item in match.group(3).split())
    return found


def test_block_devices_follow_the_sizing(chosen):
    # the base as wide devices, the legs unit by unit, a driver a bit, the mirror and its degeneration
    code, _, _, block_path = chosen
    assert code == 0
    sizing = block.load(SIZING)
    counts, units = sizing.counts, sizing.units
    text = block_path.read_text()
    devices = block_devices(text)
    # the base and its series devices are wider than the units by the ratio that the heading gives,
    # within the 0.01 um grid of each device
    ratio = float(re.search(r"\(([0-9.]+) times the units' width at tt, 27 C\)", text).group(1))
    assert 1.0 < ratio < 1.5
    base = [values for name, values in devices.items() if re.fullmatch(r"MD_\d+", name)]
    total = sum(float(values["W"]) for values in base)
    assert abs(total - counts["base"] * units["dac_unit"].w * ratio) <= 0.005 * len(base) + 1e-3
    assert max(float(values["W"]) for values in base) <= 20
    assert len({values["W"] for values in base}) == 1
    series = [values for name, values in devices.items() if re.fullmatch(r"MSD_\d+", name)]
    total = sum(float(values["W"]) for values in series)
    assert abs(total - counts["base"] * units["series_unit"].w * ratio) <= 0.005 * len(series) + 1e-3
    for bit in range(6):
        assert sum(1 for name in devices if re.fullmatch(rf"MD{bit}(_\d+)?", name)) == 1 << bit
        assert sum(1 for name in devices if re.fullmatch(rf"MSD{bit}(_\d+)?", name)) == 1 << bit
        assert f"MIP{bit}" in devices and f"MIN{bit}" in devices
    assert sum(1 for name in devices if re.fullmatch(r"MNX(_\d+)?", name)) == counts["mnx"]
    for leg in ("MNO", "MNO1", "MNO2", "MNO3"):
        assert sum(1 for name in devices if re.fullmatch(rf"{leg}(_\d+)?", name)) == counts["mno"]
    assert sum(1 for name in devices if re.fullmatch(r"RX\d+", name)) == counts["mnx_segments"]
    for leg in range(4):
        assert sum(1 for name in devices if re.fullmatch(rf"RO{leg}\d+", name)) == counts["mno_segments"]


def test_a_switch_is_driven_by_its_own_bit(chosen):
    # TRIM[k] high pulls sw k low, which turns the PMOS switches of leg k on
    text = chosen[3].read_text()
    for bit in range(6):
        block_lines = text[text.index(f"name=MIP{bit} "):].split("\nC {sky130_fd_pr", 1)[0]
        assert f"lab=TRIM[{bit}]}}" in block_lines and f"lab=sw{bit}}}" in block_lines
    leg = text[text.index("name=MSD5_0 "):].split("\nC {sky130_fd_pr", 1)[0]
    assert "lab=sw5}" in leg and "lab=dx}" in leg and "lab=ds5}" in leg


@pytest.mark.parametrize("total, expected", [
    (134.13, (7, 19.16)),
    (140.0, (7, 20.0)),
    (140.01, (8, 17.5)),
    (3.0, (1, 3.0)),
])
def test_split_width(total, expected):
    # the fewest equal devices of at most 20 um, on the 0.01 um grid; just past 7 x 20 takes an eighth
    assert block.split_width(total, 20.0) == expected


@pytest.mark.parametrize("total", [0.0, -1.0])
def test_split_width_refuses_no_width(total):
    with pytest.raises(block.SizingError, match="cannot be drawn"):
        block.split_width(total, 20.0)


def test_base_ratio_against_narrow_and_wide(tmp_path):
    # The 1 um unit carries more current per um than a wide device, so the ratio is above 1 and grows with the
    # wide device's width; a device as wide as the unit gives 1 within the solver's tolerance.
    sizing = block.load(SIZING)
    kit = kit_module.load("sky130A")
    same = block.base_ratio(sizing, kit, sizing.units["dac_unit"].w, tmp_path / "same")
    five = block.base_ratio(sizing, kit, 5.0, tmp_path / "five")
    twenty = block.base_ratio(sizing, kit, 20.0, tmp_path / "twenty")
    print(f"check base ratio: 1 um {same:.5f}, 5 um {five:.4f}, 20 um {twenty:.4f}")
    assert abs(same - 1.0) < 1e-3
    assert 1.0 < five < twenty < 1.5


@pytest.mark.parametrize("printed, plausible", [(0.49, False), (0.51, True), (1.99, True), (2.01, False)])
def test_base_ratio_bounds(tmp_path, monkeypatch, printed, plausible):
    # a ratio just past either bound of a plausible one fails, just inside passes
    from fukrel import spice

    monkeypatch.setattr(spice, "execute", lambda run: f"FUKREL ratio {printed}\nFUKREL_END\n")
    sizing, kit = block.load(SIZING), kit_module.load("sky130A")
    if plausible:
        assert block.base_ratio(sizing, kit, 20.0, tmp_path) == printed
    else:
        with pytest.raises(spice.SpiceError, match="not a plausible one"):
            block.base_ratio(sizing, kit, 20.0, tmp_path)


def test_base_ratio_refuses_a_garbled_log(tmp_path, monkeypatch):
    # a log whose ratio line is not a number fails
    from fukrel import spice

    def garbled(run):
        return "FUKREL ratio nan\nFUKREL_END\n"

    monkeypatch.setattr(spice, "execute", garbled)
    with pytest.raises(spice.SpiceError):
        block.base_ratio(block.load(SIZING), kit_module.load("sky130A"), 20.0, tmp_path)
    monkeypatch.setattr(spice, "execute", lambda run: "FUKREL other 1\nFUKREL_END\n")
    with pytest.raises(spice.SpiceError, match="one ratio line"):
        block.base_ratio(block.load(SIZING), kit_module.load("sky130A"), 20.0, tmp_path)


def test_block_netlist_ports_and_core():
    # make netlists the block with the core's subcircuit, ports in the symbol's order
    netlist = ROOT / "build" / "netlist" / "fukrel_iref.spice"
    if not netlist.exists():
        pytest.fail("build/netlist/fukrel_iref.spice is missing: make test builds it")
    text = netlist.read_text()
    assert re.search(r"^\.subckt fukrel_iref VDD VSS TRIM\[5\] TRIM\[4\] TRIM\[3\] TRIM\[2\] TRIM\[1\] TRIM\[0\] "
                     r"OUT0 OUT1 OUT2 OUT3$", text, re.M)
    assert re.search(r"^xcore VDD VSS PG NG fukrel_core$", text, re.M)
    assert re.search(r"^\.subckt fukrel_core VDD VSS PG NG$", text, re.M)
    symbol = (ROOT / "xschem" / "fukrel_iref.sym").read_text()
    pins = re.findall(r"\{name=(\S+) dir=\w+ sim_pinnumber=(\d+)\}", symbol)
    assert [name for name, _ in sorted(pins, key=lambda pin: int(pin[1]))] == [
        "VDD", "VSS", "TRIM[5:0]", "OUT0", "OUT1", "OUT2", "OUT3"]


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


def test_chosen_sizing_counts(chosen):
    # every unit, dummy and segment of the sizing is written once
    code, schematic_path, _, _ = chosen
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


# Block operating point on the schematic netlist

CODE_25 = {5: 0, 4: 1, 3: 1, 2: 0, 1: 0, 0: 1}


def block_operating_point(tmp_path, netlist_text):
    """OUT0 to OUT3 (A) of the block at tt, 27 C, 1.2 V and code 25, outputs at 0.6 V."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or shutil.which("ngspice") is None:
        pytest.fail("the block test needs ngspice and PDK_ROOT")
    trims = "\n".join(f"Vt{bit} t{bit} 0 {1.2 * level}" for bit, level in CODE_25.items())
    deck = tmp_path / "block_op.sp"
    (tmp_path / "block.spice").write_text(netlist_text)
    deck.write_text(
        "* block operating point\n"
        f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
        ".include block.spice\n.temp 27\nVdd vdd 0 1.2\n" + trims + "\n"
        "xdut vdd 0 t5 t4 t3 t2 t1 t0 o0 o1 o2 o3 fukrel_iref\n"
        + "".join(f"Vo{leg} o{leg} 0 0.6\n" for leg in range(4))
        + ".nodeset v(xdut.pg)=0.6 v(xdut.ng)=0.5\n.control\nset num_threads=1\nop\n"
        + "".join(f"echo \"out{leg} = $&i(vo{leg})\"\n" for leg in range(4)) + ".endc\n.end\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    values = dict(re.findall(r"^out(\d) = (\S+)$", result.stdout, re.M))
    if len(values) != 4:
        pytest.fail(f"the block operating point did not print every output:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return [-float(values[str(leg)]) for leg in range(4)]


def test_block_operating_point(tmp_path):
    # every leg sinks the same current, and the base drawn wide carries what it carries unit by unit
    netlist = ROOT / "build" / "netlist" / "fukrel_iref.spice"
    if not netlist.exists():
        pytest.fail("build/netlist/fukrel_iref.spice is missing: make test builds it")
    text = netlist.read_text()
    for folder in ("wide", "unit"):
        (tmp_path / folder).mkdir()
    wide = block_operating_point(tmp_path / "wide", text)
    print(f"check block at code 25, tt, 27 C: OUT0 to OUT3 {', '.join(f'{value * 1e6:.3f}' for value in wide)} uA")
    assert 2e-6 < wide[0] < 20e-6
    assert max(wide) - min(wide) < 0.01 * wide[0]

    # the same block with the base and its series devices unit by unit
    sizing = block.load(SIZING)
    units = [f"XMDU{index} ds PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L={sizing.units['dac_unit'].l:g} "
             f"W={sizing.units['dac_unit'].w:g} nf=1\n"
             f"XMSDU{index} dx VSS ds VDD sky130_fd_pr__pfet_01v8_lvt L={sizing.units['series_unit'].l:g} "
             f"W={sizing.units['series_unit'].w:g} nf=1" for index in range(sizing.counts["base"])]
    # join the continuation lines first, so that a removed instance takes its parameters with it
    joined = re.sub(r"\n\+", " ", text)
    lines = [line for line in joined.splitlines() if not re.match(r"XM(S)?D_\d+ ", line)]
    assert len(lines) < len(joined.splitlines())
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt fukrel_iref"))
    unit_text = "\n".join(lines[:start + 1] + units + lines[start + 1:]) + "\n"
    unit = block_operating_point(tmp_path / "unit", unit_text)
    print(f"check base unit by unit: OUT0 {unit[0] * 1e6:.3f} uA, wide over unit {wide[0] / unit[0]:.3f}")
    # The ratio is found at an estimated unit current and drain voltage, which moves it by well under 1 %;
    # the base drawn at the units' width would read about 14 % low (design review table, P18).
    assert abs(wide[0] / unit[0] - 1.0) < 0.01
