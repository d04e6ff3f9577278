# Geometry bench

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from fukrel import FukrelError, cli, geometry, kit as kit_module, testcell

ROOT = Path(__file__).resolve().parent.parent
KIT = kit_module.load("sky130A")
SPEC = importlib.util.spec_from_file_location("geometry_bench", ROOT / "benches" / "geometry.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def extraction(path, scaled=None, scale=1.0, drop=False, garble=False):
    """Write an extracted netlist of fukrel_geometry from the model, one line a finger as Magic writes it."""
    lines = ["* fukrel_geometry, written from the model"]
    for name, candidate in testcell.devices():
        body = "VSS" if candidate.device.startswith("nfet") else "VNW"
        for index, share in enumerate(geometry.compute(candidate, KIT).fingers):
            ad = share.ad * (scale if name == scaled else 1.0)

            # write every other finger with its source first, as Magic may
            if index % 2 == 0:
                nets, areas, perimeters = (f"D_{name}", f"S_{name}"), (ad, share.as_), (share.pd, share.ps)
            else:
                nets, areas, perimeters = (f"S_{name}", f"D_{name}"), (share.as_, ad), (share.ps, share.pd)
            lines.append(f"X{name}{index} {nets[0]} G_{name} {nets[1]} {body} sky130_fd_pr__{candidate.device} "
                         f"ad={areas[0]:.6g} pd={perimeters[0]:.6g} as={areas[1]:.6g} ps={perimeters[1]:.6g} "
                         f"w={candidate.finger_width:g} l={candidate.l:g}")
    if drop:
        lines.pop(5)
    if garble:
        lines[3] = lines[3].replace("ad=", "ad=x")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_model_against_its_own_extraction_is_exact(tmp_path):
    error, name, field = bench.largest(bench.compare(extraction(tmp_path / "good.spice"), KIT))
    print(f"check geometry bench: {error:.2e} % on {name} {field}")
    assert error < 1e-4


@pytest.mark.parametrize("scale, fails", [(1.00012, True), (1.00008, False)])
def test_a_difference_just_past_the_limit(tmp_path, scale, fails):
    netlist = extraction(tmp_path / "scaled.spice", scaled="MN4SHE25", scale=scale)
    error, name, field = bench.largest(bench.compare(netlist, KIT))
    print(f"check scaled drain area {scale}: {error:.4f} % on {name} {field}")
    assert (error > 0.01) is fails
    assert name == "MN4SHE25" and field == "ad"


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_error_in_either_order(order):
    errors = [(0.002, "MN1SHE00", "ad"), (0.02, "MP7SPE50", "ps"), (0.01, "MN2SHE25", "as")][::order]
    assert bench.largest(errors) == (0.02, "MP7SPE50", "ps")


def test_a_missing_finger_fails(tmp_path):
    with pytest.raises(FukrelError, match="extracted fingers"):
        bench.compare(extraction(tmp_path / "short.spice", drop=True), KIT)


def test_a_garbled_value_fails(tmp_path):
    with pytest.raises(FukrelError, match="is not a number"):
        bench.compare(extraction(tmp_path / "garbled.spice", garble=True), KIT)


def test_a_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "geometry.py")], capture_output=True, text=True,
                            env={"SIGNOFF_NETLIST": str(tmp_path / "absent.spice"), "PATH": "/usr/bin:/bin", "PDK_ROOT": os.environ["PDK_ROOT"]})
    print(f"check missing netlist: {result.stderr.strip()}")
    assert result.returncode != 0 and "cannot be read" in result.stderr


def test_the_geometry_command_takes_its_options_in_any_order(capsys):
    first = ["geometry", "sky130_fd_pr__nfet_01v8_lvt", "--l", "1", "--finger-width", "2", "--nf", "4"]
    assert cli.main(first + ["--extension", "0.25", "--split-drains"]) == 0
    one = capsys.readouterr().out
    assert cli.main(first + ["--split-drains", "--extension", "0.25"]) == 0
    two = capsys.readouterr().out
    assert cli.main(first + ["--extension", "0.25"]) == 0
    shared = capsys.readouterr().out
    print(f"check split against shared: {one.splitlines()[0]} and {shared.splitlines()[0]}")
    assert one == two
    # split: four fingers, each drain 2 um x (0.29 + 0.25) um
    assert one.splitlines()[0] == "ad = 4.32"
    # shared: both outer regions and the middle one are drains
    assert shared.splitlines()[0] == f"ad = {2 * 2 * 0.54 + 2 * 0.29:.6g}"


# fukrel_core against its own sizing

CORE = ROOT / "sizing" / "fukrel_iref.toml"


def core_extraction(path, swap_mnc=False):
    """Write an extracted fukrel_core from the sizing, one line a finger, with a dummy and a resistor."""
    from fukrel import block

    sizing = block.load(CORE)
    candidates = bench.core_candidates(sizing)
    lines = ["* fukrel_core, written from the model"]
    number = 0
    for element in block.core_elements(sizing):
        if element.kind == "resistor":
            continue
        unit = element.unit
        key = (f"sky130_fd_pr__{unit.device}", round(unit.w / unit.nf, 4), unit.l)
        shape = geometry.compute(candidates[key], KIT)
        drain, gate, source, body = element.nodes
        for _ in range(element.count):
            for share in shape.fingers:
                ad, area_s, pd, ps = share.ad, share.as_, share.pd, share.ps
                if swap_mnc and element.name == "MNC":
                    ad, area_s, pd, ps = area_s, ad, ps, pd
                number += 1
                lines.append(f"X{number} {source} {gate} {drain} {body} {key[0]} ad={area_s:.6g} pd={ps:.6g} "
                             f"as={ad:.6g} ps={pd:.6g} w={key[1]:g} l={key[2]:g}")
    lines.append("X900 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=72.79 ps=517.08 w=10 l=4")
    lines.append("X901 VSS rm VSS sky130_fd_pr__res_xhigh_po_1p41 l=4.2")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_core_matches_its_model(tmp_path):
    from fukrel import block

    errors = bench.compare_core(core_extraction(tmp_path / "core.spice"), KIT, block.load(CORE))
    error, name, field = bench.largest(errors)
    print(f"check core: {len(errors)} figures, largest {error:.2e} % on {name} {field}")
    assert error < 1e-4


def test_an_mnc_with_its_drains_outside_fails(tmp_path):
    from fukrel import block

    errors = bench.compare_core(core_extraction(tmp_path / "swapped.spice", swap_mnc=True), KIT, block.load(CORE))
    error, name, field = bench.largest(errors)
    print(f"check swapped MNC: {error:.1f} % on {name} {field}")
    assert error > 10 and "su/VSS" in name


def test_a_netlist_of_another_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt fukrel_other A B\n.ends fukrel_other\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "geometry.py")], capture_output=True, text=True,
                            env={"SIGNOFF_NETLIST": str(netlist), "PATH": "/usr/bin:/bin", "PDK_ROOT": os.environ["PDK_ROOT"]})
    print(f"check other cell: {result.stderr.strip()}")
    assert result.returncode != 0 and "not fukrel_geometry or fukrel_core alone" in result.stderr


def test_the_fault_patch_still_applies(tmp_path):
    patch = ROOT / "tests" / "faults" / "adas_ignores_extension.patch"
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    (tmp_path / "fukrel").mkdir()
    (tmp_path / "fukrel" / "geometry.py").write_text((ROOT / "fukrel" / "geometry.py").read_text())
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    print(f"check fault patch: {result.stdout.strip()}")
    assert result.returncode == 0, result.stdout + result.stderr
