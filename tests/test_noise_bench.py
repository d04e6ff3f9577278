# Noise bench

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from fukrel import FukrelError, block, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "noise"
NETLIST = ROOT / "build" / "netlist" / "fukrel_iref.spice"
SIZING = ROOT / "sizing" / "fukrel_iref.toml"
LIMIT = 1e-12
SPEC = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def header(path, corner="tt", temp=27, vdd=1.2):
    """Write the model header as signoff writes it for a corner without mismatch."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or shutil.which("ngspice") is None:
        pytest.fail("the noise bench tests need ngspice and PDK_ROOT")
    combined = f"{pdk_root}/sky130A/libs.tech/combined"
    parts = ["fet_tt", "res_nom", "cap_nom"]
    models = ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]
    lines = [f"* {corner}"] + [f".param {name}={value}" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
        ("mismatch_factor", 1))]
    lines += [f".include {combined}/continuous/parameters_{part}.spice" for part in parts]
    lines += [f".include {combined}/continuous/models_{model}.spice" for model in models]
    lines += [f".include {combined}/corners/{corner}.spice", f".include {combined}/corners/{corner}/specialized_cells.spice",
              f".include {combined}/rescap/res_typical__cap_typical.spice",
              f".include {combined}/rescap/res_typical__cap_typical__lin.spice",
              ".option seed=1", f".temp {temp:g}", f".param vdd={vdd:g}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_bench(folder, netlist, temp=27, path=None):
    """Run the bench as signoff does and return (exit code, figures, stdout, stderr)."""
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header(folder / "header.spice", temp=temp)),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_TEMP=f"{temp:g}", SIGNOFF_VDD="1.2", SIGNOFF_CORNER="tt")
    if path is not None:
        environment["PATH"] = path
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py")], cwd=ROOT, capture_output=True,
                            text=True, env=environment, timeout=600)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return result.returncode, figures, result.stdout, result.stderr


def schematic():
    if not NETLIST.exists():
        pytest.fail("build/netlist/fukrel_iref.spice is missing: make test builds it")
    return NETLIST.read_text()


# Netlist reading


def test_segments_of_the_schematic():
    cell_ports, segments = bench.find_segments(schematic(), bench.deck_ports())
    paths = [segment.path for segment in segments]
    print(f"check schematic: {len(segments)} segments, first {segments[0]}")
    assert len(segments) == 3 + 4 + 4 * 6
    assert not any("xrd" in path for path in paths)
    core = segments[paths.index("xdut.xcore.xr0")]
    assert (core.first, core.second, core.body) == ("xdut.xcore.ns", "xdut.xcore.r_1", "xdut.xcore.xr0.x0")
    last = segments[paths.index("xdut.xrx3")]
    assert (last.first, last.second) == ("xdut.rx_3", "0")


def test_segments_of_an_extracted_netlist():
    # renamed instances and nets, a bare model with its width, a continuation line and a quoted expression
    _, segments = bench.find_segments((CASES / "extracted_style.spice").read_text(), bench.deck_ports())
    found = {segment.path: (segment.first, segment.second, segment.body) for segment in segments}
    print(f"check extracted form: {found}")
    assert found == {
        "xdut.x0.x13": ("xdut.x0.net_40_025_81_065", "0", "xdut.x0.x13.x0"),
        "xdut.x0.x15": ("xdut.x0.ns", "xdut.x0.net_38_135_63_515", "xdut.x0.x15.x0"),
        "xdut.x0.x118": ("xdut.x0.net_40_025_81_065", "xdut.x0.net_38_135_63_515", "xdut.x0.x118.x0"),
        "xdut.x7": ("xdut.net_12_5_3", "0", "xdut.x7"),
        "xdut.x21": ("xdut.net_9_1_2", "xdut.net_12_5_3", "xdut.x21.x0"),
    }


@pytest.mark.parametrize("case, message", [
    ("short_resistor", "three expected"),
    ("dummies_only", "no sky130_fd_pr__res_xhigh_po segment"),
    ("missing_port", "no port"),
    ("extra_port", "does not drive"),
    ("other_cell", "no subcircuit fukrel_iref"),
])
def test_a_netlist_the_bench_cannot_use_fails(case, message):
    with pytest.raises(FukrelError, match=message):
        bench.find_segments((CASES / f"{case}.spice").read_text(), bench.deck_ports())


# Code search


def excess(held=40, step=0.06e-6):
    """OUT0 less 10 uA at every code, rising by one step a code, with the held code 0.03 uA below."""
    return {code: -0.03e-6 + step * (code - held) for code in range(64)}


def test_the_search_keeps_the_bit_at_the_target():
    # exactly 10 uA keeps the bit, just above drops it
    table = {code: -1e-6 + code * 0.04e-6 for code in range(64)}
    table[25] = 0.0
    assert bench.held_code(table)[0] == 25
    table[25] = 1e-12
    assert bench.held_code(table)[0] == 24


@pytest.mark.parametrize("lower, upper, expected", [(-0.01e-6, 0.02e-6, 39), (-0.02e-6, 0.01e-6, 41)])
def test_the_nearest_neighbour_in_either_order(lower, upper, expected):
    table = excess()
    assert bench.held_code(table) == (40, 40)
    table[39], table[41] = lower, upper
    print(f"check neighbours: {lower * 1e6:+.2f} and {upper * 1e6:+.2f} uA, held {bench.held_code(table)[1]}")
    assert bench.held_code(table) == (40, expected)


def test_the_search_at_both_ends_of_the_range():
    assert bench.held_code({code: 10e-6 for code in range(64)}) == (0, 0)
    assert bench.held_code({code: -9e-6 + code * 1e-9 for code in range(64)}) == (63, 63)


def test_a_missing_trial_fails():
    table = excess()
    del table[32]
    with pytest.raises(FukrelError, match="did not run code 32"):
        bench.held_code(table)


# Log and noise output


def read_log(text):
    run = spice.Run("noise", "", CASES)
    segments = [bench.Segment("xdut.xr0", "sky130_fd_pr__res_xhigh_po_2p85", "o0", "0")]
    return bench.read_results(run, text, segments)


def test_the_good_log():
    trials, code, best, out, bodies = read_log((CASES / "good_log.txt").read_text())
    assert (code, best, out) == (22, 22, 1e-5)
    assert bodies == {0: (3209.55, 3299.0)}


@pytest.mark.parametrize("change, message", [
    (("FUKREL_END\n", ""), "no end marker"),
    (("FUKREL body 0 3209.55 3299\n", ""), "no body value"),
    (("3209.55", "nan"), "non-finite"),
    (("FUKREL body 0", "FUKREL body x"), "garbled value"),
    (("3209.55 3299", "3309.55 3299"), "has a body of"),
    (("FUKREL out0 1.0E-05", "FUKREL out0 1.0E-0x"), "garbled value"),
    (("FUKREL code 22 22", "FUKREL code 22 23"), "held code 23"),
    (("FUKREL code 22 22\n", ""), "0 code line"),
    (("FUKREL trial 16 9.62E-06 -380000", "FUKREL trial 16 9.62E-06"), "garbled result"),
    (("FUKREL trial 20 9.86E-06 -140000\n", ""), "did not run code 20"),
    (("FUKREL_STEP noise", "Error: singular matrix"), "ngspice printed"),
    (("FUKREL out0 1.0E-05", "FUKREL out0 -1.0E-05"), "OUT0 sinks"),
])
def test_a_garbled_log_fails(change, message):
    text = (CASES / "good_log.txt").read_text()
    assert change[0] in text
    with pytest.raises(FukrelError, match=message):
        read_log(text.replace(*change, 1))


def write(path, text):
    path.write_text(text)
    return path


def test_the_good_noise_output():
    segments = [bench.Segment("xdut.xr0", "sky130_fd_pr__res_xhigh_po_2p85", "o0", "0")]
    total, resistors, body = bench.noise_parts(block.read_raw(CASES / "good_raw.txt"), segments)
    assert total == pytest.approx([1e-22, 25e-24])
    assert resistors[0] == pytest.approx(2 * 9e-26 + 4e-24)
    assert body[0] == pytest.approx(4e-24)


@pytest.mark.parametrize("change, message", [
    (("\t2.0e-12\n\t1.0e-11", "\tnan\n\t1.0e-11"), "non-finite"),
    (("\t5.0e-12\n", ""), "values for 2 points"),
    (("onoise_rnb_0", "onoise_other"), "no body copy"),
    (("onoise_r.xdut.xr0.x0.rend2", "onoise_r.xdut.xr9.x0.rend2"), "has no onoise_r.xdut.xr0.x0.rend2"),
    (("onoise_spectrum", "onoise_total"), "no spectrum"),
    ((" 1\t1.0e+03", " 1\t2.0e+03"), "no spectrum"),
])
def test_a_garbled_noise_output_fails(tmp_path, change, message):
    text = (CASES / "good_raw.txt").read_text()
    assert change[0] in text
    segments = [bench.Segment("xdut.xr0", "sky130_fd_pr__res_xhigh_po_2p85", "o0", "0")]
    with pytest.raises(FukrelError, match=message):
        bench.noise_parts(block.read_raw(write(tmp_path / "noise.raw", text.replace(*change, 1))), segments)


def test_a_missing_noise_output_fails(tmp_path):
    with pytest.raises(FukrelError, match="noise output missing"):
        block.read_raw(tmp_path / "noise.raw")


@pytest.mark.parametrize("value, fails", [(1.0001e-12, True), (0.9999e-12, False)])
def test_a_figure_just_past_the_limit(value, fails):
    out = 10e-6
    lines = bench.report(22, 22, out, [value * out ** 2, 0.0], [0.0, 0.0], [0.0, 0.0])
    printed = float(next(line for line in lines if line.startswith("rel_noise_100hz = ")).split(" = ")[1])
    print(f"check limit: {value:.6g} printed as {printed:.6g}")
    assert (printed > LIMIT) is fails


# Whole runs


def test_body_noise_of_one_segment_against_4kt_over_r(tmp_path):
    # OUT0 held at 0.6 V across one segment, so every noise current of the segment flows out of OUT0
    code, figures, stdout, stderr = run_bench(tmp_path / "one", CASES / "one_segment.spice")
    assert code == 0, stderr
    out = figures["out0_ua"] * 1e-6
    kt4 = 4 * bench.BOLTZMANN * (27 + bench.KELVIN)
    resistance = 0.6 / out
    body, whole = (float(value) for value in re.search(r"body (\S+) ohm of (\S+) ohm", stdout).groups())
    by_hand = kt4 / resistance / out ** 2
    body_by_hand = kt4 * body / whole ** 2 / out ** 2
    print(f"check one segment: {resistance:.1f} ohm, total {figures['rel_noise_100hz']:.5g} against {by_hand:.5g}, "
          f"body {figures['rel_noise_body_100hz']:.5g} against {body_by_hand:.5g}")
    assert whole == pytest.approx(resistance, rel=1e-3)
    assert 0.9 < body / whole < 1.0
    assert figures["rel_noise_100hz"] == pytest.approx(by_hand, rel=5e-3)
    assert figures["rel_noise_resistors_100hz"] == pytest.approx(figures["rel_noise_100hz"], rel=1e-6)
    assert figures["rel_noise_body_100hz"] == pytest.approx(body_by_hand, rel=5e-3)


def test_a_failed_ngspice_run_prints_no_figure(tmp_path):
    code, figures, stdout, stderr = run_bench(tmp_path / "none", CASES / "one_segment.spice", path="/nonexistent")
    print(f"check no ngspice: exit {code}, {stderr.strip()[-120:]}")
    assert code != 0 and not figures


def test_a_missing_netlist_prints_no_figure(tmp_path):
    code, figures, stdout, stderr = run_bench(tmp_path / "missing", tmp_path / "absent.spice")
    assert code != 0 and not figures and "cannot be read" in stderr


def test_unset_environment_fails():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py")], capture_output=True, text=True,
                            env={"PATH": os.environ["PATH"]})
    assert result.returncode != 0 and "not set" in result.stderr


def renamed(text):
    """The schematic netlist with its resistor instances and their inner nets renamed, as an extraction has them."""
    nets = sorted({net for net in re.findall(r"\b(r_\d|rx_\d|ro\d_\d|xs|os\d?|ns)\b", text)})
    names = sorted(set(re.findall(r"^(XR\w+)", text, re.M)))
    for index, net in enumerate(nets):
        text = re.sub(rf"\b{net}\b", f"a_n{index}_{index * 7}#", text)
    for index, name in enumerate(names):
        text = re.sub(rf"^{name} ", f"X{900 + index} ", text, flags=re.M)
    return text


@pytest.fixture(scope="module")
def block_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("block")
    code, figures, stdout, stderr = run_bench(folder / "tt", NETLIST if NETLIST.exists() else folder / "absent")
    assert code == 0, stderr
    print(stdout)
    return figures


def test_renamed_netlist_gives_the_same_figures(tmp_path, block_run):
    netlist = tmp_path / "renamed.spice"
    netlist.write_text(renamed(schematic()))
    assert "XRX0" not in netlist.read_text() and "rx_1" not in netlist.read_text()
    code, figures, stdout, stderr = run_bench(tmp_path / "renamed", netlist)
    assert code == 0, stderr
    print(f"check renamed: {figures['rel_noise_100hz']:.6g} against {block_run['rel_noise_100hz']:.6g}")
    for name in ("trim_code", "rel_noise_100hz", "rel_noise_resistors_100hz", "rel_noise_body_100hz"):
        assert figures[name] == pytest.approx(block_run[name], rel=1e-4)


def test_the_block_against_the_model(block_run):
    # the model holds the DAC base unit by unit; the schematic draws it wide, widened to carry the units' current
    # at tt, 27 C (design review table, P18)
    from fukrel import reference

    corner = reference.corner_by_name("tt")
    code = int(block_run["trim_code"])
    sizing, kit, tables, values, card = reference.context(SIZING, [corner], jobs=1, say=lambda line: None)
    model = reference.evaluate(sizing, tables, values, card, corner, 27.0, mode="simulated", code=code)
    difference = 10 * math.log10(block_run["rel_noise_100hz"] / model.rel_noise[0])
    print(f"check model at tt, 27 C, code {code}: bench {block_run['rel_noise_100hz']:.4g} at "
          f"{block_run['out0_ua']:.3f} uA, model {model.rel_noise[0]:.4g} at {model.out_current * 1e6:.3f} uA, "
          f"{difference:+.2f} dB")
    assert 0 < block_run["rel_noise_resistors_100hz"] < block_run["rel_noise_100hz"]
    assert abs(difference) <= 1.0
